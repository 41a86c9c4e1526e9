"""Deskew delay against code: the deck, the sweep and the measurement."""

from pathlib import Path

import numpy as np

from .measure import crossings, curve_figures, edge_kind
from .spice import Corner, SpiceError, deck_prelude, read_wrdata, run

PERIOD = 250e-12
EDGE = 15e-12
FIRST_RISE = 50e-12
PERIODS = 4
CODES = 64
SETTLED = 2
SETTLE_TOLERANCE = 0.5e-12
STEP = 1e-12
STOP = FIRST_RISE + (PERIODS + 0.75) * PERIOD

# The sweep holds each code for HOLD periods and reads the last one. The code
# changes half a period into its hold, while clk's first edge is still inside the
# banks, so that edge is never read. clkb's first edge leaves just after the
# change, and it must agree with the second. That check also covers clk's read
# edge, which crosses banks switched by the same bits half a period after the change.
# A change of c3 or a higher bit moves clkb's first edge by up to 6 ps at the slow
# corners, so such a code, a code more than one step from the one before (56 to 63
# in the lane's stride failed the check at ss_105c) and the first code after the
# operating point are held LONG_HOLD periods, and their last two must agree instead.
HOLD = 2
LONG_HOLD = 3
LARGE_BIT = 3
CODE_EDGE = 10e-12

LOADS = """
* loads: both samplers, the divider, and an inverter of the rlatch clock's input capacitance
Vcm cm 0 {vdd}
Rinp inp cm {{1k*rscale}}
Rinn inn cm {{1k*rscale}}
Xrise inp inn clk qr qrb vdd vss strongarm
Xfall inp inn clkb qf qfb vdd vss strongarm
Nrlp rl clk vdd vdd pmos_lvt l=21n nfin=2
Nrln rl clk vss vss nmos_lvt l=21n nfin=2
Rrst rst vss {{1k*rscale}}
Xdiv clk rst ck2 ck2b ck1 ck1b vdd vss div4
"""

# Off bits leave bank plates that only leakage ties down, which makes the cold
# operating point singular. A 1 Gohm shunt fixes it without moving a delay, and
# the decks skip gmin stepping, which fails at tt and ff_m20c alike.
RSHUNT = 1e9
OPTIONS = f".option method=gear rshunt={RSHUNT:.0e} noopiter gminsteps=0"


def edge_delay(time, reference, output, level: float, reference_rising: bool,
               output_rising: bool, settled: int = SETTLED) -> float:
    """Delay from reference edges to the output edges they cause, over the last settled pairs.

    Edges pair by count from the start of the run, which holds because the run
    starts from its operating point with both nodes at rest.
    """
    ref = crossings(time, reference, level, edge_kind(reference_rising))
    out = crossings(time, output, level, edge_kind(output_rising))
    if out.size < settled or ref.size < out.size or ref.size > out.size + 1:
        raise SpiceError(f"edge_delay: {ref.size} reference edges against {out.size} output edges")
    delays = out - ref[:out.size]
    if np.any(delays <= 0) or np.any(delays >= PERIOD):
        raise SpiceError("edge_delay: an output edge does not follow its reference edge")
    last = delays[-settled:]
    if np.ptp(last) > SETTLE_TOLERANCE:
        raise SpiceError(f"edge_delay: not settled, last delays {last * 1e12} ps")
    return float(np.mean(last))


def code_bits(code: int) -> list[int]:
    if not 0 <= code < CODES:
        raise SpiceError(f"deskew code {code} out of range")
    return [(code >> bit) & 1 for bit in range(6)]


def strobe_source(vdd: float, periods: int) -> str:
    """The strobe as the delay line hands it on: a PWL source behind two kit inverters into in."""
    half = PERIOD / 2
    # corners to 12 digits, because 4 digits move them by up to 5 ps past 10 ns
    points = ["0 0", f"{FIRST_RISE:.12g} 0"]
    for k in range(periods + 1):
        rise = FIRST_RISE + k * PERIOD
        points += [f"{rise + EDGE:.12g} {vdd}", f"{rise + half:.12g} {vdd}",
                   f"{rise + half + EDGE:.12g} 0", f"{rise + PERIOD:.12g} 0"]
    return f"""Vsrc src 0 pwl({' '.join(points)})
Nsa1p sb src vdd vdd pmos_lvt l=21n nfin=2
Nsa1n sb src vss vss nmos_lvt l=21n nfin=2
Nsa2p in sb vdd vdd pmos_lvt l=21n nfin=2
Nsa2n in sb vss vss nmos_lvt l=21n nfin=2
"""


