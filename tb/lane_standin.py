"""Behavioural stand-in of the analog lane behind bogrel_rx_ctrl, and the controller around it.

The model of the lane takes Lane's place behind the same methods.
"""

import math
import random
from bisect import bisect_right
from dataclasses import dataclass, field

import cocotb
from cocotb.triggers import RisingEdge, Timer

from bogrel.stimulus import TOGGLING_PREAMBLE_CYCLES, prbs

UI_PS = 125
STROBE_PS = 2 * UI_PS
CLK_PS = 2000
VDDQ = 0.5
LSB = VDDQ / 256

# pad levels of a terminated read, and the level that inmux's vfix gives
PAD_LOW = 0.070
PAD_HIGH = 0.180
VFIX = VDDQ / 4
EDGE_PS = 50

# the gate opens this long before the first toggling strobe edge, so the logic has seen it
# open on two clk edges before the burst's first ck1 edge
STATIC_PREAMBLE_PS = 3000

# settling of each code at the lane, from the block benches' figures
SETTLE_PS = {"refdac": 4000, "sdl": 16000, "deskew": 2000, "trim": 2000}

# the 16 bits of the known align burst, as the DRAM sends them
ALIGN_BURST = prbs(7, 6, 0x7F, 40)[24:40]


def sdl_delay_ps(code, shortest=200.0, span=196.0):
    """Delay line at `code`: a fixed part plus a starved part that goes as 1/(1 + s*(255 - code))."""
    normalised = 128.0 / (383.0 - code)
    low = 128.0 / 383.0
    return shortest + span * (normalised - low) / (1.0 - low)


@dataclass
class LaneParameters:
    seed: int = 2027
    bits: int = 8
    offset_r_v: list = field(default_factory=lambda: [0.0] * 8)
    offset_f_v: list = field(default_factory=lambda: [0.0] * 8)
    vavg_v: float = VFIX + 0.003
    noise_v: float = 0.003
    jitter_ps: float = 2.0
    trim_trip: float = 37.3
    trim_step_v: float = 0.0023
    trim_noise_v: float = 0.003
    path_ps: float = 130.0
    sdl_shortest_ps: float = 200.0
    sdl_span_ps: float = 196.0
    deskew_ps_per_code: float = 1.3
    dq_skew_ps: list = field(default_factory=lambda: [20.0] * 8)
    ck1_skew_ps: list = field(default_factory=lambda: [0.0] * 8)
    duty_error_ps: float = 0.0
    strobe_present: bool = True
    inverted_clock_pattern: bool = False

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
    """Values of one logic output at each clk edge, read back as they stood some time ago."""

    def __init__(self, value):
        self.times = [-10**9]
        self.values = [value]

    def record(self, time, value):
        if value != self.values[-1]:
            self.times.append(time)
            self.values.append(value)

    def at(self, time):
        return self.values[bisect_right(self.times, time) - 1]


class Lane:
    """Sampler decisions of eight bits for the codes and inputs that the logic sets."""

    def __init__(self, parameters: LaneParameters):
        self.p = parameters
        self.rng = random.Random(parameters.seed)

    def strobe_delay_ps(self, sdl_code, deskew_code):
        p = self.p
        return (p.path_ps + sdl_delay_ps(sdl_code, p.sdl_shortest_ps, p.sdl_span_ps)
                + p.deskew_ps_per_code * deskew_code)

    def pad_level(self, bit_at, index, offset_ps):
        """Pad voltage `offset_ps` into bit `index`, with linear edges of EDGE_PS between bits."""
        def level(k):
            return PAD_HIGH if bit_at(k) else PAD_LOW
        here = level(index)
        if offset_ps < EDGE_PS / 2:
            before = level(index - 1)
            return before + (here - before) * (0.5 + offset_ps / EDGE_PS)
        if offset_ps > UI_PS - EDGE_PS / 2:
            after = level(index + 1)
            return here + (after - here) * (offset_ps - (UI_PS - EDGE_PS / 2)) / EDGE_PS
        return here

    def decide(self, level, reference_code, offset):
        noise = self.rng.gauss(0.0, self.p.noise_v)
        return int(level - reference_code * LSB - offset + noise > 0)

    def sample(self, bit, edge, edge_time_ps, source, codes):
        """One sample of slice R (even edge) or F (odd edge) of `bit` at strobe edge `edge`.

        `source` is ("level", volts) or ("data", bit_at, first_bit_ps), where bit_at(k) gives
        data bit k, which starts at the pad at first_bit_ps plus the bit's own skew.
        """
        p = self.p
        rising = edge % 2 == 0
        reference = codes["code_r"][bit] if rising else codes["code_f"][bit]
        offset = p.offset_r_v[bit] if rising else p.offset_f_v[bit]
        if source[0] == "level":
            return self.decide(source[1], reference, offset)
        _, bit_at, first_bit_ps = source
        instant = (edge_time_ps + self.strobe_delay_ps(codes["sdl"], codes["deskew"][bit])
                   + (0.0 if rising else p.duty_error_ps) + self.rng.gauss(0.0, p.jitter_ps))
        since = instant - first_bit_ps - p.dq_skew_ps[bit]
        index = math.floor(since / UI_PS)
        return self.decide(self.pad_level(bit_at, index, since - index * UI_PS), reference, offset)

    def sampling_phase_ps(self, bit, sdl_code, deskew_code):
        """Where slice R of `bit` samples inside a data bit, 0 at the bit's start edge."""
        since = self.strobe_delay_ps(sdl_code, deskew_code) - self.p.dq_skew_ps[bit]
        return since % UI_PS

    def monitor(self, trim_code):
        """dqs_rx's output with both inputs on vfix: its offset against the trim."""
        p = self.p
        value = (trim_code - p.trim_trip) * p.trim_step_v + self.rng.gauss(0.0, p.trim_noise_v)
        return int(value > 0)


