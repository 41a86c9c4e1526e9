import os
import random
import sys
from dataclasses import dataclass, field
from pathlib import Path
from xml.etree import ElementTree

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

from bogrel import calibrate

ROOT = Path(__file__).resolve().parents[1]
WIDTH = int(os.environ.get("DAC_LOOP_WIDTH", "8"))
TOP = (1 << WIDTH) - 1
STEP_CAP = 2 * TOP

# start codes and trips for each width
SETTINGS = {
    8: {"start": 64, "trip": 100.3, "start_high": 160, "trip_beyond": 300.0},
    6: {"start": 32, "trip": 20.4, "start_high": 50, "trip_beyond": 100.0},
}[WIDTH]

NOISE = 1.5
LATENCY = 4


def cycle_cap(wait):
    return 4 * STEP_CAP * (wait + 1)


class Sampler:
    """One sampler behind its DAC, seeing the code of `latency` words ago."""

    def __init__(self, trip, seed, latency=LATENCY, noise=NOISE, falling=False):
        self.trip = trip
        self.latency = latency
        self.noise = noise
        self.falling = falling
        self.rng = random.Random(seed)
        self.history = []

    def word(self, code):
        self.history.append(code)
        seen = self.history[max(0, len(self.history) - 1 - self.latency)]
        word = 0
        for bit in range(8):
            margin = self.trip - seen + self.rng.gauss(0.0, self.noise)
            if self.falling:
                margin = -margin
            word |= int(margin > 0) << bit
        return word


@dataclass
class Run:
    start: int
    wait: int
    sign: int
    words: list = field(default_factory=list)
    trace: list = field(default_factory=list)
    code: int = 0
    done: int = 0
    timed_out: int = 0


async def reset(dut):
    Clock(dut.clk, 2, unit="ns").start()
    for name in ("start", "start_code", "load", "load_code", "sign", "wait_words",
                 "word_valid", "samples"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, 3)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


async def pulse_start(dut, start, wait, sign):
    dut.start.value = 1
    dut.start_code.value = start
    dut.wait_words.value = wait
    dut.sign.value = sign
    dut.word_valid.value = 0
    await FallingEdge(dut.clk)
    dut.start.value = 0


async def feed(dut, run, sampler, rng, valid_rate, max_cycles, until=None):
    """Feeds words from the falling edge until busy drops, `until` holds or max_cycles pass."""
    for _ in range(max_cycles):
        if not int(dut.busy.value) or (until and until(run)):
            break
        code = int(dut.code.value)
        run.trace.append(code)
        valid = rng.random() < valid_rate
        dut.word_valid.value = int(valid)
        if valid:
            samples = sampler.word(code)
            dut.samples.value = samples
            run.words.append((code, samples))
        await FallingEdge(dut.clk)
    dut.word_valid.value = 0
    run.code = int(dut.code.value)
    run.done = int(dut.done.value)
    run.timed_out = int(dut.timed_out.value)


async def run_loop(dut, sampler, start, wait, sign=0, valid_rate=0.8, seed=1,
                   max_cycles=None):
    run = Run(start, wait, sign)
    if max_cycles is None:
        max_cycles = int(2 * cycle_cap(wait) / valid_rate)
    await pulse_start(dut, start, wait, sign)
    await feed(dut, run, sampler, random.Random(seed), valid_rate, max_cycles)
    return run


def reference(run):
    """Replays the vote words of a run through calibrate.dither_loop.

    The loop waits `wait` words after start as well as after each step, so
    the votes fall on every (wait + 1)th valid word.
    """
    votes = iter(run.words[run.wait::run.wait + 1])
    mismatches = []

    def sample(code):
        seen, samples = next(votes, (None, None))
        assert seen is not None, "the reference wanted a vote after the loop had stopped"
        if seen != code:
            mismatches.append((code, seen))
        return [(samples >> bit) & 1 for bit in range(8)]

    result = calibrate.dither_loop(sample, run.start, 0, TOP, run.wait,
                                   sign=-1 if run.sign else 1,
                                   cycle_cap=cycle_cap(run.wait))
    assert not mismatches, f"expected the reference code at every vote, saw (reference, rtl) {mismatches[:5]}"
    return result


