"""Behavioural stand-in of the analog lane behind bogrel_rx_ctrl, with the DRAM and the controller around it.

The model of the lane takes Lane's place behind the same methods.
"""

import math
import random
import statistics
from bisect import bisect_right
from dataclasses import dataclass, field

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, First, ReadOnly, RisingEdge, Timer

from bogrel.stimulus import TOGGLING_PREAMBLE_CYCLES, prbs

UI_PS = 125
STROBE_PS = 2 * UI_PS
WORD_PS = 8 * UI_PS
CLK_PS = 2000
VDDQ = 0.5
LSB = VDDQ / 256

# pad levels of a terminated read, and the level that inmux's vfix gives
PAD_LOW = 0.070
PAD_HIGH = 0.180
VFIX = VDDQ / 4
EDGE_PS = 50

# the lane's static preamble, and a read's gate opened late, just ahead of the first toggling edge
STATIC_PREAMBLE_PS = 500
LATE_GATE_PS = 100

# ck1 rises this long after its word's data, plus each bit's own skew, and stays high half a period
CK1_SETUP_PS = 100
CK1_HIGH_PS = 500

# the running ck1 clocks restart where the wanted rise has moved this far from theirs
CK1_SLIP_PS = 10

# a divided ring level lasts 16 loop delays, a loop being the line and the replica's fixed part
RING_HALF_LOOPS = 16
RING_FIXED_PS = 60.0

# a decision this many sigmas of noise or jitter from its threshold or edge is taken as certain
SURE_SIGMAS = 6

# jitter at equally likely quantiles, over which a sample's chance of a 1 is averaged
JITTER_QUANTILES = [statistics.NormalDist().inv_cdf((k + 0.5) / 32) for k in range(32)]

# settling of each code at the lane, from the block benches' figures
SETTLE_PS = {"refdac": 4000, "sdl": 16000, "deskew": 2000, "trim": 2000}

# the 16 bits of the known align burst, as the DRAM sends them
ALIGN_BURST = prbs(7, 6, 0x7F, 40)[24:40]

CLOCK_PATTERNS = {"0101": (0, 1), "1010": (1, 0), "1111": (1, 1)}


def slice_table(chance):
    """Cumulative chances of the 16 patterns that a slice's four samples in a word can take."""
    table, total = [], 0.0
    for pattern in range(15):
        ones = bin(pattern).count("1")
        total += chance ** ones * (1.0 - chance) ** (4 - ones)
        table.append(total)
    return table


# a slice's four samples spread to their places in the word, slice R on the even ones
SPREAD = [[sum((pattern >> k & 1) << (2 * k + odd) for k in range(4)) for pattern in range(16)] for odd in (0, 1)]


def normal_table(count, seed):
    rng = random.Random(seed)
    return [rng.gauss(0.0, 1.0) for _ in range(count)]


# unit normal draws, read from a seeded random place for each group of samples, because drawing
# each one costs more than the rest of its sample
NORMALS = normal_table(1 << 16, 4093)


def normal_cdf(margin, sigma):
    if sigma == 0:
        return float(margin > 0)
    return 0.5 * (1.0 + math.erf(margin / (sigma * math.sqrt(2.0))))


def sdl_delay_ps(code, shortest=200.0, span=196.0):
    """Delay line at `code`: a fixed part plus a starved part that goes as 1/(1 + s*(255 - code))."""
    normalised = 128.0 / (383.0 - code)
    low = 128.0 / 383.0
    return shortest + span * (normalised - low) / (1.0 - low)


def sdl_code_at(delay_ps, shortest=200.0, span=196.0):
    """The real-valued code at which the line has `delay_ps`."""
    low = 128.0 / 383.0
    normalised = low + (delay_ps - shortest) / span * (1.0 - low)
    return 383.0 - 128.0 / normalised