def deck(corner: Corner, codes=range(CODES)) -> str:
    """One deck that runs a short transient from the operating point for each code."""
    vdd = corner.vdd
    text = deck_prelude(corner, "deskew delay against code")
    text += f"""
{OPTIONS}
Vdd vdd 0 {vdd}
Vss vss 0 0

* strobe from the delay line
{strobe_source(vdd, PERIODS)}
* code bits, through resistors
{code_sources(codes[0], vdd)}

Xdut in c0 c1 c2 c3 c4 c5 clk clkb vdd vss deskew
{LOADS.format(vdd=vdd / 2)}
.control
"""
    for code in codes:
        for bit, value in enumerate(code_bits(code)):
            text += f"alter vc{bit} dc = {value * vdd}\n"
        text += (f"tran 0.5p {STOP:.4g} 0 {STEP:.3g}\n"
                 f"wrdata code_{code:02d}.txt v(in) v(clk) v(clkb)\n")
    text += "quit\n.endc\n.end\n"
    return text


def code_sources(code: int, vdd: float) -> str:
    lines = []
    for bit, value in enumerate(code_bits(code)):
        lines.append(f"Vc{bit} cs{bit} 0 dc {value * vdd}")
        lines.append(f"Rc{bit} cs{bit} c{bit} {{1k*rscale}}")
    return "\n".join(lines)


def measure_code(path: Path, vdd: float) -> tuple[float, float]:
    """Delays of clk rising and clkb rising from the deskew input, in seconds."""
    data = read_wrdata(path, 3)
    time, start, clk, clkb = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    if time[-1] < 0.999 * STOP:
        raise SpiceError(f"{path}: run stopped at {time[-1]:.4g} s")
    level = vdd / 2
    rise = edge_delay(time, start, clk, level, True, True)
    fall = edge_delay(time, start, clkb, level, False, True)
    return rise, fall


def code_delay(corner: Corner, code: int, folder: Path) -> tuple[float, float]:
    """Delays of clk rising and clkb rising at one code, in seconds."""
    path = folder / f"code_{code:02d}.txt"
    path.unlink(missing_ok=True)
    run(deck(corner, [code]), folder, "deskew")
    return measure_code(path, corner.vdd)


def sweep_deck(corner: Corner, codes=range(CODES)) -> str:
    """One transient through all codes, each held for its own number of strobe periods."""
    vdd = corner.vdd
    codes = list(codes)
    periods = int(holds(codes).sum())
    text = deck_prelude(corner, "deskew delay against code, one sweep")
    text += f"""
{OPTIONS}
Vdd vdd 0 {vdd}
Vss vss 0 0

* strobe from the delay line
{strobe_source(vdd, periods)}
* code bits, through resistors
{code_steps(codes, vdd)}

Xdut in c0 c1 c2 c3 c4 c5 clk clkb vdd vss deskew
{LOADS.format(vdd=vdd / 2)}
.control
tran 0.5p {sweep_stop(codes):.12g} 0 {STEP:.3g}
wrdata sweep.txt v(in) v(clk) v(clkb)
quit
.endc
.end
"""
    return text


def holds(codes) -> np.ndarray:
    """Strobe periods that each code of a sweep is held for."""
    codes = list(codes)
    if not codes:
        raise SpiceError("a sweep needs at least one code")
    for code in codes:
        code_bits(code)
    periods = [LONG_HOLD]
    for previous, code in zip(codes, codes[1:]):
        large = (previous ^ code) >> LARGE_BIT or abs(code - previous) != 1
        periods.append(LONG_HOLD if large else HOLD)
    return np.array(periods)


def hold_starts(codes) -> np.ndarray:
    """Index of the first strobe period of each code's hold."""
    periods = holds(codes)
    return np.concatenate([[0], np.cumsum(periods)[:-1]])


def sweep_stop(codes) -> float:
    """End of a sweep, a period and a quarter after the last hold's last falling strobe edge."""
    return FIRST_RISE + (holds(codes).sum() + 0.75) * PERIOD


def code_steps(codes, vdd: float) -> str:
    """Code bits as PWL sources that change half a period into each code's hold."""
    codes = list(codes)
    starts = hold_starts(codes)
    lines = []
    for bit in range(6):
        values = [code_bits(code)[bit] * vdd for code in codes]
        points = [f"0 {values[0]:g}"]
        for k in range(1, len(codes)):
            if values[k] == values[k - 1]:
                continue
            change = code_change(starts[k])
            points += [f"{change - CODE_EDGE / 2:.12g} {values[k - 1]:g}",
                       f"{change + CODE_EDGE / 2:.12g} {values[k]:g}"]
        wave = f"pwl({' '.join(points)})" if len(points) > 1 else f"dc {values[0]:g}"
        lines.append(f"Vc{bit} cs{bit} 0 {wave}")
        lines.append(f"Rc{bit} cs{bit} c{bit} {{1k*rscale}}")
    return "\n".join(lines)