def check_reference(run):
    result = reference(run)
    assert (run.code, bool(run.timed_out)) == (result.code, result.timed_out), (
        f"expected code {result.code} timed_out {result.timed_out} from the reference, "
        f"saw code {run.code} timed_out {run.timed_out}")
    assert run.done == (not result.timed_out), (
        f"expected done {int(not result.timed_out)}, saw {run.done}")
    words = (result.steps + int(not result.timed_out)) * (run.wait + 1)
    assert len(run.words) == words, (
        f"expected {words} words for {result.steps} steps at wait {run.wait}, saw {len(run.words)}")
    return result


def trace_turns(trace):
    """Codes where the busy code trace turns, plus the last code (the final turn)."""
    if not trace:
        return []
    levels = [trace[0]]
    for code in trace[1:]:
        if code != levels[-1]:
            levels.append(code)
    turns = [levels[n] for n in range(1, len(levels) - 1)
             if (levels[n] - levels[n - 1]) * (levels[n + 1] - levels[n]) < 0]
    return turns + [levels[-1]]


@cocotb.test()
async def dithers_and_holds_mean_of_last_two_reversals(dut):
    await reset(dut)
    trip = SETTINGS["trip"]
    run = await run_loop(dut, Sampler(trip, seed=11), SETTINGS["start"], wait=5)

    assert run.done and not run.timed_out, f"expected done, saw done {run.done} timed_out {run.timed_out}"
    turns = trace_turns(run.trace)
    assert len(turns) == calibrate.REVERSALS, f"expected 4 reversals in the code trace, saw {turns}"
    mean = (turns[-2] + turns[-1] + 1) >> 1
    assert run.code == mean, f"expected the rounded mean {mean} of turns {turns[-2:]}, saw {run.code}"
    assert abs(run.code - trip) <= 1, f"expected a code within 1 of {trip}, saw {run.code}"
    result = check_reference(run)
    assert result.turns == turns, f"expected reference turns {result.turns}, saw {turns} in the trace"
    dut._log.info("turns %s, held %d, %d words", turns, run.code, len(run.words))


@cocotb.test()
async def no_wait_overshoots_by_sampler_latency(dut):
    await reset(dut)
    trip = SETTINGS["trip"]
    run = await run_loop(dut, Sampler(trip, seed=12), SETTINGS["start"], wait=0)

    assert run.done or run.timed_out, "expected the loop to end, done or timed out"
    check_reference(run)
    dut._log.info("wait 0, latency %d: held %d, error %+.1f codes, turns %s",
                  LATENCY, run.code, run.code - trip, trace_turns(run.trace))


@cocotb.test()
async def sign_one_converges_from_above(dut):
    await reset(dut)
    trip = SETTINGS["trip"]
    run = await run_loop(dut, Sampler(trip, seed=13, falling=True), SETTINGS["start_high"],
                         wait=5, sign=1)

    assert run.done and not run.timed_out, f"expected done, saw done {run.done} timed_out {run.timed_out}"
    assert min(run.trace) >= trip - 2, f"expected the approach from above {trip}, saw codes down to {min(run.trace)}"
    assert abs(run.code - trip) <= 1, f"expected a code within 1 of {trip}, saw {run.code}"
    check_reference(run)


@cocotb.test()
async def offset_beyond_range_times_out_at_step_cap(dut):
    await reset(dut)
    wait = 5
    run = await run_loop(dut, Sampler(SETTINGS["trip_beyond"], seed=14), SETTINGS["start"], wait=wait)

    assert run.timed_out and not run.done, f"expected timed_out only, saw done {run.done} timed_out {run.timed_out}"
    assert run.code == TOP, f"expected the code held at {TOP}, saw {run.code}"
    assert len(run.words) == STEP_CAP * (wait + 1), (
        f"expected {STEP_CAP} steps ({STEP_CAP * (wait + 1)} words), saw {len(run.words)} words")
    result = check_reference(run)
    assert result.steps == STEP_CAP, f"expected {STEP_CAP} reference steps, saw {result.steps}"

    # flags held until the next start
    await ClockCycles(dut.clk, 20)
    assert int(dut.timed_out.value) and not int(dut.busy.value), "expected timed_out held while idle"
    await FallingEdge(dut.clk)
    await pulse_start(dut, SETTINGS["start"], wait, 0)
    assert int(dut.busy.value) and not int(dut.timed_out.value), (
        f"expected start to clear timed_out, saw busy {dut.busy.value} timed_out {dut.timed_out.value}")