def as_list(value, count, width):
    number = int(value)
    return [(number >> (width * i)) & ((1 << width) - 1) for i in range(count)]


def pack_words(words, width):
    return sum(word << (width * i) for i, word in enumerate(words))


@dataclass
class Burst:
    data: list
    lead: int | None = None
    filler_seed: int = 0


class LaneDriver:
    """Runs a Lane against bogrel_rx_ctrl: strobe, ck1 and words, monitor, gate and reads.

    While the logic holds the gate open and dqs_rx is off vfix, the DRAM sends the clock
    pattern and every bit gets a word a nanosecond. Otherwise the controller runs the read
    bursts in its queue (the logic's training reads add the known align burst), each with
    the gate opened a static preamble ahead of the strobe.
    """

    def __init__(self, dut, lane: Lane):
        self.dut = dut
        self.lane = lane
        self.bits = lane.p.bits
        self.gate = 0
        self.gate_seen = 0
        self.in_burst = False
        self.cycle = 0
        self.queue = []
        self.burst_cycles = []
        self.received = []
        self.ck1_edges = 0
        self.stale = [[0] * 4 for _ in range(self.bits)]
        self.history = {}

    def now(self):
        return cocotb.utils.get_sim_time("ps")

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
        dut.gate.value = 0
        self.history = {
            "code_r": History([0] * self.bits),
            "code_f": History([0] * self.bits),
            "deskew": History([0] * self.bits),
            "sdl": History(0),
            "trim": History(0),
            "cal": History(0),
            "sel": History("dq"),
            "hold": History(0),
        }
        cocotb.start_soon(self.watch())
        cocotb.start_soon(self.monitor())
        cocotb.start_soon(self.strobe())

    def read(self, burst: Burst):
        self.queue.append(burst)

    async def watch(self):
        """Records the logic's outputs at each clk edge, its read words, and drives the gate."""
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            self.cycle += 1
            t = self.now()
            h = self.history
            try:
                h["code_r"].record(t, as_list(dut.code_r.value, self.bits, 8))
                h["code_f"].record(t, as_list(dut.code_f.value, self.bits, 8))
                h["deskew"].record(t, as_list(dut.deskew.value, self.bits, 6))
                h["sdl"].record(t, int(dut.sdl_code.value))
                h["trim"].record(t, int(dut.dqs_trim.value))
                h["cal"].record(t, int(dut.dqs_cal.value))
                sel = "fix" if int(dut.sel_fix.value) else "avg" if int(dut.sel_avg.value) else "dq"
                h["sel"].record(t, sel)
                hold = int(dut.gate_hold.value)
                h["hold"].record(t, hold)
                gate_open = int(dut.gate_open.value)
                read = int(dut.train_read.value)
                valid = int(dut.rd_valid.value)
            except ValueError:
                continue
            if valid:
                self.received.append((self.cycle, as_list(dut.rd_data.value, self.bits, 16)))
            if self.gate and not self.gate_seen:
                self.burst_cycles.append(self.cycle)
            self.gate_seen = self.gate
            if read:
                self.queue.append(Burst(ALIGN_BURST))
            if hold:
                self.set_gate(gate_open)
            elif not self.in_burst:
                self.set_gate(0)

    def set_gate(self, value):
        if value != self.gate:
            self.gate = value
            self.dut.gate.value = value

    async def monitor(self):
        """dqs_rx's monitor output: the trim comparison while on vfix, a toggling strobe otherwise."""
        dut = self.dut
        toggle = 0
        while True:
            await Timer(1000, unit="ps")
            t = self.now()
            if self.history["cal"].at(t):
                dut.rx_mon.value = self.lane.monitor(self.history["trim"].at(t - SETTLE_PS["trim"]))
            else:
                toggle ^= 1
                dut.rx_mon.value = toggle

    def strobe_runs(self, t):
        h = self.history
        return bool(h["hold"].at(t) and self.gate and not h["cal"].at(t) and self.lane.p.strobe_present)

    async def strobe(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            t = self.now()
            if self.strobe_runs(t):
                await self.continuous()
            elif not self.history["hold"].at(t) and self.queue:
                await self.burst(self.queue.pop(0))

    def clock_source(self, sel, start):
        if sel == "fix":
            return ("level", VFIX)
        if sel == "avg":
            return ("level", self.lane.p.vavg_v)
        invert = 1 if self.lane.p.inverted_clock_pattern else 0
        return ("data", lambda k: (k + invert) % 2, start)

    async def continuous(self):
        """The clock pattern, edge-aligned with the strobe, a word a nanosecond on every bit."""
        start = self.now() + STATIC_PREAMBLE_PS
        word = 0
        while True:
            # ck1 rises two strobe edges after the last sample of its word, as div4 makes it
            codes = self.codes(self.now())
            rise = start + (8 * word + 5) * UI_PS + self.lane.strobe_delay_ps(codes["sdl"], 32)
            await Timer(max(1, int(rise - self.now())), unit="ps")
            t = self.now()
            if not self.strobe_runs(t):
                return
            codes = self.codes(t)
            sel = self.history["sel"].at(t)
            source = self.clock_source(sel, start)
            words = []
            for bit in range(self.bits):
                samples = [self.lane.sample(bit, edge, start + edge * UI_PS, source, codes)
                           for edge in range(8 * word - 4, 8 * word + 4)]
                words.append(sum(b << k for k, b in enumerate(samples)))
            await self.clock_words(words)
            word += 1

    async def clock_words(self, words):
        """Each bit's word, then its ck1 rise at its own skew, then ck1 low half a period later."""
        dut = self.dut
        dut.dq_word.value = pack_words(words, 8)
        order = sorted(range(self.bits), key=lambda b: self.lane.p.ck1_skew_ps[b])
        elapsed, ck1 = 0, 0
        for bit in order:
            skew = 100 + int(round(self.lane.p.ck1_skew_ps[bit]))
            if skew > elapsed:
                await Timer(skew - elapsed, unit="ps")
                elapsed = skew
            ck1 |= 1 << bit
            dut.ck1.value = ck1
        self.ck1_edges += 1
        await Timer(500, unit="ps")
        dut.ck1.value = 0

    def burst_stream(self, bit, burst: Burst, start, codes):
        """A bit's samples of one burst, as demux4 and div4 hand them over, and its word count.

        With no lead given, the samples come from the strobe edges of the burst's 4k - 1 cycles
        (the toggling preamble, the data and the postamble) after the previous burst's last
        four. A given lead stands for another divider start state: that many samples come
        before the first data bit, and the words run on until the data has left.
        """
        length = len(burst.data)
        if burst.lead is None:
            cycles = TOGGLING_PREAMBLE_CYCLES + length // 2 + 1
            words = (cycles + 1) // 4
            first_bit = start + 2 * TOGGLING_PREAMBLE_CYCLES * UI_PS
            source = ("data", lambda k: burst.data[k] if 0 <= k < length else 0, first_bit)
            samples = [self.lane.sample(bit, edge, start + edge * UI_PS, source, codes)
                       for edge in range(8 * words - 2)]
            stream = self.stale[bit] + samples
            self.stale[bit] = samples[-4:]
            return stream, words
        filler = random.Random(burst.filler_seed * 16 + bit)
        words = -(-(burst.lead + length) // 8)
        stream = ([filler.randint(0, 1) for _ in range(burst.lead)] + list(burst.data)
                  + [filler.randint(0, 1) for _ in range(8 * words - burst.lead - length)])
        return stream, words

    async def burst(self, burst: Burst):
        """One read at the controller's timing: gate open, static preamble, words, gate shut."""
        dut = self.dut
        self.in_burst = True
        await Timer(100, unit="ps")
        self.set_gate(1)
        start = self.now() + STATIC_PREAMBLE_PS
        codes = self.codes(start)
        streams = [self.burst_stream(bit, burst, start, codes) for bit in range(self.bits)]
        words = streams[0][1]
        delay = self.lane.strobe_delay_ps(codes["sdl"], 32)
        for j in range(words):
            rise = start + (8 * j + 5) * UI_PS + delay
            await Timer(max(1, int(rise - self.now())), unit="ps")
            await self.clock_words([sum(b << k for k, b in enumerate(stream[8 * j:8 * j + 8]))
                                    for stream, _ in streams])
        end = start + (8 * words - 2) * UI_PS + delay
        await Timer(max(1, int(end - self.now())), unit="ps")
        await RisingEdge(dut.clk)
        await Timer(100, unit="ps")
        self.set_gate(0)
        self.in_burst = False