def code_change(period: int) -> float:
    """Time at which a code whose hold begins with the given strobe period is applied."""
    return FIRST_RISE + (period + 0.5) * PERIOD if period else 0.0


def sweep_flights(time, reference, output, level: float, reference_rising: bool,
                  output_rising: bool, periods: int) -> np.ndarray:
    """Delay from each of a sweep's reference edges to the output edge that follows it, in seconds.

    Every reference edge must be followed by exactly one output edge within a period.
    """
    ref = crossings(time, reference, level, edge_kind(reference_rising))
    out = crossings(time, output, level, edge_kind(output_rising))
    first = FIRST_RISE + (0 if reference_rising else PERIOD / 2)
    index = np.floor((ref - first) / PERIOD + 0.25).astype(int)
    # the strobe runs on past the last hold
    ref = ref[index < periods]
    index = index[index < periods]
    if ref.size != periods or np.any(index != np.arange(periods)):
        raise SpiceError(f"sweep: {ref.size} reference edges where {periods} were expected")
    delays = np.empty(ref.size)
    for k, start in enumerate(ref):
        after = out[(out > start) & (out <= start + PERIOD)]
        if after.size != 1:
            raise SpiceError(f"sweep: {after.size} output edges in the period after {start:.4g} s")
        delays[k] = after[0] - start
    return delays


def sweep_delays(time, reference, output, level: float, reference_rising: bool,
                 output_rising: bool, codes) -> np.ndarray:
    """Settled delay of each code in a sweep, in seconds.

    A long hold gives the mean of its last two periods, which must agree. A short
    hold gives its last period. On the falling reference edge, whose first flight
    in a hold starts just after the code change, that first flight must agree with
    the second.
    """
    periods = holds(codes)
    starts = hold_starts(codes)
    delays = sweep_flights(time, reference, output, level, reference_rising, output_rising,
                           int(periods.sum()))
    settled = np.empty(periods.size)
    for place, (start, length) in enumerate(zip(starts, periods)):
        flights = delays[start:start + length]
        if length == LONG_HOLD:
            compared = flights[-2:]
            settled[place] = np.mean(compared)
        else:
            compared = flights if not reference_rising else flights[-1:]
            settled[place] = flights[-1]
        if np.ptp(compared) > SETTLE_TOLERANCE:
            raise SpiceError(f"sweep: place {place} not settled, delays {compared * 1e12} ps")
    return settled


def delay_curve(corner: Corner, folder: Path | None = None, codes=range(CODES)) -> dict:
    """Delay of clk and clkb against code at one corner, in ps, from one sweep."""
    folder = folder or corner.workdir / "deskew"
    codes = list(codes)
    path = folder / "sweep.txt"
    path.unlink(missing_ok=True)
    run(sweep_deck(corner, codes), folder, "sweep")
    data = read_wrdata(path, 3)
    time, start, clk, clkb = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    stop = sweep_stop(codes)
    if time[-1] < 0.999 * stop:
        raise SpiceError(f"{path}: run stopped at {time[-1]:.4g} s")
    level = corner.vdd / 2
    rise = sweep_delays(time, start, clk, level, True, True, codes)
    fall = sweep_delays(time, start, clkb, level, False, True, codes)
    return {"codes": np.array(codes), "clk_ps": rise * 1e12, "clkb_ps": fall * 1e12}


def backward_step(delays) -> float:
    """Largest step of a delay curve against its own direction (0 for a monotonic curve)."""
    delays = np.asarray(delays, dtype=float)
    curve_figures(delays)
    slope = np.sign(delays[-1] - delays[0])
    if slope == 0:
        raise ValueError("a flat delay curve has no direction")
    return float(max(0.0, np.max(-slope * np.diff(delays))))


def skew_figures(clk, clkb) -> tuple[float, float]:
    """Spread over codes of clkb delay minus clk delay, and its largest magnitude."""
    clk = np.asarray(clk, dtype=float)
    clkb = np.asarray(clkb, dtype=float)
    if clk.shape != clkb.shape:
        raise ValueError(f"clk and clkb curves differ in length: {clk.shape} and {clkb.shape}")
    curve_figures(clk)
    curve_figures(clkb)
    gap = clkb - clk
    return float(np.ptp(gap)), float(np.max(np.abs(gap)))


def write_curve(path: Path, curve: dict) -> None:
    rows = np.column_stack([curve["codes"], curve["clk_ps"], curve["clkb_ps"],
                            curve["clkb_ps"] - curve["clk_ps"]])
    np.savetxt(path, rows, fmt=["%d", "%.3f", "%.3f", "%.3f"], header="code clk_ps clkb_ps clkb_minus_clk_ps")