def pad_level(bit_at, index, offset_ps):
    """Pad voltage `offset_ps` into data bit `index`, with linear edges of EDGE_PS between bits."""
    if not 0.0 <= offset_ps < UI_PS:
        whole = int(offset_ps // UI_PS)
        index += whole
        offset_ps -= whole * UI_PS
    here = bit_at(index)
    if offset_ps < EDGE_PS / 2:
        before = bit_at(index - 1)
        share = here + (before - here) * (0.5 - offset_ps / EDGE_PS)
    elif offset_ps > UI_PS - EDGE_PS / 2:
        after = bit_at(index + 1)
        share = here + (after - here) * (offset_ps - (UI_PS - EDGE_PS / 2)) / EDGE_PS
    else:
        share = here
    return PAD_LOW + (PAD_HIGH - PAD_LOW) * share


@dataclass
class LaneParameters:
    seed: int = 2027
    bits: int = 8
    offset_r_v: list = field(default_factory=lambda: [0.0] * 8)
    offset_f_v: list = field(default_factory=lambda: [0.0] * 8)
    vfix_v: float = VFIX
    vavg_v: float = VFIX + 0.003
    noise_v: float = 0.003
    jitter_ps: float = 2.0
    trim_trip: float = 37.3
    trim_step_v: float = 0.0023
    trim_noise_v: float = 0.003
    path_ps: float = 130.0
    sdl_shortest_ps: float = 200.0
    sdl_span_ps: float = 196.0
    ring_fixed_ps: float = RING_FIXED_PS
    deskew_ps_per_code: float = 1.3
    dq_skew_ps: list = field(default_factory=lambda: [20.0] * 8)
    ck1_skew_ps: list = field(default_factory=lambda: [0.0] * 8)
    duty_error_ps: float = 0.0
    strobe_present: bool = True
    clock_pattern: str = "0101"
    gate_lead_ps: float = STATIC_PREAMBLE_PS

    @classmethod
    def scattered(cls, seed, **overrides):
        """Offsets, data skews and ck1 skews drawn from `seed` at the sizes the lane has."""
        rng = random.Random(seed)
        values = dict(
            seed=seed,
            offset_r_v=[rng.gauss(0.0, 0.017) for _ in range(8)],
            offset_f_v=[rng.gauss(0.0, 0.017) for _ in range(8)],
            dq_skew_ps=[20.0 + rng.uniform(-15.0, 15.0) for _ in range(8)],
            ck1_skew_ps=[rng.uniform(0.0, 40.0) for _ in range(8)],
            trim_trip=32 + rng.uniform(-20.0, 20.0),
        )
        values.update(overrides)
        return cls(**values)


class History:
    """Values of one logic output from the times they changed, read back as they stood some time ago."""

    def __init__(self, value):
        self.times = [-10**12]
        self.values = [value]

    def record(self, time, value):
        if value != self.values[-1]:
            self.times.append(time)
            self.values.append(value)

    def at(self, time):
        return self.values[bisect_right(self.times, time) - 1]

    def since(self, time):
        """The value at `time` and every value after it."""
        first = bisect_right(self.times, time) - 1
        return self.values[first:]

    def between(self, begin, end):
        """The value at `begin` and every value after it up to `end`."""
        return self.values[bisect_right(self.times, begin) - 1:bisect_right(self.times, end)]

    def changes(self, begin, value):
        """Times after `begin` at which the value became `value`."""
        first = bisect_right(self.times, begin)
        return [t for t, v in zip(self.times[first:], self.values[first:]) if v == value]

    @property
    def now(self):
        return self.values[-1]


class Lane:
    """Sampler decisions of eight bits for the codes and inputs that the logic sets."""

    def __init__(self, parameters: LaneParameters):
        self.p = parameters
        self.certain = False
        self.reseed(parameters.seed)

    def reseed(self, seed):
        self.rng = random.Random(seed)

    def normals(self, count):
        """The table of unit normal draws and a seeded random place in it for `count` of them."""
        return NORMALS, self.rng.randrange(len(NORMALS) - count)

    def line_ps(self, sdl_code):
        return sdl_delay_ps(sdl_code, self.p.sdl_shortest_ps, self.p.sdl_span_ps)

    def strobe_delay_ps(self, sdl_code, deskew_code):
        p = self.p
        return p.path_ps + self.line_ps(sdl_code) + p.deskew_ps_per_code * deskew_code

    def ring_half_period_ps(self, sdl_code):
        return RING_HALF_LOOPS * (self.line_ps(sdl_code) + self.p.ring_fixed_ps)

    def samples(self, bit, first_edge, count, start_ps, source, codes):
        """Samples of `bit` at strobe edges first_edge.., slice R on even edges and slice F on odd ones.

        `source` is ("level", volts) or ("data", bit_at, first_bit_ps), where bit_at(k) gives
        data bit k, which starts at the pad at first_bit_ps plus the bit's own skew. A sample whose
        level lies SURE_SIGMAS of noise beyond its threshold over SURE_SIGMAS of jitter either side
        is taken without drawing either, and `certain` tells whether every sample was.
        """
        p = self.p
        threshold = (codes["code_r"][bit] * LSB + p.offset_r_v[bit],
                     codes["code_f"][bit] * LSB + p.offset_f_v[bit])
        noise_v, jitter_ps = p.noise_v, p.jitter_ps
        sure_v = SURE_SIGMAS * noise_v
        edges = range(first_edge, first_edge + count)
        self.certain = True
        if source[0] == "level":
            level = source[1]
            margins = (level - threshold[0], level - threshold[1])
            if abs(margins[0]) > sure_v and abs(margins[1]) > sure_v:
                return [int(margins[edge & 1] > 0) for edge in edges]
            self.certain = False
            pool, n = self.normals(count)
            return [int(margins[edge & 1] + noise_v * pool[n + k] > 0) for k, edge in enumerate(edges)]

        _, bit_at, first_bit_ps = source
        base = (start_ps + p.path_ps + self.line_ps(codes["sdl"]) + p.deskew_ps_per_code * codes["deskew"][bit]
                - first_bit_ps - p.dq_skew_ps[bit])
        shifts = (base, base + p.duty_error_ps)
        first = (int(shifts[0] // UI_PS), int(shifts[1] // UI_PS))
        phase = (shifts[0] - first[0] * UI_PS, shifts[1] - first[1] * UI_PS)
        sure_ps = SURE_SIGMAS * jitter_ps
        settled = [None, None]
        for odd in (0, 1):
            if EDGE_PS / 2 + sure_ps <= phase[odd] <= UI_PS - EDGE_PS / 2 - sure_ps:
                low, high = PAD_LOW - threshold[odd], PAD_HIGH - threshold[odd]
                if abs(low) > sure_v and abs(high) > sure_v:
                    settled[odd] = (int(low > 0), int(high > 0))
        out = []
        pool, n = None, 0
        for edge in edges:
            odd = edge & 1
            index = first[odd] + edge
            if settled[odd] is not None:
                out.append(settled[odd][bit_at(index)])
                continue
            limit = threshold[odd]
            early = pad_level(bit_at, index, phase[odd] - sure_ps) - limit
            late = pad_level(bit_at, index, phase[odd] + sure_ps) - limit
            if (early > sure_v) == (late > sure_v) and min(abs(early), abs(late)) > sure_v:
                out.append(int(early > 0))
                continue
            self.certain = False
            if pool is None:
                pool, n = self.normals(2 * count)
            level = pad_level(bit_at, index, phase[odd] + jitter_ps * pool[n + 1])
            out.append(int(level - limit + noise_v * pool[n] > 0))
            n += 2
        return out

    def odds(self, bit, source, codes, start_ps):
        """Chances of a 1 from slice R and from slice F of `bit` on a source that repeats every two
        bits (a level or the clock pattern), whose samples are independent draws of these."""
        p = self.p
        threshold = (codes["code_r"][bit] * LSB + p.offset_r_v[bit],
                     codes["code_f"][bit] * LSB + p.offset_f_v[bit])
        noise_v = p.noise_v
        if source[0] == "level":
            return tuple(normal_cdf(source[1] - limit, noise_v) for limit in threshold)
        _, bit_at, first_bit_ps = source
        base = (start_ps + p.path_ps + self.line_ps(codes["sdl"]) + p.deskew_ps_per_code * codes["deskew"][bit]
                - first_bit_ps - p.dq_skew_ps[bit])
        sure_ps, sure_v = SURE_SIGMAS * p.jitter_ps, SURE_SIGMAS * noise_v
        chances = []
        for odd, limit in enumerate(threshold):
            since = base + odd * (UI_PS + p.duty_error_ps)
            index = int(since // UI_PS)
            offset = since - index * UI_PS
            early = pad_level(bit_at, index, offset - sure_ps) - limit
            late = pad_level(bit_at, index, offset + sure_ps) - limit
            middle = pad_level(bit_at, index, offset) - limit
            if (early > sure_v) == (late > sure_v) and min(abs(early), abs(late)) > sure_v:
                chances.append(float(early > 0))
            elif abs(early + late - 2.0 * middle) < 1e-9:
                # one straight piece of the pad's level under the whole jitter: jitter adds to noise
                slope = (late - early) / (2.0 * sure_ps) if sure_ps else 0.0
                chances.append(normal_cdf(middle, math.hypot(noise_v, slope * p.jitter_ps)))
            else:
                chances.append(sum(normal_cdf(pad_level(bit_at, index, offset + p.jitter_ps * z) - limit, noise_v)
                                   for z in JITTER_QUANTILES) / len(JITTER_QUANTILES))
        return tuple(chances)

    def sampling_phase_ps(self, bit, sdl_code, deskew_code):
        """Where slice R of `bit` samples inside a data bit, 0 at the bit's start edge."""
        since = self.strobe_delay_ps(sdl_code, deskew_code) - self.p.dq_skew_ps[bit]
        return since % UI_PS

    def eye_error_ps(self, bit, sdl_code, deskew_code):
        """Slice R's distance from the middle of its eye, late positive."""
        return self.sampling_phase_ps(bit, sdl_code, deskew_code) - UI_PS / 2

    def data_lead(self, bit, sdl_code, deskew_code):
        """Samples in a read's stream ahead of its first data bit: 4 stale ones, then the preamble's."""
        since = self.strobe_delay_ps(sdl_code, deskew_code) - self.p.dq_skew_ps[bit]
        return 4 + math.ceil(2 * TOGGLING_PREAMBLE_CYCLES - since / UI_PS)

    def monitor(self, trim_code):
        """dqs_rx's output with both inputs on vfix: its offset against the trim."""
        p = self.p
        pool, n = self.normals(1)
        value = (trim_code - p.trim_trip) * p.trim_step_v + p.trim_noise_v * pool[n]
        return int(value > 0)


def is_high(signal):
    """A 1-bit port's level, an unknown one taken as low."""
    try:
        return int(signal.value)
    except ValueError:
        return 0


def as_list(value, count, width):
    number = int(value)
    return [(number >> (width * i)) & ((1 << width) - 1) for i in range(count)]


def pack_words(words, width):
    return sum(word << (width * i) for i, word in enumerate(words))


def pack_samples(samples):
    word = 0
    for k, sample in enumerate(samples):
        word |= sample << k
    return word


@dataclass
class Read:
    """One opening of the gate at the controller's timing: `bursts` seamless bursts of `data`."""
    data: list
    bursts: int = 1
    lead: int | None = None
    filler_seed: int = 0
    strobe: bool = True
    open_cycles: int | None = None
    opened: int | None = None


@dataclass
class Opening:
    cycle: int
    hold: int
    read: Read | None


class LaneDriver:
    """Runs a Lane against bogrel_rx_ctrl as the DRAM and the controller do.

    While the logic holds the gate open the DRAM sends the clock pattern and every bit gets a
    word a nanosecond. Otherwise the controller runs the reads in its queue (each train_read
    adds one of the known align burst) on rd_open and rd_bursts, and the DRAM starts each
    read's strobe from the time the logic's gate rises.
    """

    def __init__(self, dut, lane: Lane):
        self.dut = dut
        self.lane = lane
        self.bits = lane.p.bits
        self.queue = []
        self.queued = Event()
        self.idle = Event()
        self.sent = Event()
        self.pending = None
        self.openings = []
        self.unasked = []
        self.unopened = []
        self.ring_faults = 0
        self.received = []
        self.ck1_edges = 0
        self.ck1_on = [True] * self.bits
        self.stale = [[0] * 4 for _ in range(self.bits)]
        self.history = {}

    def now(self):
        return cocotb.utils.get_sim_time("ps")

    def cycle(self):
        return int(self.now() // CLK_PS)

    def codes(self, time_ps):
        h = self.history
        return {
            "code_r": h["code_r"].at(time_ps - SETTLE_PS["refdac"]),
            "code_f": h["code_f"].at(time_ps - SETTLE_PS["refdac"]),
            "sdl": h["sdl"].at(time_ps - SETTLE_PS["sdl"]),
            "deskew": h["deskew"].at(time_ps - SETTLE_PS["deskew"]),
        }

    def start(self):
        dut = self.dut
        dut.ck1.value = 0
        dut.dq_word.value = 0
        dut.rx_mon.value = 0
        dut.ring_div.value = 0
        dut.rd_open.value = 0
        dut.rd_bursts.value = 0
        bits = self.bits
        self.ck1_handles = [dut.ck1[bit] for bit in range(bits)]
        self.ck1_clocks = [Clock(handle, WORD_PS, unit="ps", impl="gpi") for handle in self.ck1_handles]
        self.ck1_running = set()
        self.history = {
            "code_r": History([0] * bits),
            "code_f": History([0] * bits),
            "deskew": History([0] * bits),
            "sdl": History(0),
            "trim": History(0),
            "cal": History(0),
            "sel": History("dq"),
            "hold": History(0),
            "gate": History(0),
            "ring": History(0),
        }
        self.levels = {"sel_fix": 0, "sel_avg": 0}
        follow = [
            (dut.code_r, "code_r", lambda v: as_list(v, bits, 8)),
            (dut.code_f, "code_f", lambda v: as_list(v, bits, 8)),
            (dut.deskew, "deskew", lambda v: as_list(v, bits, 6)),
            (dut.sdl_code, "sdl", int),
            (dut.dqs_trim, "trim", int),
            (dut.dqs_cal, "cal", int),
            (dut.gate_hold, "hold", int),
            (dut.gate, "gate", int),
            (dut.ring_en, "ring", int),
            (dut.sel_fix, "sel_fix", int),
            (dut.sel_avg, "sel_avg", int),
        ]
        for signal, key, convert in follow:
            cocotb.start_soon(self.follow(signal, key, convert))
        for task in (self.watch_gate, self.control, self.requests, self.collect, self.monitor, self.ring):
            cocotb.start_soon(task())

    async def follow(self, signal, key, convert):
        """Records an output at every change, so nothing is read on cycles where it holds."""
        while True:
            await signal.value_change
            try:
                value = convert(signal.value)
            except ValueError:
                continue
            if key in self.levels:
                self.levels[key] = value
                levels = self.levels
                value = "fix" if levels["sel_fix"] else "avg" if levels["sel_avg"] else "dq"
                self.history["sel"].record(self.now(), value)
            else:
                self.history[key].record(self.now(), value)

            # div4 is cleared as the gate shuts, so every ck1 stops at that edge
            if key == "gate" and not value:
                self.stop_ck1()

    @property
    def gate(self):
        return self.history["gate"].now

    @property
    def hold(self):
        return self.history["hold"].now

    # controller

    def read(self, read: Read):
        self.queue.append(read)
        self.idle.clear()
        self.queued.set()

    def set_ck1(self, bit, on):
        """Switches one bit's ck1 off at once, or on from the next start of the strobe."""
        self.ck1_on[bit] = on
        if not on and bit in self.ck1_running:
            self.ck1_clocks[bit].stop()
            self.ck1_handles[bit].value = 0
            self.ck1_running.discard(bit)

    async def drain(self, cycles=24):
        """Waits for every queued read to be sent and then `cycles` more for its words."""
        await self.idle.wait()
        for _ in range(cycles):
            await RisingEdge(self.dut.clk)

    async def requests(self):
        while True:
            await RisingEdge(self.dut.train_read)
            self.read(Read(ALIGN_BURST))

    async def control(self):
        """rd_open from the cycle before the gate should open until the read's postamble has passed."""
        dut = self.dut
        while True:
            while not self.queue:
                self.idle.set()
                self.queued.clear()
                await self.queued.wait()
                await FallingEdge(dut.clk)
            while self.hold or self.gate:
                await FallingEdge(dut.clk)
            read = self.queue.pop(0)
            self.sent.clear()
            self.pending = read
            dut.rd_bursts.value = read.bursts
            dut.rd_open.value = 1
            await First(self.sent.wait(), Timer(64 * CLK_PS, unit="ps"))
            if not self.sent.is_set():
                self.pending = None
                self.unopened.append(read)
            await FallingEdge(dut.clk)
            dut.rd_open.value = 0
            dut.rd_bursts.value = 0
            for _ in range(16):
                if not self.gate:
                    break
                await FallingEdge(dut.clk)

    # the gate and the DRAM

    async def watch_gate(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.gate)
            opened = self.now()
            await ReadOnly()
            hold = is_high(dut.gate_hold)
            await Timer(1, unit="ps")
            if self.history["ring"].since(opened - 2 * CLK_PS) != [0]:
                self.ring_faults += 1
            read = None if hold else self.pending
            self.openings.append(Opening(round(opened / CLK_PS), hold, read))
            if hold:
                await self.held_open(opened)
            elif read is not None:
                self.pending = None
                read.opened = round(opened / CLK_PS)
                await self.send(read, opened)
                self.sent.set()
            else:
                self.unasked.append(round(opened / CLK_PS))

    def skew_groups(self):
        """ck1 rise offsets and the bits that rise at each."""
        groups = {}
        for bit in range(self.bits):
            if self.ck1_on[bit]:
                offset = CK1_SETUP_PS + int(round(self.lane.p.ck1_skew_ps[bit]))
                groups.setdefault(offset, []).append(bit)
        return sorted(groups.items())

    async def start_ck1(self, rise, still_open):
        for offset, bits in self.skew_groups():
            wait = int(round(rise)) + offset - self.now()
            if wait > 0:
                await Timer(wait, unit="ps")
            if not still_open():
                return
            for bit in bits:
                self.ck1_clocks[bit].start(start_high=True)
                self.ck1_running.add(bit)

    def stop_ck1(self):
        for bit in self.ck1_running:
            self.ck1_clocks[bit].stop()
            self.ck1_handles[bit].value = 0
        self.ck1_running.clear()

    async def clock_out(self, next_word, still_open):
        """Drives each word on dq_word and ck1, word j's data and rise time coming from next_word(j)
        (None where the stream ends).

        Each bit's ck1 runs on a simulator clock from its first rise, so a word costs one wake-up,
        at a time when every ck1 is low. The clocks restart where the strobe delay has moved the
        wanted rise more than CK1_SLIP_PS from theirs.
        """
        dut = self.dut
        word = next_word(0)
        if word is None:
            return
        data, rise = word
        dut.dq_word.value = pack_words(data, 8)
        await self.start_ck1(rise, still_open)
        phase = rise
        quiet = CK1_SETUP_PS + max(self.lane.p.ck1_skew_ps) + CK1_HIGH_PS + 10
        j = 1
        while True:
            if self.ck1_running:
                self.ck1_edges += 1
            await Timer(max(1, int(phase + quiet - self.now())), unit="ps")
            word = next_word(j) if still_open() else None
            if word is None:
                self.stop_ck1()
                return
            data, rise = word
            dut.dq_word.value = pack_words(data, 8)
            phase += WORD_PS
            if abs(rise - phase) > CK1_SLIP_PS:
                self.stop_ck1()
                await self.start_ck1(rise, still_open)
                phase = rise
            j += 1

    def ck1_delay_ps(self, time_ps):
        return self.lane.strobe_delay_ps(self.history["sdl"].at(time_ps - SETTLE_PS["sdl"]), 32)

    def clock_source(self, sel, start):
        if sel == "fix":
            return ("level", self.lane.p.vfix_v)
        if sel == "avg":
            return ("level", self.lane.p.vavg_v)
        pattern = CLOCK_PATTERNS[self.lane.p.clock_pattern]
        return ("data", lambda k: pattern[k & 1], start)

    async def held_open(self, opened):
        """The clock pattern, edge-aligned with the strobe, a word a nanosecond on every bit."""
        lane, dut = self.lane, self.dut
        if not lane.p.strobe_present or self.history["cal"].now:
            await self.gate_shut()
            return
        start = opened + STATIC_PREAMBLE_PS
        history = self.history
        bits = range(self.bits)
        last = [0] * self.bits

        # the clock pattern and the levels repeat every two bits, so each bit's samples are draws
        # from two chances that hold for as long as its codes and the lane do, and where both are
        # certain the word itself repeats
        chances = {}
        lane_state = [None]
        draw = lane.rng.random

        def still_open():
            return history["gate"].now and history["hold"].now

        def next_word(j):
            t = self.now()
            codes = self.codes(t)
            sel = history["sel"].at(t)
            source = self.clock_source(sel, start)
            state = (id(lane.p), lane.p.path_ps, lane.p.clock_pattern, lane.p.vfix_v, lane.p.vavg_v,
                     lane.p.sdl_span_ps)
            if state != lane_state[0]:
                chances.clear()
                lane_state[0] = state
            words = []
            for bit in bits:
                if j == 0:
                    words.append(pack_samples(self.stale[bit] + lane.samples(bit, 0, 4, start, source, codes)))
                    continue
                key = (bit, sel, codes["sdl"], codes["deskew"][bit], codes["code_r"][bit], codes["code_f"][bit])
                slices = chances.get(key)
                if slices is None:
                    odds = lane.odds(bit, source, codes, start)
                    if all(chance in (0.0, 1.0) for chance in odds):
                        slices = int(odds[0]) * 0x55 | int(odds[1]) * 0xAA
                    else:
                        slices = (slice_table(odds[0]), slice_table(odds[1]))
                    chances[key] = slices
                if isinstance(slices, int):
                    words.append(slices)
                else:
                    rising, falling = slices
                    words.append(SPREAD[0][bisect_right(rising, draw())] | SPREAD[1][bisect_right(falling, draw())])
            last[:] = words
            return words, start + (8 * j + 5) * UI_PS + self.ck1_delay_ps(t)

        await self.clock_out(next_word, still_open)
        self.stale = [[word >> k & 1 for k in range(4, 8)] for word in last]
        await self.gate_shut()

    async def gate_shut(self):
        # the gate's history may not hold this time step's change yet, so the port is read
        if is_high(self.dut.gate):
            await FallingEdge(self.dut.gate)

    def read_stream(self, bit, read: Read, start, codes):
        """A bit's samples of one read, as demux4 and div4 hand them over, and its word count.

        With no lead given, the samples come from the strobe edges of the read's 4k - 1 cycles
        (the toggling preamble, the data of every burst and the postamble) after the previous
        read's last four. A given lead stands for another divider start state: that many samples
        come before the first data bit, and the words, an even number as div4 gives them, run on
        until the data has left.
        """
        length = len(read.data)
        if read.lead is None:
            cycles = TOGGLING_PREAMBLE_CYCLES + length // 2 + 1
            words = (cycles + 1) // 4
            first_bit = start + 2 * TOGGLING_PREAMBLE_CYCLES * UI_PS
            data = read.data
            source = ("data", lambda k: data[k] if 0 <= k < length else 0, first_bit)
            samples = self.lane.samples(bit, 0, 8 * words - 2, start, source, codes)
            stream = self.stale[bit] + samples
            self.stale[bit] = samples[-4:]
            return stream, words
        filler = random.Random(read.filler_seed * 16 + bit)
        words = 2 * -(-(read.lead + length) // 16)
        stream = ([filler.randint(0, 1) for _ in range(read.lead)] + list(read.data)
                  + [filler.randint(0, 1) for _ in range(8 * words - read.lead - length)])
        return stream, words

    async def send(self, read: Read, opened):
        """One read at the controller's timing, from the gate's rise to its postamble's end."""
        dut, lane = self.dut, self.lane
        start = opened + lane.p.gate_lead_ps
        if not (read.strobe and lane.p.strobe_present):
            if read.open_cycles is not None:
                for _ in range(read.open_cycles - 1):
                    await FallingEdge(dut.clk)
            else:
                cycles = TOGGLING_PREAMBLE_CYCLES + len(read.data) // 2 + 1
                await Timer(int(start + 2 * cycles * UI_PS + 600 - self.now()), unit="ps")
            return
        codes = self.codes(start)
        streams = [self.read_stream(bit, read, start, codes) for bit in range(self.bits)]
        words = streams[0][1]
        delay = lane.strobe_delay_ps(codes["sdl"], 32)

        def next_word(j):
            if j == words:
                return None
            data = [pack_samples(stream[8 * j:8 * j + 8]) for stream, _ in streams]
            return data, start + (8 * j + 5) * UI_PS + delay

        await self.clock_out(next_word, lambda: self.history["gate"].now)
        end = start + (8 * words - 2) * UI_PS + delay
        if end > self.now():
            await Timer(max(1, int(end - self.now())), unit="ps")

    # read words, the trim monitor and the ring

    async def collect(self):
        """Every rd_valid word outside the steps that hold the gate open, by the edge that raised it."""
        dut = self.dut
        while True:
            if is_high(dut.gate_hold):
                await FallingEdge(dut.gate_hold)
            await RisingEdge(dut.rd_valid)
            if is_high(dut.gate_hold):
                continue
            while True:
                await FallingEdge(dut.clk)
                if not int(dut.rd_valid.value):
                    break
                self.received.append((self.cycle(), as_list(dut.rd_data.value, self.bits, 16)))

    async def monitor(self):
        """dqs_rx's monitor output while it trims on vfix, a fresh decision every clk cycle."""
        dut = self.dut
        while True:
            await RisingEdge(dut.dqs_cal)
            await Timer(CLK_PS // 2, unit="ps")
            while self.history["cal"].now:
                t = self.now()
                dut.rx_mon.value = self.lane.monitor(self.history["trim"].at(t - SETTLE_PS["trim"]))
                await Timer(CLK_PS, unit="ps")
            dut.rx_mon.value = 0

    async def ring(self):
        """ring_div while ring_en is high and the gate shut: low first, then each level 16 loop delays."""
        dut = self.dut
        history = self.history
        while True:
            await RisingEdge(dut.ring_en)
            level = 0
            dut.ring_div.value = 0
            while True:
                code = history["sdl"].at(self.now() - SETTLE_PS["sdl"])
                await Timer(int(round(self.lane.ring_half_period_ps(code))), unit="ps")
                if not history["ring"].now:
                    break
                if not history["gate"].now:
                    level ^= 1
                    dut.ring_div.value = level
            dut.ring_div.value = 0
