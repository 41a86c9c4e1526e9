import math
import random
import sys
from collections import namedtuple
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer
from cocotb.utils import get_sim_time

BITS = 8
DEPTH = 16
LATENCY = 12

# the FIFO drops every read burst's first entry, so a slip of s takes the data s + 8 samples
# in. a held-open stream keeps it
DROPPED_SAMPLES = 8

# times in ps
PERIOD = 2000
WORD_PERIOD = 1000

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["sync_2ff.sv", "reset_sync.sv", "rx_fifo_wr.sv", "rx_fifo.sv"]

Sample = namedtuple("Sample", "valid data late overflow written")


def pack(samples):
    return sum(bit << place for place, bit in enumerate(samples))


def prbs15(seed, length):
    state = seed
    out = []
    for _ in range(length):
        bit = ((state >> 14) ^ (state >> 13)) & 1
        state = ((state << 1) | bit) & 0x7FFF
        out.append(bit)
    return out


class Burst:
    def __init__(self, gate_edge, words, data, last_rise, next_gate):
        self.opening = gate_edge + 1
        self.words = words
        self.data = data
        self.last_rise = last_rise
        self.next_gate = next_gate

    def expected(self, index):
        return sum(pack(self.data[bit][16 * index:16 * index + 16]) << (16 * bit)
                   for bit in range(BITS))