@cocotb.test()
async def idle_clocks_do_not_count_toward_cycle_cap(dut):
    await reset(dut)
    wait = 0
    start = SETTINGS["start"]
    await pulse_start(dut, start, wait, 0)

    # no words for longer than the cap
    await ClockCycles(dut.clk, cycle_cap(wait) + 100, rising=False)
    assert int(dut.busy.value) and not int(dut.timed_out.value), (
        f"expected busy after {cycle_cap(wait) + 100} idle clocks, "
        f"saw busy {dut.busy.value} timed_out {dut.timed_out.value}")
    assert int(dut.code.value) == start, f"expected code {start} without words, saw {int(dut.code.value)}"

    run = Run(start, wait, 0)
    await feed(dut, run, Sampler(SETTINGS["trip"], seed=15), random.Random(15), 0.8,
               int(2 * cycle_cap(wait) / 0.8))
    assert run.done or run.timed_out, "expected the loop to end once words arrive"
    check_reference(run)


@cocotb.test()
async def wide_limit_cycle_ends_within_cycle_cap(dut):
    await reset(dut)
    wait = 0
    trip = SETTINGS["trip"]
    run = await run_loop(dut, Sampler(trip, seed=16, latency=10), SETTINGS["start"], wait=wait)

    assert run.done or run.timed_out, (
        f"expected done or timed_out within {cycle_cap(wait)} words, saw neither after {len(run.words)}")
    assert len(run.words) <= cycle_cap(wait), (
        f"expected at most {cycle_cap(wait)} words, saw {len(run.words)}")
    check_reference(run)
    dut._log.info("wait 0, latency 10: held %d (trip %.1f), done %d, %d words, turns %s",
                  run.code, trip, run.done, len(run.words), trace_turns(run.trace))


@cocotb.test()
async def load_only_while_idle_and_start_restarts(dut):
    await reset(dut)
    state = (int(dut.code.value), int(dut.busy.value), int(dut.done.value), int(dut.timed_out.value))
    assert state == (0, 0, 0, 0), f"expected code, busy, done, timed_out all 0 after reset, saw {state}"

    # load while idle
    dut.load.value = 1
    dut.load_code.value = 0x5A & TOP
    await FallingEdge(dut.clk)
    dut.load.value = 0
    assert int(dut.code.value) == 0x5A & TOP, f"expected code {0x5A & TOP} after load, saw {int(dut.code.value)}"
    assert not int(dut.busy.value), "expected load to leave the loop idle"

    # load while running, one reversal short of done
    trip = SETTINGS["trip"]
    first = Run(round(trip), 5, 0)
    await pulse_start(dut, first.start, first.wait, 0)
    await feed(dut, first, Sampler(trip, seed=17), random.Random(17), 0.8, 1000,
               until=lambda run: len(trace_turns(run.trace)) > 3)
    assert int(dut.busy.value), f"expected the loop still running after 3 reversals, saw turns {trace_turns(first.trace)}"
    before = int(dut.code.value)
    dut.load.value = 1
    dut.load_code.value = (before + 7) & TOP
    await FallingEdge(dut.clk)
    dut.load.value = 0
    assert int(dut.code.value) == before, f"expected load ignored while running (code {before}), saw {int(dut.code.value)}"

    # restart while running
    restart = SETTINGS["start_high"]
    second = await run_loop(dut, Sampler(trip, seed=18), restart, wait=5, seed=18)
    assert second.trace[0] == restart, f"expected code {restart} after restart, saw {second.trace[0]}"
    assert second.done and not second.timed_out, (
        f"expected the restarted loop done, saw done {second.done} timed_out {second.timed_out}")
    check_reference(second)

    # done held, load still allowed
    dut.load.value = 1
    dut.load_code.value = 3
    await FallingEdge(dut.clk)
    dut.load.value = 0
    assert int(dut.code.value) == 3 and int(dut.done.value), (
        f"expected code 3 with done held, saw code {int(dut.code.value)} done {dut.done.value}")


