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
DEPTH = 8
LATENCY = 7

# every opening's first 8 samples are dropped, so a slip of s takes the data s + 8 samples in
DROPPED_SAMPLES = 8

# times in ps
PERIOD = 2000
WORD_PERIOD = 1000

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["sync_2ff.sv", "rx_fifo_wr.sv", "rx_fifo.sv"]

Sample = namedtuple("Sample", "valid data late overflow moved gate")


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


def slip_word(slips):
    return sum(slip << (4 * bit) for bit, slip in enumerate(slips))


class Opening:
    """One gate opening of timed reads: its opening edge, words and each bit's data."""

    def __init__(self, opening, words, data, last_rise, next_request):
        self.opening = opening
        self.words = words
        self.data = data
        self.last_rise = last_rise
        self.next_request = next_request

    def expected(self, index):
        return sum(pack(self.data[bit][16 * index:16 * index + 16]) << (16 * bit)
                   for bit in range(BITS))


class Bench:
    """Drives the controller's gate request and each bit's ck1 and words, and samples the outputs
    after every clk edge: seen[n] holds what edge n left."""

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
        dut.rebase.value = 0
        dut.gate_request.value = 0
        dut.ck1.value = 0
        dut.word.value = 0
        dut.continuous.value = 0
        dut.words.value = 1
        dut.read_latency.value = LATENCY
        dut.slip.value = 0

        now = get_sim_time("ps")
        self.start = (now // PERIOD + 1) * PERIOD
        await Timer(self.start - now, "ps")
        Clock(dut.clk, 2, unit="ns").start()
        cocotb.start_soon(self.monitor())
        self.drive(2, "rst_n", 1)

    async def monitor(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk)
            valid = int(dut.valid.value)
            data = int(dut.data.value) if valid else None
            self.seen.append(Sample(valid, data, int(dut.late.value), int(dut.overflow.value),
                                    int(dut.moved.value), int(dut.gate.value)))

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

    def first_rise(self, opening):
        # the gate rises on the opening edge, and the first ck1 edge follows it by 0.9 ns
        # (a gate opened 0.1 ns before the first toggling strobe edge) to 2.4 ns
        return self.edge_time(opening) + self.rng.uniform(900.0, 2400.0)

    def close(self, last_rise):
        # the request falls after the postamble, and rises again 4 ns after it at the earliest
        self.drive(self.edge_after(last_rise + 150), "gate_request", 0)
        return self.edge_after(last_rise + 3900)

    def read(self, request_edge, slips, words, bl32=False, strobe=True):
        """One timed opening of `words` 16-bit words, as seamless bursts: the stream has an even
        number of entries, 2 * words + 2 or more where the lead needs them."""
        leads = [slip + DROPPED_SAMPLES for slip in slips]
        count = max(2 * words + 2, -(-(max(leads) + 16 * words) // 8))
        count += count % 2
        self.drive(request_edge, "gate_request", 1)
        self.drive(request_edge, "words", words)
        opening = request_edge + 1
        first_rise = self.first_rise(opening)
        data = []
        last_rise = first_rise
        for bit in range(BITS):
            payload = [self.rng.getrandbits(1) for _ in range(16 * words)]
            stream = self.lead_in(bit, leads[bit]) + payload
            stream += [self.rng.getrandbits(1) for _ in range(8 * count - len(stream))]
            data.append(payload)
            if strobe:
                self.tail[bit] = stream[-4:]
                last_rise = max([last_rise] + self.send(bit, stream, first_rise))
        return Opening(opening, words, data, last_rise, self.close(last_rise))

    def reads(self, request_edge, slips, lengths):
        openings = []
        for words in lengths:
            openings.append(self.read(request_edge, slips, words))
            request_edge = openings[-1].next_request
        return openings, request_edge

    def stream(self, request_edge, lead, sequences, entries):
        """A held-open opening: `entries` words of each bit's sequence after `lead` samples."""
        self.drive(request_edge - 1, "continuous", 1)
        self.drive(request_edge, "gate_request", 1)
        first_rise = self.first_rise(request_edge + 1)
        rises = []
        for bit in range(BITS):
            samples = self.lead_in(bit, lead) + sequences[bit][:8 * entries - lead]
            self.tail[bit] = samples[-4:]
            rises.append(self.send(bit, samples, first_rise))
        last_rise = max(max(r) for r in rises if r)
        next_request = self.close(last_rise)
        self.drive(next_request - 1, "continuous", 0)
        return rises, next_request

    def check_window(self, first_edge, last_edge, expected, late_edges=()):
        errors = []
        for edge in range(first_edge, last_edge + 1):
            valid, data, late, overflow, _, _ = self.seen[edge]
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


def due_words(openings, latency):
    expected = {}
    for opening in openings:
        for index in range(opening.words):
            expected[opening.opening + latency + index] = opening.expected(index)
    return expected


def report(errors):
    assert not errors, f"{len(errors)} mismatches, first: " + "; ".join(errors[:4])


@cocotb.test()
async def held_open_stream_keeps_every_bit_in_step(dut):
    bench = Bench(dut, 11)
    await bench.begin()
    request = 6
    seeds = [bench.rng.randrange(1, 1 << 15) for _ in range(BITS)]
    sequences = [prbs15(seed, 8 * 160) for seed in seeds]
    segments = []
    for slip in (0, 5, 11, 15, 8):
        bench.drive(request - 2, "slip", slip_word([slip] * BITS))
        # a slip written mid-stream must wait for the next opening
        bench.drive(request + 30, "slip", slip_word([(slip + 7) % 16] * BITS))
        rises, next_request = bench.stream(request, slip + DROPPED_SAMPLES, sequences, 160)
        segments.append((slip, request + 1, rises, next_request + 6))
        request = next_request + 6
    await bench.play(request + 8)

    errors = []
    for slip, opening, rises, end in segments:
        released = [(edge, bench.seen[edge].data) for edge in range(opening, end) if bench.seen[edge].valid]
        count = (8 * 160 - slip - DROPPED_SAMPLES) // 16
        # the words still crossing when the gate shuts are dropped with the stream
        if not count - 3 <= len(released) <= count:
            errors.append(f"slip {slip}: expected {count - 3} to {count} words, saw {len(released)}")
        for index, (edge, data) in enumerate(released):
            for bit in range(BITS):
                want = pack(sequences[bit][16 * index:16 * index + 16])
                got = (data >> (16 * bit)) & 0xFFFF
                if got != want:
                    errors.append(f"slip {slip} word {index} bit {bit} at edge {edge}: "
                                  f"expected {want:#06x}, saw {got:#06x}")
        for edge in range(opening, end):
            if bench.seen[edge].late or bench.seen[edge].overflow:
                errors.append(f"slip {slip}: expected no late or overflow, saw one at edge {edge}")
    dut._log.info(f"{len(segments)} held-open streams of 160 words a bit checked, "
                  f"{sum(sample.valid for sample in bench.seen)} words released")
    report(errors)


@cocotb.test()
async def first_read_after_reset_arrives_whole(dut):
    bench = Bench(dut, 19)
    await bench.begin()
    bench.drive(3, "slip", slip_word([5] * BITS))
    openings, request = bench.reads(4, [5] * BITS, [1, 2])
    await bench.play(request + LATENCY + 4)

    errors = bench.check_window(0, request + LATENCY + 4, due_words(openings, LATENCY))
    dut._log.info(f"{len(openings)} openings checked from the first after reset")
    report(errors)


@cocotb.test()
async def lone_bl16_read_at_every_lead(dut):
    bench = Bench(dut, 12)
    await bench.begin()
    request = 4
    openings = []
    for slip in list(range(16)) * 3:
        bench.drive(request - 2, "slip", slip_word([slip] * BITS))
        opening = bench.read(request, [slip] * BITS, 1)
        openings.append(opening)
        request = opening.opening + LATENCY + 4
    await bench.play(request)

    errors = bench.check_window(0, request, due_words(openings, LATENCY))
    dut._log.info(f"{len(openings)} lone BL16 reads checked, leads 8 to 23 three times")
    report(errors)


@cocotb.test()
async def seamless_reads_leave_at_a_fixed_latency(dut):
    bench = Bench(dut, 13)
    await bench.begin()
    request = 4
    openings = []
    for slip in list(range(9)) * 2:
        bench.drive(request - 2, "slip", slip_word([slip] * BITS))
        # three seamless BL16 reads, two seamless BL32 reads, then a lone BL16; a slip changes
        # only once the reads before it have left
        train, _ = bench.reads(request, [slip] * BITS, [3, 4, 1])
        openings += train
        request = train[-1].opening + LATENCY + 3
    await bench.play(request + LATENCY + 6)

    errors = bench.check_window(0, request + LATENCY + 6, due_words(openings, LATENCY))
    closest = min((b.opening - 1) * PERIOD + 100 - (a.last_rise - bench.start)
                  for a, b in zip(openings, openings[1:]))
    dut._log.info(f"{len(openings)} openings checked (3 BL16, 2 BL32 and 1 BL16 seamless, leads 8 to 16), "
                  f"closest opening {closest / 1000:.2f} ns after the last ck1 edge")
    report(errors)


@cocotb.test()
async def reads_at_the_longest_latency_that_fits(dut):
    bench = Bench(dut, 18)
    await bench.begin()
    latency = 8
    bench.drive(2, "read_latency", latency)
    request = 4
    openings = []
    for slip, lengths in ((4, [1] * 6), (8, [2] * 4), (0, [3, 1, 4])):
        bench.drive(request - 2, "slip", slip_word([slip] * BITS))
        train, _ = bench.reads(request, [slip] * BITS, lengths)
        openings += train
        request = train[-1].opening + latency + 6
    await bench.play(request + latency + 6)

    errors = bench.check_window(0, request + latency + 6, due_words(openings, latency))
    dut._log.info(f"{len(openings)} openings checked at read latency {latency}")
    report(errors)


@cocotb.test()
async def read_without_strobe_is_dropped_and_flagged(dut):
    bench = Bench(dut, 20)
    await bench.begin()
    request = 4
    bench.drive(request - 2, "slip", slip_word([5] * BITS))
    expected_openings = []
    late_edges = set()
    for round_number in range(3):
        empty = bench.read(request, [5] * BITS, 1, strobe=False)
        late_edges.add(empty.opening + LATENCY)
        # the next read opens 6 ns after the empty one shut
        shut = bench.edge_after(empty.last_rise + 150)
        train, request = bench.reads(shut + 3, [5] * BITS, [1, 2, 1])
        expected_openings += train
    await bench.play(request + LATENCY + 6)

    errors = bench.check_window(0, request + LATENCY + 6, due_words(expected_openings, LATENCY), late_edges)
    dut._log.info(f"3 reads without strobe flagged at their due times, {len(expected_openings)} reads after "
                  "them whole")
    report(errors)


@cocotb.test()
async def short_read_latency_pulses_late(dut):
    bench = Bench(dut, 14)
    await bench.begin()
    request = 4
    bench.drive(request - 2, "slip", slip_word([6] * BITS))
    phases = []
    for latency, lengths in ((4, [1, 1]), (3, [2, 2]), (LATENCY, [1, 2, 3])):
        bench.drive(request - 2, "read_latency", latency)
        train, next_request = bench.reads(request, [6] * BITS, lengths)
        phases.append((latency, train))
        request = next_request + LATENCY
    await bench.play(request)

    expected = {}
    late_edges = set()
    for latency, train in phases:
        if latency < LATENCY:
            late_edges |= {opening.opening + latency for opening in train}
        else:
            expected |= due_words(train, latency)
    errors = bench.check_window(0, request, expected, late_edges)
    dut._log.info(f"{sum(len(t) for _, t in phases)} openings checked, {len(late_edges)} late "
                  "and the openings after them on time")
    report(errors)


@cocotb.test()
async def missing_ck1_on_one_bit_then_restored(dut):
    bench = Bench(dut, 15)
    await bench.begin()
    request = 4
    bench.drive(request - 2, "slip", slip_word([4] * BITS))
    bench.stopped = {5}
    missing, request = bench.reads(request, [4] * BITS, [1, 2, 1])
    await bench.play(request)
    bench.stopped = set()
    restored, request = bench.reads(request, [4] * BITS, [1, 2, 3])
    await bench.play(request + LATENCY + 6)

    late_edges = {opening.opening + LATENCY for opening in missing}
    errors = bench.check_window(0, request + LATENCY + 6, due_words(restored, LATENCY), late_edges)
    unmoved = [edge for edge in range(missing[-1].opening, missing[-1].next_request)
               if bench.seen[edge].moved != 0xFF & ~(1 << 5)]
    if unmoved:
        errors.append(f"expected every bit but 5 moved while bit 5's ck1 was off, saw {bench.seen[unmoved[0]].moved:#04x}")
    if bench.seen[request].moved != 0xFF:
        errors.append(f"expected every bit moved after ck1 returned, saw {bench.seen[request].moved:#04x}")
    dut._log.info(f"{len(missing)} reads without bit 5 flagged late, {len(restored)} reads whole after its ck1 returned")
    report(errors)


@cocotb.test()
async def rebase_clears_a_broken_stream(dut):
    bench = Bench(dut, 21)
    await bench.begin()
    request = 4
    bench.drive(request - 2, "slip", slip_word([3] * BITS))
    # a held-open stream stopped on one bit overruns the others, then a rebase
    sequences = [[bench.rng.getrandbits(1) for _ in range(8 * 40)] for _ in range(BITS)]
    bench.stopped = {2}
    _, request = bench.stream(request, 3 + DROPPED_SAMPLES, sequences, 40)
    await bench.play(request + 2)
    overflowed = any(sample.overflow for sample in bench.seen)
    bench.stopped = set()
    bench.drive(request + 4, "rebase", 1)
    bench.drive(request + 6, "rebase", 0)
    openings, request = bench.reads(request + 8, [3] * BITS, [1, 2])
    await bench.play(request + LATENCY + 6)

    start = openings[0].opening - 2
    errors = bench.check_window(start, request + LATENCY + 6, due_words(openings, LATENCY))
    if not overflowed:
        errors.append("expected overflow from the bits that ran on, saw none")
    if bench.seen[openings[0].opening - 3].moved != 0:
        errors.append(f"expected moved cleared by the rebase, saw {bench.seen[openings[0].opening - 3].moved:#04x}")
    dut._log.info(f"overflow {'seen' if overflowed else 'missing'}, {len(openings)} reads whole after the rebase")
    report(errors)


@cocotb.test()
async def different_slips_leave_in_one_word(dut):
    bench = Bench(dut, 16)
    await bench.begin()
    request = 4
    openings = []
    for slips in ([4, 5, 6, 7, 8, 6, 5, 8], [0, 15, 3, 12, 7, 9, 1, 14], [8, 4, 8, 4, 8, 4, 8, 4]):
        bench.drive(request - 2, "slip", slip_word(slips))
        train, _ = bench.reads(request, slips, [1, 2, 1, 1, 2, 2])
        openings += train
        request = train[-1].opening + LATENCY + 3
    await bench.play(request + LATENCY + 6)

    errors = bench.check_window(0, request + LATENCY + 6, due_words(openings, LATENCY))
    dut._log.info(f"{len(openings)} openings checked with a different slip on every bit")
    report(errors)


@cocotb.test()
async def gate_follows_its_request_a_cycle_later(dut):
    bench = Bench(dut, 17)
    await bench.begin()
    bench.drive(4, "gate_request", 1)
    bench.drive(9, "gate_request", 0)
    await bench.play(14)

    gates = [sample.gate for sample in bench.seen[:14]]
    expected = [int(5 <= edge <= 9) for edge in range(14)]
    report([] if gates == expected else [f"expected gate {expected}, saw {gates}"])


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