class Bench:
    def __init__(self, dut, seed):
        self.dut = dut
        self.rng = random.Random(seed)
        self.skew = [self.rng.uniform(0.0, 40.0) for _ in range(BITS)]
        self.tail = [[0] * 4 for _ in range(BITS)]
        self.events = []
        self.ck1 = 0
        self.word = 0
        self.seen = []
        self.stopped = set()

    def jitter(self):
        return max(-10.0, min(10.0, self.rng.gauss(0.0, 3.0)))

    def at(self, time, action, *args):
        self.events.append((round(time), len(self.events), action, args))

    def edge_time(self, edge):
        return self.start + edge * PERIOD

    def edge_after(self, time):
        return math.ceil((time - self.start) / PERIOD)

    def drive(self, edge, name, value):
        self.at(self.edge_time(edge) + 100, "signal", name, value)

    async def begin(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.rst_pin_n.value = 0
        dut.gate.value = 0
        dut.ck1.value = 0
        dut.word.value = 0
        dut.continuous.value = 0
        dut.bl32.value = 0
        dut.read_latency.value = LATENCY
        dut.slip.value = 0

        now = get_sim_time("ps")
        self.start = (now // PERIOD + 1) * PERIOD
        await Timer(self.start - now, "ps")
        Clock(dut.clk, 2, unit="ns").start()
        cocotb.start_soon(self.monitor())

        self.drive(2, "rst_pin_n", 1)
        self.drive(3, "rst_n", 1)

    async def monitor(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk)
            valid = int(dut.valid.value)
            data = int(dut.data.value) if valid else None
            self.seen.append(Sample(valid, data, int(dut.late.value), int(dut.overflow.value),
                                    int(dut.written.value)))

    async def play(self, last_edge):
        dut = self.dut
        self.events.sort()
        now = get_sim_time("ps")
        for number, (time, _, action, args) in enumerate(self.events):
            if time > now:
                await Timer(time - now, "ps")
                now = time
            if action == "ck1":
                bit, level = args
                self.ck1 = (self.ck1 | (1 << bit)) if level else (self.ck1 & ~(1 << bit))
            elif action == "word":
                bit, value = args
                self.word = (self.word & ~(0xFF << (8 * bit))) | (value << (8 * bit))
            else:
                getattr(dut, args[0]).value = args[1]
            later = self.events[number + 1][0] if number + 1 < len(self.events) else None
            if later != time:
                dut.ck1.value = self.ck1
                dut.word.value = self.word
        self.events = []
        end = self.edge_time(last_edge) + PERIOD // 2 + 100
        if end > now:
            await Timer(end - now, "ps")

    def send(self, bit, stream, first_rise):
        if bit in self.stopped:
            return []
        rises = []
        fall = first_rise - WORD_PERIOD / 2
        for index in range(len(stream) // 8):
            rise = first_rise + index * WORD_PERIOD + self.skew[bit] + self.jitter()
            self.at(fall, "word", bit, pack(stream[8 * index:8 * index + 8]))
            self.at(rise, "ck1", bit, 1)
            fall = rise + WORD_PERIOD / 2 + self.jitter()
            self.at(fall, "ck1", bit, 0)
            rises.append(rise)
        return rises

    def lead_in(self, bit, lead):
        preamble = [self.rng.getrandbits(1) for _ in range(max(0, lead - 4))]
        return (self.tail[bit] + preamble)[:lead]

    def first_rise(self, gate_edge):
        # the strobe starts after the edge that toggles the burst tag, at a
        # random phase against clk, and ck1 rises on its third falling edge
        return self.edge_time(gate_edge + 1) + 625 + self.rng.uniform(0.0, PERIOD)

    def close_gate(self, last_rise):
        # shut after the postamble, open again 4 ns after it at the earliest
        self.drive(self.edge_after(last_rise + 150), "gate", 0)
        return self.edge_after(last_rise + 3900)

    def burst(self, gate_edge, slips, words):
        # the strobe brings 2 * words + 2 words, more if the lead needs them
        leads = [slip + DROPPED_SAMPLES for slip in slips]
        count = max(2 * words + 2, -(-(max(leads) + 16 * words) // 8))
        self.drive(gate_edge, "gate", 1)
        self.drive(gate_edge, "bl32", int(words == 2))
        first_rise = self.first_rise(gate_edge)
        data = []
        last_rise = first_rise
        for bit in range(BITS):
            payload = [self.rng.getrandbits(1) for _ in range(16 * words)]
            stream = self.lead_in(bit, leads[bit]) + payload
            stream += [self.rng.getrandbits(1) for _ in range(8 * count - len(stream))]
            self.tail[bit] = stream[-4:]
            data.append(payload)
            last_rise = max([last_rise] + self.send(bit, stream, first_rise))
        return Burst(gate_edge, words, data, last_rise, self.close_gate(last_rise))

    def stream(self, gate_edge, lead, sequences, words):
        self.drive(gate_edge, "gate", 1)
        first_rise = self.first_rise(gate_edge)
        rises = []
        for bit in range(BITS):
            samples = self.lead_in(bit, lead) + sequences[bit][:8 * words - lead]
            self.tail[bit] = samples[-4:]
            rises.append(self.send(bit, samples, first_rise))
        last_rise = max(max(r) for r in rises if r)
        return rises, self.close_gate(last_rise)

    def train(self, gate_edge, slips, lengths):
        bursts = []
        for words in lengths:
            bursts.append(self.burst(gate_edge, slips, words))
            gate_edge = bursts[-1].next_gate
        return bursts, gate_edge

    def warm_up(self):
        # the write sides leave reset on their second ck1 edge, so the first
        # burst after reset is incomplete and its word is late
        self.drive(4, "slip", slip_word([4] * BITS))
        return self.burst(6, [4] * BITS, 1).opening + LATENCY

    def check_window(self, first_edge, last_edge, expected, late_edges=()):
        errors = []
        for edge in range(first_edge, last_edge + 1):
            valid, data, late, overflow, _ = self.seen[edge]
            want = expected.get(edge)
            if want is None and valid:
                errors.append(f"edge {edge}: expected no word, saw valid with data {data:#034x}")
            elif want is not None and (not valid or data != want):
                shown = f"{data:#034x}" if valid else "no valid"
                errors.append(f"edge {edge}: expected data {want:#034x}, saw {shown}")
            if late != (edge in late_edges):
                errors.append(f"edge {edge}: expected late {int(edge in late_edges)}, saw {late}")
            if overflow:
                errors.append(f"edge {edge}: expected no overflow, saw it")
        return errors


def due_words(bursts, latency):
    expected = {}
    for burst in bursts:
        for index in range(burst.words):
            expected[burst.opening + latency + index] = burst.expected(index)
    return expected


def slip_word(slips):
    return sum(slip << (4 * bit) for bit, slip in enumerate(slips))


def report(errors):
    assert not errors, f"{len(errors)} mismatches, first: " + "; ".join(errors[:4])


@cocotb.test()
async def continuous_stream_keeps_every_bit_in_step(dut):
    bench = Bench(dut, 11)
    await bench.begin()
    warm_due = bench.warm_up()
    gate_edge = warm_due + 4
    seeds = [bench.rng.randrange(1, 1 << 15) for _ in range(BITS)]
    sequences = [prbs15(seed, 8 * 160) for seed in seeds]
    segments = []
    for slip in (0, 5, 11, 15, 8):
        bench.drive(gate_edge - 2, "continuous", 1)
        bench.drive(gate_edge - 2, "slip", slip_word([slip] * BITS))
        # a slip written mid-stream must wait for the next restart
        bench.drive(gate_edge + 30, "slip", slip_word([(slip + 7) % 16] * BITS))
        rises, next_gate = bench.stream(gate_edge, slip, sequences, 160)
        segments.append((slip, gate_edge, rises, next_gate + 6))
        gate_edge = next_gate + 6
    await bench.play(gate_edge + 8)

    errors = bench.check_window(0, warm_due, {}, {warm_due})
    checked = 0
    for slip, opening, rises, end in segments:
        released = [(edge, bench.seen[edge].data) for edge in range(opening, end)
                    if bench.seen[edge].valid]
        count = (8 * 160 - slip) // 16
        if len(released) != count:
            errors.append(f"slip {slip}: expected {count} words, saw {len(released)}")
        for index, (edge, data) in enumerate(released[:count]):
            for bit in range(BITS):
                want = pack(sequences[bit][16 * index:16 * index + 16])
                got = (data >> (16 * bit)) & 0xFFFF
                if got != want:
                    errors.append(f"slip {slip} word {index} bit {bit} at edge {edge}: "
                                  f"expected {want:#06x}, saw {got:#06x}")
        for edge in range(opening, end):
            if bench.seen[edge].late or bench.seen[edge].overflow:
                errors.append(f"slip {slip}: expected no late or overflow, saw one at edge {edge}")
        busy_from = bench.edge_after(max(r[0] for r in rises)) + 3
        busy_to = bench.edge_after(min(r[-1] for r in rises))
        quiet_from = bench.edge_after(max(r[-1] for r in rises)) + 4
        idle = [edge for edge in range(busy_from, busy_to) if not bench.seen[edge].written]
        noisy = [edge for edge in range(quiet_from, end) if bench.seen[edge].written]
        if idle or noisy:
            errors.append(f"slip {slip}: expected written in every cycle of the stream and none "
                          f"after it, saw it missing at {idle[:3]} and present at {noisy[:3]}")
        checked += 1
    dut._log.info(f"{checked} continuous bursts of 160 words a bit checked, "
                  f"{sum(sample.valid for sample in bench.seen)} words released")
    report(errors)


@cocotb.test()
async def lone_bl16_burst_at_every_lead(dut):
    bench = Bench(dut, 12)
    await bench.begin()
    warm_due = bench.warm_up()
    gate_edge = warm_due + 4
    bursts = []
    for slip in list(range(16)) * 3:
        bench.drive(gate_edge - 2, "slip", slip_word([slip] * BITS))
        burst = bench.burst(gate_edge, [slip] * BITS, 1)
        bursts.append(burst)
        gate_edge = burst.opening + LATENCY + 4
    await bench.play(gate_edge)

    errors = bench.check_window(0, gate_edge, due_words(bursts, LATENCY), {warm_due})
    dut._log.info(f"{len(bursts)} lone BL16 bursts checked, leads 8 to 23 three times")
    report(errors)


@cocotb.test()
async def back_to_back_bursts_at_every_lead(dut):
    bench = Bench(dut, 13)
    await bench.begin()
    warm_due = bench.warm_up()
    gate_edge = warm_due + 4
    bursts = []
    for slip in list(range(16)) * 2:
        bench.drive(gate_edge - 2, "slip", slip_word([slip] * BITS))
        train, _ = bench.train(gate_edge, [slip] * BITS, [1, 1, 2, 2, 1, 2])
        bursts += train
        gate_edge = train[-1].opening + LATENCY + 6
    await bench.play(gate_edge)

    errors = bench.check_window(0, gate_edge, due_words(bursts, LATENCY), {warm_due})
    closest = min((b.opening - 1) * PERIOD + 100 - (a.last_rise - bench.start)
                  for a, b in zip(bursts, bursts[1:]) if b.opening < a.opening + 16)
    dut._log.info(f"{len(bursts)} back-to-back bursts checked (BL16 and BL32 mixed, "
                  f"leads 8 to 23), closest gate opening {closest / 1000:.2f} ns after a burst")
    report(errors)


@cocotb.test()
async def back_to_back_bursts_at_longest_read_latency(dut):
    bench = Bench(dut, 18)
    await bench.begin()
    warm_due = bench.warm_up()
    gate_edge = warm_due + 4
    bench.drive(gate_edge - 2, "read_latency", 31)
    bursts = []
    trains = ((4, [1] * 10), (8, [2] * 8), (15, [2, 1] * 4), (0, [1, 2] * 4))
    for slip, lengths in trains:
        bench.drive(gate_edge - 2, "slip", slip_word([slip] * BITS))
        train, _ = bench.train(gate_edge, [slip] * BITS, lengths)
        bursts += train
        gate_edge = train[-1].opening + 31 + 6
    await bench.play(gate_edge)

    errors = bench.check_window(warm_due + 1, gate_edge, due_words(bursts, 31))
    dut._log.info(f"{len(bursts)} back-to-back bursts checked at read latency 31")
    report(errors)


@cocotb.test()
async def short_read_latency_pulses_late(dut):
    bench = Bench(dut, 14)
    await bench.begin()
    warm_due = bench.warm_up()
    gate_edge = warm_due + 4
    bench.drive(gate_edge - 2, "slip", slip_word([6] * BITS))
    phases = []
    for latency, lengths in ((4, [1, 1, 1]), (5, [2, 2, 2]), (LATENCY, [1, 2, 1, 2])):
        bench.drive(gate_edge - 2, "read_latency", latency)
        train, _ = bench.train(gate_edge, [6] * BITS, lengths)
        phases.append((latency, train))
        gate_edge = train[-1].opening + LATENCY + 6
    await bench.play(gate_edge)

    expected = {}
    late_edges = {warm_due}
    for latency, train in phases:
        words = due_words(train, latency)
        if latency < LATENCY:
            late_edges |= set(words)
        else:
            expected |= words
    errors = bench.check_window(0, gate_edge, expected, late_edges)
    dut._log.info(f"{sum(len(t) for _, t in phases)} bursts checked, "
                  f"{len(late_edges) - 1} late words expected and the bursts after them on time")
    report(errors)


@cocotb.test()
async def missing_ck1_on_one_bit_pulses_overflow(dut):
    bench = Bench(dut, 15)
    await bench.begin()
    warm_due = bench.warm_up()
    gate_edge = warm_due + 4
    bench.drive(gate_edge - 2, "continuous", 1)
    bench.drive(gate_edge - 2, "slip", 0)
    sequences = [[bench.rng.getrandbits(1) for _ in range(8 * DEPTH)] for _ in range(BITS)]
    bench.stopped = {5}
    # the seven running bits fill their FIFOs exactly, then overrun them by one word
    _, pause = bench.stream(gate_edge, 0, sequences, DEPTH)
    over, end = bench.stream(pause + 10, 0, sequences, 4)
    await bench.play(end + 6)

    errors = bench.check_window(0, warm_due, {}, {warm_due})
    early = [edge for edge in range(gate_edge, pause + 10) if bench.seen[edge].overflow]
    alarms = [edge for edge in range(pause + 10, end + 6) if bench.seen[edge].overflow]
    released = [edge for edge in range(gate_edge, end + 6) if bench.seen[edge].valid]
    writes = [edge for edge in range(gate_edge, end + 6) if bench.seen[edge].written]
    earliest = min(bench.edge_after(rises[0]) for rises in over if rises) + 2
    latest = min(bench.edge_after(rises[0] + 20) for rises in over if rises) + 2
    if early:
        errors.append(f"expected no overflow with {DEPTH} words held, saw it at edges {early[:3]}")
    if not alarms:
        errors.append(f"expected overflow with {DEPTH + 1} words held, saw none")
    elif not earliest <= alarms[0] <= latest:
        errors.append(f"expected the first overflow at edge {earliest}, saw it at edge {alarms[0]}")
    if released:
        errors.append(f"expected no word without bit 5, saw valid at edges {released[:3]}")
    if not writes:
        errors.append("expected written from the seven running bits, saw none")
    dut._log.info(f"2 bursts checked: no overflow at {DEPTH} words, overflow from edge "
                  f"{alarms[0] if alarms else None} at {DEPTH + 1} (expected {earliest}), "
                  f"{len(alarms)} cycles flagged")
    report(errors)


@cocotb.test()
async def different_slips_leave_in_one_word(dut):
    bench = Bench(dut, 16)
    await bench.begin()
    warm_due = bench.warm_up()
    gate_edge = warm_due + 4
    bursts = []
    for slips in ([4, 5, 6, 7, 8, 6, 5, 8], [0, 15, 3, 12, 7, 9, 1, 14], [8, 4, 8, 4, 8, 4, 8, 4]):
        bench.drive(gate_edge - 2, "slip", slip_word(slips))
        train, _ = bench.train(gate_edge, slips, [1, 2, 1, 1, 2, 2])
        bursts += train
        gate_edge = train[-1].opening + LATENCY + 6
    await bench.play(gate_edge)

    errors = bench.check_window(0, gate_edge, due_words(bursts, LATENCY), {warm_due})
    dut._log.info(f"{len(bursts)} bursts checked with a different slip on every bit")
    report(errors)


@cocotb.test()
async def first_two_words_after_reset_are_not_stored(dut):
    bench = Bench(dut, 17)
    await bench.begin()
    bench.drive(4, "continuous", 1)
    bench.drive(4, "slip", slip_word([3] * BITS))
    sequences = [[bench.rng.getrandbits(1) for _ in range(8 * 12)] for _ in range(BITS)]
    _, next_gate = bench.stream(6, 0, sequences, 12)
    await bench.play(next_gate + 6)

    released = [bench.seen[edge].data for edge in range(next_gate + 6) if bench.seen[edge].valid]
    expected = [sum(pack(sequences[bit][16 + 3 + 16 * index:16 + 3 + 16 * index + 16]) << (16 * bit)
                    for bit in range(BITS)) for index in range((8 * 10 - 3) // 16)]
    errors = []
    if released != expected:
        errors.append(f"expected {len(expected)} words starting at sample 19 of the stream, "
                      f"saw {len(released)} words, first {released[:1]}")
    dut._log.info(f"1 burst checked: {len(released)} words released after reset")
    report(errors)


def run(build_dir):
    from cocotb_tools.runner import get_runner

    build_dir = Path(build_dir)
    runner = get_runner("icarus")
    runner.build(
        sources=[ROOT / "rtl" / name for name in SOURCES],
        hdl_toplevel="rx_fifo",
        parameters={"BITS": BITS, "DEPTH": DEPTH},
        build_args=["-g2012"],
        build_dir=build_dir,
        timescale=("1ps", "1ps"),
        always=True,
    )
    return runner.test(
        hdl_toplevel="rx_fifo",
        test_module="test_rx_fifo",
        test_dir=Path(__file__).resolve().parent,
        build_dir=build_dir,
        results_xml=str(build_dir / "results.xml"),
        timescale=("1ps", "1ps"),
    )


if __name__ == "__main__":
    from cocotb_tools.runner import get_results

    results = run(ROOT / "build" / "logic" / "rx_fifo")
    total, failed = get_results(Path(results))
    print(f"rx_fifo: {total - failed} passed, {failed} failed of {total}")
    sys.exit(1 if failed else 0)