def merge_results(paths, merged):
    root = ElementTree.Element("testsuites")
    for width, path in paths:
        for suite in ElementTree.parse(path).getroot().findall("testsuite"):
            suite.set("name", f"{suite.get('name', 'dac_loop')}.width{width}")
            for case in suite.findall("testcase"):
                case.set("name", f"{case.get('name')}[width{width}]")
            root.append(suite)
    ElementTree.ElementTree(root).write(merged, encoding="utf-8", xml_declaration=True)
    return merged


# one loop and the timer, as the logic uses them: the 8-bit cases run the loop on a slice-R code
# and the 6-bit ones on a deskew code, behind the port list that the cases drive
UNIT = """\
module dac_loop_unit #(parameter int WIDTH = 8) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic [WIDTH-1:0] start_code,
  input  logic             load,
  input  logic [WIDTH-1:0] load_code,
  input  logic             sign,
  input  logic [3:0]       wait_words,
  input  logic             word_valid,
  input  logic [7:0]       samples,
  output logic [WIDTH-1:0] code,
  output logic             busy,
  output logic             done,
  output logic             timed_out
);

  localparam bit NARROW = WIDTH != 8;

  logic        vote, moved, step_cap, word_cap;
  logic [15:0] code_r;
  logic [15:0] code_f;
  logic [11:0] deskew;
  logic [5:0]  trim;

  loop_timer #(.WIDTH(8), .NARROW_WIDTH(6)) timer (
    .clk, .rst_n, .start, .narrow(NARROW), .wait_words, .word_valid, .active(busy),
    .vote, .moved, .step_cap, .word_cap
  );

  dac_loop #(.WIDTH(8), .NARROW_WIDTH(6), .TRIM(1'b1)) loop (
    .clk, .rst_n, .start, .kind(NARROW ? 2'd2 : 2'd0), .upper(1'b0), .resume(1'b0),
    .start_code(8'(start_code)), .narrow_start_code(6'(start_code)), .stop(1'b0), .deskew_reset(1'b0),
    .load({5'd0, load && NARROW, 1'b0, load && !NARROW}), .load_code(8'(load_code)),
    .sign, .vote, .moved, .step_cap, .word_cap, .samples,
    .code_r, .code_f, .deskew, .trim, .busy, .done, .timed_out
  );

  assign code = NARROW ? WIDTH'(deskew[5:0]) : WIDTH'(code_r[7:0]);

endmodule
"""


def run(build_dir):
    from cocotb_tools.runner import get_runner

    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    tb = str(Path(__file__).resolve().parent)
    if tb not in sys.path:
        sys.path.insert(0, tb)
    unit = build_dir / "dac_loop_unit.sv"
    unit.write_text(UNIT)

    results = []
    for width in (8, 6):
        runner = get_runner("icarus")
        width_dir = build_dir / f"width{width}"
        runner.build(
            sources=[ROOT / "rtl" / "loop_timer.sv", ROOT / "rtl" / "dac_loop.sv", unit],
            hdl_toplevel="dac_loop_unit",
            parameters={"WIDTH": width},
            build_args=["-g2012"],
            build_dir=width_dir,
            timescale=("1ps", "1ps"),
            always=True,
        )
        xml = runner.test(
            test_module="test_dac_loop",
            hdl_toplevel="dac_loop_unit",
            build_dir=width_dir,
            extra_env={"DAC_LOOP_WIDTH": str(width)},
            timescale=("1ps", "1ps"),
        )
        results.append((width, xml))
    return merge_results(results, build_dir / "results.xml")


if __name__ == "__main__":
    from cocotb_tools.check_results import get_results

    path = run(ROOT / "build" / "logic" / "dac_loop")
    tests, failed = get_results(Path(path))
    print(f"dac_loop: {tests - failed} passed, {failed} failed")
