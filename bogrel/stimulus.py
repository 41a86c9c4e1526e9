"""PRBS patterns and the PWL sources of the bench DRAM driver."""

UI = 125e-12
STROBE_PERIOD = 2 * UI
EDGE = 50e-12
DQS_SKEW = 20e-12

# toggling read preamble, set by the DRAM's mode register. Six cycles put a burst's first
# data bits on settled strobe cycles behind a strobe path of some 4 UI, and keep a burst
# at 4k - 1 cycles for div4 (15 for BL16, 23 for BL32)
TOGGLING_PREAMBLE_CYCLES = 6

# the DRAM drives the strobe low for this many cycles after the postamble before it releases
# the pair, so the controller's gate shuts while the pair is still driven
STATIC_POSTAMBLE_CYCLES = 4

# the aggressor seeds are the PRBS15 states 10922 and 21845 steps after all ones,
# a third of the period apart, so the two neighbours never carry the same bits
DQ_SEED = 0x7F
AGGRESSOR_SEEDS = (0x5133, 0x4A0B)


def prbs(order, tap, seed, count):
    """Bits of the Fibonacci LFSR x^order + x^tap + 1.

    Each bit is the feedback (the XOR of stages order and tap), which also
    enters the register, so the first bit is the one after the seed state.
    """
    mask = (1 << order) - 1
    state = seed & mask
    if state == 0:
        raise ValueError("an all-zero seed locks the register")
    bits = []
    for _ in range(count):
        bit = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits.append(bit)
    return bits


def prbs7(count, seed=DQ_SEED):
    return prbs(7, 6, seed, count)


def prbs15(count, seed=AGGRESSOR_SEEDS[0]):
    return prbs(15, 14, seed, count)


def _time(t):
    return f"{t * 1e12:.3f}p"


def _pwl(points):
    pairs = [f"{_time(t)} {v:.6g}" for t, v in points]
    rows = [" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def _waveform(levels, edges, high, edge):
    """Breakpoints of a two-level wave that moves to levels[i] at edges[i], centred on it."""
    points = [(0.0, high * levels[0])]
    previous = levels[0]
    for level, t in zip(levels[1:], edges[1:]):
        if level == previous:
            continue
        if t - edge / 2 < points[-1][0]:
            raise ValueError("edges overlap or start before time zero")
        points.append((t - edge / 2, high * previous))
        points.append((t + edge / 2, high * level))
        previous = level
    return points


def nrz_pwl(bits, high, start, preamble=(), ui=UI, edge=EDGE):
    """PWL text of an NRZ wave, idle low before and after, for the source behind the driver.

    Bit k of preamble + bits fills [start + k ui, start + (k + 1) ui], and every
    edge is linear over `edge` (0 to 100 %) and centred on its bit boundary.
    """
    return bursts_pwl([(list(preamble) + list(bits), start)], high, ui, edge)


def bursts_pwl(segments, high, ui=UI, edge=EDGE):
    """PWL text of NRZ bursts, each (bits, start) in time order, idle low around each."""
    levels, edges = [0], [0.0]
    for bits, start in segments:
        if any(bit not in (0, 1) for bit in bits):
            raise ValueError("bits must be 0 or 1")
        if start < edges[-1]:
            raise ValueError("bursts overlap or are out of order")
        levels += list(bits) + [0]
        edges += [start + k * ui for k in range(len(bits) + 1)]
    return _pwl(_waveform(levels, edges, high, edge))


def data_start(start, static=2, toggle=TOGGLING_PREAMBLE_CYCLES, skew=DQS_SKEW):
    """Time of the first DQ data bit when the strobe's static preamble begins at `start`."""
    return start + (static + toggle) * STROBE_PERIOD - skew


def strobe_pwl(cycles, high, first_bit, static=2, toggle=TOGGLING_PREAMBLE_CYCLES, postamble=1,
               skew=DQS_SKEW, ui=UI, edge=EDGE):
    """PWL texts of DQS_t and DQS_c for a read burst of 2 * cycles bits.

    The strobe edges sit on the DQ bit boundaries moved by `skew` (positive:
    the strobe is later), and DQS_t rises at the first data bit. Before that,
    DQS_t is held low for `static` cycles and then toggles for `toggle` cycles;
    after the burst it toggles for `postamble` cycles and stays low. DQS_c is
    the complement with the same edge times.
    """
    return strobe_bursts_pwl([(cycles, first_bit)], high, static, toggle, postamble, skew, ui, edge)


def strobe_bursts_pwl(bursts, high, static=2, toggle=TOGGLING_PREAMBLE_CYCLES, postamble=1,
                      skew=DQS_SKEW, ui=UI, edge=EDGE):
    """DQS_t and DQS_c for read bursts, each (cycles, first_bit) in time order."""
    true, edges = [0], [0.0]
    for cycles, first_bit in bursts:
        first_edge = first_bit + skew - toggle * STROBE_PERIOD
        if first_edge - static * STROBE_PERIOD < edges[-1]:
            raise ValueError("a static preamble would start before time zero or inside the last burst")
        count = 2 * (toggle + cycles + postamble)
        edges += [first_edge + k * ui for k in range(count)]
        true += [1 - k % 2 for k in range(count)]
    complement = [1 - level for level in true]
    return (_pwl(_waveform(true, edges, high, edge)),
            _pwl(_waveform(complement, edges, high, edge)))


def strobe_drive_pwl(bursts, static=2, toggle=TOGGLING_PREAMBLE_CYCLES, postamble=1,
                     static_postamble=STATIC_POSTAMBLE_CYCLES, skew=DQS_SKEW, edge=EDGE):
    """PWL text of the strobe drivers' enable for read bursts, each (cycles, first_bit): 1 from
    the start of each static preamble to the end of its static postamble, 0 (released) otherwise.

    The enable turns on and off over one driver edge, centred on those times.
    """
    levels, edges = [0], [0.0]
    for cycles, first_bit in bursts:
        first_edge = first_bit + skew - toggle * STROBE_PERIOD
        on = first_edge - static * STROBE_PERIOD
        if on - edge <= edges[-1]:
            raise ValueError("a burst's static preamble starts before the last one's release")
        levels += [1, 0]
        edges += [on, first_edge + (toggle + cycles + postamble + static_postamble) * STROBE_PERIOD]
    return _pwl(_waveform(levels, edges, 1.0, edge))


def pwl_points(text):
    """Times and values of a PWL text as written above."""
    tokens = text.strip()[len("pwl("):-1].replace("\n+", " ").split()
    times = [float(token.rstrip("p")) * 1e-12 for token in tokens[0::2]]
    return times, [float(token) for token in tokens[1::2]]
