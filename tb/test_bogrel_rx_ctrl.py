import dataclasses
import functools
import importlib.util
import json
import math
import os
import sys
import time
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(Path(__file__).resolve().parent), str(ROOT)]

from bogrel.stimulus import prbs  # noqa: E402
from lane_standin import (ALIGN_BURST, CLK_PS, CLOCK_PATTERNS, LATE_GATE_PS, LSB, UI_PS,  # noqa: E402
                          Lane, LaneDriver, LaneParameters, Read, as_list, sdl_delay_ps)

BITS = 8
OUTPUT_DIR = Path(os.environ.get("BOGREL_LOGIC_DIR", "."))

# register map
CTRL, STATUS, STEP_FLAGS, BIT_FLAGS = 0x00, 0x01, 0x02, 0x03
WAIT_WORDS, READ_LATENCY, UI_UNITS, WATCHDOG = 0x04, 0x05, 0x06, 0x07
TRAIN_TIMEOUT, ALIGN_PATTERN, TRAIN_CYCLES, EDGE_CODES, EDGE_KINDS, FIFO_FLAGS = (
    0x08, 0x09, 0x0A, 0x0B, 0x0C, 0x0D)
RING_COUNT_0, RING_COUNT_255 = 0x0E, 0x0F
CODE_R, CODE_F, DESKEW, SLIP, SDL, TRIM = 0x10, 0x18, 0x20, 0x28, 0x30, 0x31
RECENTRE_DRIFT, RECENTRE_CYCLES = 0x32, 0x33
PRBS_ERRORS, PRBS_BITS_LOW, PRBS_BITS_HIGH, PRBS_LOCKED = 0x40, 0x48, 0x49, 0x4A

# CTRL bits
TRAIN_START, BL32, PRBS_ENABLE, PRBS_CLEAR, RECENTRE_START = 1 << 0, 1 << 1, 1 << 2, 1 << 3, 1 << 6

FLAGS = ["trim", "no_strobe", "scale", "offset", "vref", "strobe", "deskew", "centre", "align",
         "lone_edge", "recentre_no_edge", "recentre_line_end", "timeout"]
STEPS = ["idle", "trim", "scale", "offset", "vref", "strobe", "deskew", "centre", "align", "recentre"]
KINDS = ["falling", "rising"]

REFDAC_START = 64
LOOP_START = 32

# the whole training may take TRAIN_TIMEOUT (7800 cycles), and a case waits a little longer
TRAIN_WAIT_CYCLES = 8200
RECENTRE_WAIT_CYCLES = 1500
RECENTRE_LIMIT_CYCLES = 500

# the review's centring budget, and the looser one of the cases that don't judge the centre
CENTRE_PS = 5.0
LOOSE_CENTRE_PS = 20.0

# the table spans 2727 units between codes 0 and 255
TABLE_SPAN = 2727

# every opening's first 8 samples are dropped, so a slip of s takes the data s + 8 samples in
DROPPED_SAMPLES = 8


def record(name, values):
    """Merges `values` into one of the bench's json records."""
    path = OUTPUT_DIR / f"{name}.json"
    data = json.loads(path.read_text()) if path.is_file() else {}
    data.update(values)
    path.write_text(json.dumps(data, indent=1))


def timed(case):
    """A case that records its CPU time, the simulator's share included."""
    @functools.wraps(case)
    async def run(dut):
        begin = time.process_time()
        try:
            await case(dut)
        finally:
            record("case_cpu", {case.__name__: round(time.process_time() - begin, 2)})
    return run


async def start(dut, parameters):
    return await start_lane(dut, Lane(parameters))


async def start_lane(dut, lane):
    Clock(dut.clk, CLK_PS, unit="ps", impl="gpi").start()
    dut.rst_n.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    dut.reg_re.value = 0
    driver = LaneDriver(dut, lane)
    driver.start()
    for _ in range(4):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    for _ in range(4):
        await FallingEdge(dut.clk)
    return driver


async def restart(dut, driver, parameters):
    """Reset with the clock and the driver running, and a new lane behind them."""
    dut.rst_n.value = 0
    driver.lane = Lane(parameters)
    for _ in range(3):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    for _ in range(4):
        await FallingEdge(dut.clk)


async def write(dut, address, value):
    await FallingEdge(dut.clk)
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_we.value = 1
    await FallingEdge(dut.clk)
    dut.reg_we.value = 0


async def read(dut, address):
    await FallingEdge(dut.clk)
    dut.reg_addr.value = address
    dut.reg_re.value = 1
    await FallingEdge(dut.clk)
    dut.reg_re.value = 0
    assert int(dut.reg_rvalid.value) == 1, f"no read data a cycle after reading register {address:#04x}"
    return int(dut.reg_rdata.value)


def flag_names(value):
    return [name for k, name in enumerate(FLAGS) if value >> k & 1]


def status_fields(value):
    return {"busy": value & 1, "done": value >> 1 & 1, "failed": value >> 2 & 1,
            "step": STEPS[value >> 4 & 0xF] if value >> 4 & 0xF < len(STEPS) else value >> 4 & 0xF}


async def codes(dut):
    return {
        "code_r": [await read(dut, CODE_R + i) for i in range(BITS)],
        "code_f": [await read(dut, CODE_F + i) for i in range(BITS)],
        "deskew": [await read(dut, DESKEW + i) for i in range(BITS)],
        "slip": [await read(dut, SLIP + i) for i in range(BITS)],
        "sdl": await read(dut, SDL),
        "trim": await read(dut, TRIM),
    }


async def train(dut, driver, cycles=TRAIN_WAIT_CYCLES):
    begin = driver.now()
    await write(dut, CTRL, TRAIN_START)
    await First(RisingEdge(dut.train_done), RisingEdge(dut.train_failed), Timer(cycles * CLK_PS, unit="ps"))
    end = driver.now()
    await FallingEdge(dut.clk)
    return {
        "begin": begin,
        "end": end,
        "done": int(dut.train_done.value),
        "failed": int(dut.train_failed.value),
        "status": status_fields(await read(dut, STATUS)),
        "flags": flag_names(await read(dut, STEP_FLAGS)),
        "bit_flags": await read(dut, BIT_FLAGS),
        "cycles": await read(dut, TRAIN_CYCLES),
        "ui_units": await read(dut, UI_UNITS),
        "codes": await codes(dut),
    }


def log_training(dut, result):
    dut._log.info(
        "training %s in %d cycles (%.2f us): flags %s, bit flags %#06x, UI_UNITS %d, codes %s",
        "done" if result["done"] else "failed" if result["failed"] else "unfinished", result["cycles"],
        result["cycles"] * CLK_PS * 1e-6, result["flags"], result["bit_flags"], result["ui_units"],
        result["codes"])


def check_done(result, allowed=("lone_edge",)):
    assert result["done"] and not result["failed"], (
        f"training ended {'failed' if result['failed'] else 'unfinished'} with flags {result['flags']}, "
        f"status {result['status']}")
    unexpected = [flag for flag in result["flags"] if flag not in allowed]
    assert not unexpected, f"flags {unexpected} after a training that is done"


def eye_errors(driver, trained):
    lane = driver.lane
    return [lane.eye_error_ps(bit, trained["sdl"], trained["deskew"][bit]) for bit in range(BITS)]


def check_centred(driver, trained, limit, what=""):
    errors = eye_errors(driver, trained)
    worst = max(range(BITS), key=lambda bit: abs(errors[bit]))
    assert abs(errors[worst]) <= limit, (
        f"{what}bit {worst} samples {errors[worst]:+.1f} ps from its eye's middle "
        f"(every bit {[round(e, 1) for e in errors]}), {limit} ps allowed")
    return errors


def ui_units_expected(parameters):
    return TABLE_SPAN * UI_PS / parameters.sdl_span_ps


def edge_path_ps(parameters, line_ps):
    """path_ps that puts a data edge of bit 0 `line_ps` above the line's shortest delay, deskew at 32."""
    delay = (parameters.path_ps + parameters.sdl_shortest_ps + line_ps
             + parameters.deskew_ps_per_code * LOOP_START - parameters.dq_skew_ps[0])
    return parameters.path_ps + math.ceil(delay / UI_PS) * UI_PS - delay


def with_edge(parameters, line_ps):
    return dataclasses.replace(parameters, path_ps=edge_path_ps(parameters, line_ps))


def reversals(trace):
    """Codes at which a code trace turned, in order."""
    turns, direction = [], 0
    for before, after in zip(trace, trace[1:]):
        step = (after > before) - (after < before)
        if step and direction and step != direction:
            turns.append(before)
        if step:
            direction = step
    return turns


def loop_trace(values, start_code=None):
    """One loop's codes with repeats removed, from its start code on where one is given."""
    trace = [v for k, v in enumerate(values) if k == 0 or v != values[k - 1]]
    if start_code is not None:
        assert start_code in trace, f"the loop never held its start code {start_code}: {trace}"
        trace = trace[trace.index(start_code):]
    return trace


def check_mean_of_last_reversals(trace, name):
    """A loop stops at its 4th reversal and holds the rounded mean of that code and its 3rd. Seen
    at the lane, the move to the mean is the 4th turn, unless the mean is the 4th reversal's own
    code."""
    turns = reversals(trace)
    assert len(turns) in (3, 4), f"{name}: turns {turns} in its codes {trace}, 4 reversals expected"
    if len(turns) == 4:
        third, fourth = turns[2], turns[3]
    else:
        third, fourth = turns[2], trace[-1]
    expected = (third + fourth + 1) // 2
    assert trace[-1] == expected, (
        f"{name}: holds {trace[-1]}, the rounded mean of its last two reversals {third, fourth} is {expected} "
        f"(codes {trace})")


def trip_code(level, offset):
    return (level - offset) / LSB


def first_opening_after(driver, time_ps):
    cycle = time_ps / CLK_PS
    return next((opening.cycle for opening in driver.openings if opening.cycle >= cycle), None)


async def set_codes(dut, driver):
    """Eye-centred codes and matching slips written through the registers, so reads need no training."""
    lane = driver.lane
    p = lane.p
    best = min(range(256), key=lambda code: abs(lane.eye_error_ps(0, code, LOOP_START)))
    await write(dut, SDL, best)
    slips = []
    for bit in range(BITS):
        await write(dut, CODE_R + bit, round(trip_code(p.vavg_v, p.offset_r_v[bit])))
        await write(dut, CODE_F + bit, round(trip_code(p.vavg_v, p.offset_f_v[bit])))
        deskew = min(range(64), key=lambda code: abs(lane.eye_error_ps(bit, best, code)))
        await write(dut, DESKEW + bit, deskew)
        slips.append(lane.data_lead(bit, best, deskew) - DROPPED_SAMPLES)
        await write(dut, SLIP + bit, slips[-1])
    # the line settles before the first read
    for _ in range(12):
        await FallingEdge(dut.clk)
    return slips


def check_reads(driver, reads, latency, words_per_burst):
    """Every read's words in every bit, word w of an opening at READ_LATENCY + w after it opened."""
    received = dict(driver.received)
    checked = 0
    for n, one in enumerate(reads):
        assert one.opened is not None, f"read {n}: the gate never opened for it"
        for w in range(one.bursts * words_per_burst):
            cycle = one.opened + latency + w
            got = received.get(cycle)
            assert got is not None, (
                f"read {n}: no word {w} at cycle {cycle} ({latency + w} after the gate opened); "
                f"words came {[c - one.opened for c in sorted(received) if -4 <= c - one.opened < 40]} "
                f"cycles after it opened")
            expected = sum(b << k for k, b in enumerate(one.data[16 * w:16 * w + 16]))
            for bit in range(BITS):
                assert got[bit] == expected, (
                    f"read {n} word {w} bit {bit}: {got[bit]:#06x}, {expected:#06x} expected")
            checked += 1
    return checked


async def wait_recentre(dut):
    await write(dut, CTRL, RECENTRE_START)
    if not int(dut.train_busy.value):
        await First(RisingEdge(dut.train_busy), Timer(8 * CLK_PS, unit="ps"))
    assert int(dut.train_busy.value), "busy did not rise after the re-centre's start"
    await First(FallingEdge(dut.train_busy), Timer(RECENTRE_WAIT_CYCLES * CLK_PS, unit="ps"))
    assert not int(dut.train_busy.value), f"the re-centre did not end within {RECENTRE_WAIT_CYCLES} cycles"
    await FallingEdge(dut.clk)
    return {
        "cycles": await read(dut, RECENTRE_CYCLES),
        "flags": flag_names(await read(dut, STEP_FLAGS)),
        "status": status_fields(await read(dut, STATUS)),
        "edges": await read(dut, EDGE_CODES),
        "codes": await codes(dut),
    }


async def check_bl16_and_bl32_reads(dut, driver):
    """Eight BL16 reads, then four BL32 reads, of one PRBS7 sequence after the FIFO's flags are cleared:
    every bit in its word at the fixed latency, and no FIFO flag raised."""
    await write(dut, FIFO_FLAGS, 3)
    latency = await read(dut, READ_LATENCY)
    sequence = prbs(7, 6, 0x7F, 16 * 20)
    driver.received.clear()
    reads = [Read(sequence[16 * n:16 * n + 16]) for n in range(8)]
    for one in reads:
        driver.read(one)
    await driver.drain()
    checked = check_reads(driver, reads, latency, 1)
    await write(dut, CTRL, BL32)
    long_reads = [Read(sequence[160 + 32 * n:192 + 32 * n]) for n in range(4)]
    for one in long_reads:
        driver.read(one)
    await driver.drain()
    checked += check_reads(driver, long_reads, latency, 2)
    flags = await read(dut, FIFO_FLAGS)
    assert flags == 0, f"fifo flags {flags:#x} (overflow, late) after the reads"
    dut._log.info("%d words of 8 bits checked", checked)


@cocotb.test()
@timed
async def no_strobe_after_trim_is_flagged(dut):
    """The trim ends, the gate opens and no strobe comes: the watchdog flags it and every bit."""
    parameters = LaneParameters.scattered(13, strobe_present=False)
    driver = await start(dut, parameters)
    result = await train(dut, driver)
    log_training(dut, result)
    assert result["failed"], "training did not fail without a strobe"
    assert result["flags"] == ["no_strobe"], f"flags {result['flags']}, no_strobe alone expected"
    assert result["bit_flags"] == 0xFF, f"bit flags {result['bit_flags']:#06x}, every bit's pointer still"
    assert abs(result["codes"]["trim"] - parameters.trim_trip) <= 2, "the trim did not finish first"


@cocotb.test()
@timed
async def trim_runs_while_ck1_is_stopped(dut):
    """dqs_rx on vfix: the trim converges with the gate shut and no ck1 edge, the watchdog quiet."""
    parameters = LaneParameters.scattered(14)
    driver = await start(dut, parameters)
    begin = driver.now()
    await write(dut, CTRL, TRAIN_START)
    await First(RisingEdge(dut.dqs_cal), Timer(100 * CLK_PS, unit="ps"))
    assert int(dut.dqs_cal.value), "the trim did not start within 100 cycles"
    await First(FallingEdge(dut.dqs_cal), Timer(3000 * CLK_PS, unit="ps"))
    assert not int(dut.dqs_cal.value), "the trim did not end within 3000 cycles"
    edges = driver.ck1_edges
    opened = first_opening_after(driver, begin)
    trim = await read(dut, TRIM)
    flags = flag_names(await read(dut, STEP_FLAGS))
    assert edges == 0, f"{edges} ck1 edges while dqs_rx was on vfix"
    assert opened is None, f"the gate opened at cycle {opened} during the trim"
    assert not flags, f"flags {flags} after the trim"
    assert abs(trim - parameters.trim_trip) <= 2, f"trim {trim} against its trip {parameters.trim_trip:.1f}"


@cocotb.test()
@timed
async def strobe_edges_near_both_ends_of_the_line(dut):
    """E1 at code 4 and E2 a UI later near code 255: both found within 3 ps of where they lie,
    centre between them."""
    base = LaneParameters(seed=15, sdl_span_ps=135.0)
    placed = sdl_delay_ps(4, base.sdl_shortest_ps, base.sdl_span_ps) - base.sdl_shortest_ps
    parameters = with_edge(base, placed)
    driver = await start(dut, parameters)
    result = await train(dut, driver)
    log_training(dut, result)
    edges = await read(dut, EDGE_CODES)
    kinds = await read(dut, EDGE_KINDS)
    found = [driver.lane.line_ps(code) - parameters.sdl_shortest_ps for code in (edges & 0xFF, edges >> 8)]
    dut._log.info("E1 at code %d (%.1f ps up the line), E2 at code %d (%.1f ps), kinds %#x",
                  edges & 0xFF, found[0], edges >> 8, found[1], kinds)
    check_done(result, allowed=())
    assert kinds >> 2 & 1, "E2 was not found"
    for name, at, expected in (("E1", found[0], placed), ("E2", found[1], placed + UI_PS)):
        assert abs(at - expected) <= 3.0, f"{name} found {at:.1f} ps up the line, the data edge is at {expected:.1f}"
    check_centred(driver, result["codes"], LOOSE_CENTRE_PS)


@cocotb.test()
@timed
async def lone_edge_centred_on_156_and_180_ps_lines(dut):
    """Lines of 156 and 180 ps, one data edge 40 % up each, no register written: the scale from the
    ring puts every bit within 5 ps of its eye's middle, above the edge where the room is."""
    driver = None
    for span in (156.0, 180.0):
        parameters = with_edge(LaneParameters.scattered(21, sdl_span_ps=span), 0.4 * span)
        if driver is None:
            driver = await start(dut, parameters)
        else:
            await restart(dut, driver, parameters)
        result = await train(dut, driver)
        log_training(dut, result)
        kinds = await read(dut, EDGE_KINDS)
        check_done(result)
        assert result["flags"] == ["lone_edge"], f"{span:.0f} ps line: flags {result['flags']}, lone_edge expected"
        assert not kinds >> 3 & 1, f"{span:.0f} ps line: the centre lies below E1 (kinds {kinds:#x})"
        dut._log.info("%.0f ps line: UI_UNITS %d against %.0f", span, result["ui_units"],
                      ui_units_expected(parameters))
        errors = check_centred(driver, result["codes"], CENTRE_PS, f"{span:.0f} ps line: ")
        dut._log.info("%.0f ps line: eye errors %s ps", span, [round(e, 1) for e in errors])


@cocotb.test()
@timed
async def lone_edge_near_the_top_centred_on_the_side_with_room(dut):
    """A lone edge 90 ps up a 156 ps line: E1 + UI/2 leaves 3.5 ps of line, E1 - UI/2 27.5 ps, so the
    centre is E1 - UI/2 and every bit lies within 5 ps of its eye's middle."""
    parameters = with_edge(LaneParameters.scattered(25, sdl_span_ps=156.0), 90.0)
    driver = await start(dut, parameters)
    result = await train(dut, driver)
    log_training(dut, result)
    edges = await read(dut, EDGE_CODES)
    kinds = await read(dut, EDGE_KINDS)
    check_done(result)
    assert result["flags"] == ["lone_edge"], f"flags {result['flags']}, lone_edge expected"
    assert kinds >> 3 & 1, f"kinds {kinds:#x}: the centre does not lie below E1"
    assert result["codes"]["sdl"] < (edges & 0xFF), (
        f"centre at code {result['codes']['sdl']}, above E1 at code {edges & 0xFF}")
    errors = check_centred(driver, result["codes"], CENTRE_PS)
    dut._log.info("eye errors %s ps", [round(e, 1) for e in errors])


@cocotb.test()
@timed
async def recentre_follows_drift_both_ways(dut):
    """After training, the strobe path 10 ps earlier, back, and 10 ps later, with the held code near
    the top of the line and at mid-line: each re-centre within 500 cycles, every bit within 5 ps."""
    driver = None
    largest = 0
    for place, first_edge in (("top", 55.0), ("mid-line", 35.5)):
        parameters = with_edge(LaneParameters.scattered(26), first_edge)
        if driver is None:
            driver = await start(dut, parameters)
        else:
            await restart(dut, driver, parameters)
        result = await train(dut, driver)
        log_training(dut, result)
        dut._log.info("%s: held code %d, edges %#06x, eye errors %s ps", place, result["codes"]["sdl"],
                      await read(dut, EDGE_CODES), [round(e, 1) for e in eye_errors(driver, result["codes"])])
        check_done(result, allowed=())
        trained_path = parameters.path_ps
        for drift in (-10.0, 0.0, 10.0):
            driver.lane.p.path_ps = trained_path + drift
            outcome = await wait_recentre(dut)
            largest = max(largest, outcome["cycles"])
            errors = eye_errors(driver, outcome["codes"])
            dut._log.info("%s, path %+.0f ps: re-centre in %d cycles to code %d, edges %#06x, flags %s, "
                          "eye errors %s ps", place, drift, outcome["cycles"], outcome["codes"]["sdl"],
                          outcome["edges"], outcome["flags"], [round(e, 1) for e in errors])
            record("recentre", {"cycles": largest})
            what = f"{place}, path {drift:+.0f} ps: "
            assert not {"recentre_no_edge", "recentre_line_end"} & set(outcome["flags"]), (
                f"{what}flags {outcome['flags']}")
            assert not outcome["status"]["failed"], f"{what}status {outcome['status']}"
            assert outcome["cycles"] < RECENTRE_LIMIT_CYCLES, f"{what}the re-centre took {outcome['cycles']} cycles"
            check_centred(driver, outcome["codes"], CENTRE_PS, what)


@cocotb.test()
@timed
async def training_and_reads_with_the_lanes_static_preamble(dut):
    """The gate opened 0.1 ns before the first toggling strobe edge, late in the 0.5 ns static
    preamble: training is done, and every bit of BL16 and BL32 reads is in its word at the fixed
    latency."""
    parameters = LaneParameters.scattered(22, gate_lead_ps=LATE_GATE_PS)
    driver = await start(dut, parameters)
    result = await train(dut, driver)
    log_training(dut, result)
    check_done(result)
    dut._log.info("fifo flags %#x after training", await read(dut, FIFO_FLAGS))
    await check_bl16_and_bl32_reads(dut, driver)


@cocotb.test()
@timed
async def seamless_reads_arrive_at_a_fixed_latency(dut):
    """Three seamless BL16 reads in one opening and two seamless BL32 reads in another: every bit in
    the right word, word w of an opening at READ_LATENCY + w."""
    parameters = LaneParameters.scattered(27)
    driver = await start(dut, parameters)
    await set_codes(dut, driver)
    latency = await read(dut, READ_LATENCY)
    sequence = prbs(7, 6, 0x7F, 127 * 2)
    checked = 0
    for bl32, bursts in ((0, 3), (1, 2)):
        await write(dut, CTRL, BL32 if bl32 else 0)
        length = 32 if bl32 else 16
        reads = [Read(sequence[:length]), Read(sequence[7:7 + bursts * length], bursts=bursts),
                 Read(sequence[100:100 + bursts * length], bursts=bursts), Read(sequence[50:50 + length])]
        driver.received.clear()
        for one in reads:
            driver.read(one)
        await driver.drain()
        checked += check_reads(driver, reads, latency, 2 if bl32 else 1)
    flags = await read(dut, FIFO_FLAGS)
    assert flags == 0, f"fifo flags {flags:#x} (overflow, late) after the reads"
    dut._log.info("%d words of 8 bits checked", checked)


@cocotb.test()
@timed
async def read_without_strobe_then_reads_arrive_whole(dut):
    """A read that brings no strobe, and 6 ns after it opened a normal read and more: the empty one
    is flagged late and brings no word, every later read arrives whole, and no retrain is needed."""
    parameters = LaneParameters.scattered(28)
    driver = await start(dut, parameters)
    await set_codes(dut, driver)
    latency = await read(dut, READ_LATENCY)
    sequence = prbs(7, 6, 0x7F, 16 * 12)
    first = Read(sequence[:16])
    driver.read(first)
    await driver.drain()
    check_reads(driver, [first], latency, 1)
    await write(dut, FIFO_FLAGS, 3)

    empty = Read(sequence[16:32], strobe=False, open_cycles=2)
    later = [Read(sequence[16 * n:16 * n + 16]) for n in range(2, 7)]
    driver.received.clear()
    for one in [empty] + later:
        driver.read(one)
    await driver.drain()
    assert later[0].opened - empty.opened == 3, (
        f"the read after the empty one opened {later[0].opened - empty.opened} cycles after it, 3 wanted")
    flags = await read(dut, FIFO_FLAGS)
    stray = [cycle - empty.opened for cycle, _ in driver.received if cycle < later[0].opened + latency]
    assert flags & 2, f"fifo flags {flags:#x}: the read without a strobe was not flagged late"
    assert not stray, f"words {stray} cycles after the empty read opened, before the next read's"
    check_reads(driver, later, latency, 1)

    await write(dut, FIFO_FLAGS, 3)
    more = [Read(sequence[16 * n:16 * n + 16]) for n in range(7, 10)]
    driver.received.clear()
    for one in more:
        driver.read(one)
    await driver.drain()
    check_reads(driver, more, latency, 1)
    flags = await read(dut, FIFO_FLAGS)
    assert flags == 0, f"fifo flags {flags:#x} after the later reads"


FAULTS = {
    "offset": ("offset", lambda p: p.offset_r_v.__setitem__(3, 0.20)),
    "vref": ("vref", lambda p: setattr(p, "vavg_v", 0.6)),
    "strobe": ("strobe", lambda p: setattr(p, "clock_pattern", "1111")),
    "deskew": ("deskew", lambda p: p.dq_skew_ps.__setitem__(5, p.dq_skew_ps[0] + 65.0)),
    "centre": ("centre", lambda p: (setattr(p, "sdl_span_ps", 50.0),
                                    setattr(p, "path_ps", edge_path_ps(p, 25.0)))),
}


@cocotb.test()
@timed
async def retrain_after_each_failed_step(dut):
    """A training that fails in offset, VREF, strobe, deskew and centre, each followed by a repair
    and a retrain without reset: the retrain is done and not failed, its step flags clear, and the
    gate stays shut through its re-base, trim and scale."""
    parameters = LaneParameters.scattered(23)
    driver = await start(dut, parameters)
    problems = []
    for name, (flag, fault) in FAULTS.items():
        broken = dataclasses.replace(parameters, offset_r_v=list(parameters.offset_r_v),
                                     dq_skew_ps=list(parameters.dq_skew_ps))
        fault(broken)
        driver.lane.p = broken
        result = await train(dut, driver)
        log_training(dut, result)
        if not (result["failed"] and not result["done"] and flag in result["flags"]):
            problems.append(f"{name}: the broken lane's training ended with status {result['status']} and "
                            f"flags {result['flags']}, failed with {flag} expected")

        driver.lane.p = parameters
        retrain = await train(dut, driver)
        log_training(dut, retrain)
        stray = [f for f in retrain["flags"] if f != "lone_edge"]
        if retrain["status"] != {"busy": 0, "done": 1, "failed": 0, "step": "idle"} or stray:
            problems.append(f"after the {name} fault: the retrain's status {retrain['status']}, "
                            f"flags {retrain['flags']}")
        history = driver.history
        trim_end = history["cal"].changes(retrain["begin"], 0)
        ring_end = history["ring"].changes(retrain["begin"], 0)
        opened = first_opening_after(driver, retrain["begin"])
        if not (trim_end and ring_end):
            problems.append(f"after the {name} fault: the retrain ran no trim or no ring count")
        elif opened is not None and opened * CLK_PS <= max(trim_end[0], ring_end[0]):
            problems.append(f"after the {name} fault: the gate opened at cycle {opened}, before the trim "
                            f"ended ({trim_end[0] / CLK_PS:.0f}) or the ring count did ({ring_end[0] / CLK_PS:.0f})")
    assert not problems, "; ".join(problems)


@cocotb.test()
@timed
async def missing_ck1_flagged_with_its_bit_then_recovers(dut):
    """Bit 6's ck1 missing during training: the no-strobe flag and bit 6's flag well within 16 us;
    with ck1 back, a retrain is done and reads arrive whole."""
    parameters = LaneParameters.scattered(24)
    driver = await start(dut, parameters)
    driver.set_ck1(6, False)
    result = await train(dut, driver)
    log_training(dut, result)
    assert result["failed"], "training did not fail with a bit's ck1 missing"
    assert result["flags"] == ["no_strobe"], f"flags {result['flags']}, no_strobe alone expected"
    assert result["bit_flags"] == 1 << 6, f"bit flags {result['bit_flags']:#06x}, bit 6 alone expected"
    assert result["cycles"] <= 2000, f"flagged after {result['cycles']} cycles, within 4 us expected"

    driver.set_ck1(6, True)
    edges = driver.ck1_edges
    retrain = await train(dut, driver)
    log_training(dut, retrain)
    dut._log.info("%d ck1 words in the retrain", driver.ck1_edges - edges)
    check_done(retrain)
    latency = await read(dut, READ_LATENCY)
    sequence = prbs(7, 6, 0x7F, 16 * 6)
    reads = [Read(sequence[16 * n:16 * n + 16]) for n in range(6)]
    driver.received.clear()
    for one in reads:
        driver.read(one)
    await driver.drain()
    check_reads(driver, reads, latency, 1)


@cocotb.test()
@timed
async def clock_pattern_1010_turns_the_deskew_sign(dut):
    """On 1010 every data edge has the other kind than on 0101: the stored edges' kinds are those of
    the lane's edges at their codes, and the deskew loops converge on the parked edge."""
    parameters = LaneParameters.scattered(16, clock_pattern="1010")
    driver = await start(dut, parameters)
    result = await train(dut, driver)
    log_training(dut, result)
    check_done(result)
    edges = await read(dut, EDGE_CODES)
    kinds = await read(dut, EDGE_KINDS)
    stored = [("E1", edges & 0xFF, kinds & 1)]
    if kinds >> 2 & 1:
        stored.append(("E2", edges >> 8, kinds >> 1 & 1))
    for name, code, kind in stored:
        # past an edge slice R samples the next data bit, whose value makes the edge's kind
        after = round((driver.lane.strobe_delay_ps(code, LOOP_START) - parameters.dq_skew_ps[0]) / UI_PS)
        rising = CLOCK_PATTERNS["1010"][after & 1]
        dut._log.info("%s at code %d: stored as %s, the lane's edge is %s on 1010 and %s on 0101", name, code,
                      KINDS[kind], KINDS[rising], KINDS[CLOCK_PATTERNS["0101"][after & 1]])
        assert kind == rising, f"{name} at code {code} stored as {KINDS[kind]}, the lane's edge is {KINDS[rising]}"
    check_centred(driver, result["codes"], LOOSE_CENTRE_PS)


@cocotb.test()
@timed
async def retrain_after_an_odd_slip_gives_the_same_codes(dut):
    """Train, force every slip odd, train again without reset: every code within one.

    Both trainings start from the same codes and draw the same noise and jitter, so that the
    old slip is the only difference between them.
    """
    parameters = LaneParameters.scattered(17)
    driver = await start(dut, parameters)
    driver.lane.reseed(parameters.seed)
    first = await train(dut, driver)
    log_training(dut, first)
    check_done(first)

    # the lane's codes back where the first training found them, and every slip odd
    for bit in range(BITS):
        await write(dut, CODE_R + bit, 0)
        await write(dut, CODE_F + bit, 0)
        await write(dut, DESKEW + bit, 0)
        await write(dut, SLIP + bit, 5)
    await write(dut, SDL, 0)
    await write(dut, TRIM, 0)
    for _ in range(40):
        await FallingEdge(dut.clk)

    driver.lane.reseed(parameters.seed)
    second = await train(dut, driver)
    log_training(dut, second)
    check_done(second)
    for key in ("code_r", "code_f", "deskew", "slip"):
        for bit in range(BITS):
            a, b = first["codes"][key][bit], second["codes"][key][bit]
            assert abs(a - b) <= 1, f"{key}[{bit}] {a} then {b}"
    for key in ("sdl", "trim"):
        a, b = first["codes"][key], second["codes"][key]
        assert abs(a - b) <= 1, f"{key} {a} then {b}"


@cocotb.test()
@timed
async def bursts_at_every_lead_arrive_whole_at_a_fixed_latency(dut):
    """Lone and back-to-back BL16 and BL32 reads at every lead 8 to 23 (every slip, which covers
    every divider start state): each bit's data in the right word, all bits in one cycle, fixed
    latency."""
    parameters = LaneParameters.scattered(18)
    driver = await start(dut, parameters)
    await set_codes(dut, driver)
    sequence = prbs(7, 6, 0x7F, 127 * 8)
    latency = await read(dut, READ_LATENCY)
    checked = 0
    for bl32 in (0, 1):
        await write(dut, CTRL, BL32 if bl32 else 0)
        length = 32 if bl32 else 16
        for slip in range(16):
            lead = slip + DROPPED_SAMPLES
            for bit in range(BITS):
                await write(dut, SLIP + bit, slip)
            driver.received.clear()
            reads = []
            # one lone read, then three back to back
            for n in range(4):
                offset = (slip * 4 + n) * length % 127
                reads.append(Read(sequence[offset:offset + length], lead=lead, filler_seed=slip * 8 + n))
            driver.read(reads[0])
            await driver.drain()
            for one in reads[1:]:
                driver.read(one)
            await driver.drain()
            checked += check_reads(driver, reads, latency, length // 16)
    flags = await read(dut, FIFO_FLAGS)
    assert flags == 0, f"fifo flags {flags:#x} (overflow, late) after the reads"
    dut._log.info("%d burst words of 8 bits checked", checked)


@cocotb.test()
@timed
async def lane_reads_prbs7_bursts_and_counts_errors(dut):
    """With eye-centred codes written, PRBS7 bursts at their slips: no error in 64 bursts, one
    flipped bit counted as three by the self-synchronising checker."""
    parameters = LaneParameters.scattered(19)
    driver = await start(dut, parameters)
    await set_codes(dut, driver)
    await write(dut, CTRL, PRBS_ENABLE | PRBS_CLEAR)
    sequence = prbs(7, 6, 0x7F, 16 * 70)
    driver.received.clear()
    reads = [Read(sequence[16 * n:16 * n + 16]) for n in range(64)]
    for one in reads:
        driver.read(one)
    await driver.drain()
    latency = await read(dut, READ_LATENCY)
    checked = check_reads(driver, reads, latency, 1)
    errors = [await read(dut, PRBS_ERRORS + bit) for bit in range(BITS)]
    bits = await read(dut, PRBS_BITS_LOW) | await read(dut, PRBS_BITS_HIGH) << 16
    locked = await read(dut, PRBS_LOCKED)
    dut._log.info("%d reads checked, prbs errors %s, bits %d, locked %#x", checked, errors, bits, locked)
    assert locked == 0xFF and errors == [0] * BITS, f"locked {locked:#x}, errors {errors}"
    assert bits >= 16 * 60, f"{bits} bits counted"

    flipped = list(sequence[16 * 64:16 * 65])
    flipped[7] ^= 1
    driver.read(Read(flipped))
    driver.read(Read(sequence[16 * 65:16 * 66]))
    await driver.drain()
    errors = [await read(dut, PRBS_ERRORS + bit) for bit in range(BITS)]
    assert errors == [3] * BITS, f"errors {errors} after one flipped bit, 3 a bit expected"


@cocotb.test()
@timed
async def registers_write_read_and_override(dut):
    """Every setting reads back what was written, read-only registers ignore writes, overrides
    reach the lane's codes, status reads."""
    parameters = LaneParameters.scattered(20)
    await start(dut, parameters)
    defaults = {WAIT_WORDS: 0x3D_A5, READ_LATENCY: 7, WATCHDOG: 64, TRAIN_TIMEOUT: 7800,
                ALIGN_PATTERN: sum(b << k for k, b in enumerate(ALIGN_BURST)), RECENTRE_DRIFT: 12}
    for address, value in defaults.items():
        got = await read(dut, address)
        assert got == value, f"register {address:#04x} resets to {got:#x}, {value:#x} expected"
    settings = {WAIT_WORDS: 0x1234, READ_LATENCY: 9, WATCHDOG: 0xBEEF, TRAIN_TIMEOUT: 0x0F0F,
                ALIGN_PATTERN: 0xA5C3, RECENTRE_DRIFT: 0x17}
    for address, value in settings.items():
        await write(dut, address, value)
        got = await read(dut, address)
        assert got == value, f"register {address:#04x} reads {got:#x} after writing {value:#x}"
    for address in (UI_UNITS, TRAIN_CYCLES, RING_COUNT_0, RING_COUNT_255, RECENTRE_CYCLES, EDGE_CODES):
        before = await read(dut, address)
        await write(dut, address, before ^ 0x1ABC)
        got = await read(dut, address)
        assert got == before, f"read-only register {address:#04x} read {before:#x}, then {got:#x} after a write"
    await write(dut, CTRL, 0x26)
    assert await read(dut, CTRL) == 0x26, "CTRL does not read back bl32, the PRBS enable and pattern"

    for bit in range(BITS):
        await write(dut, CODE_R + bit, 100 + bit)
        await write(dut, CODE_F + bit, 150 + bit)
        await write(dut, DESKEW + bit, 40 + bit)
        await write(dut, SLIP + bit, 15 - bit)
    await write(dut, SDL, 201)
    await write(dut, TRIM, 45)
    await FallingEdge(dut.clk)
    assert as_list(dut.code_r.value, BITS, 8) == [100 + b for b in range(BITS)], "code_r override"
    assert as_list(dut.code_f.value, BITS, 8) == [150 + b for b in range(BITS)], "code_f override"
    assert as_list(dut.deskew.value, BITS, 6) == [40 + b for b in range(BITS)], "deskew override"
    assert int(dut.sdl_code.value) == 201 and int(dut.dqs_trim.value) == 45, "sdl or trim override"
    got = await codes(dut)
    assert got["slip"] == [15 - b for b in range(BITS)], f"slips read {got['slip']}"
    assert got["code_r"][5] == 105 and got["deskew"][7] == 47 and got["sdl"] == 201 and got["trim"] == 45, got
    status = await read(dut, STATUS)
    assert status == 0, f"status {status:#x} before any training, 0 expected"
    assert await read(dut, 0xFF) == 0, "an unused address does not read 0"


def rtl_files():
    """The logic's sources, as the logic bench lists them."""
    spec = importlib.util.spec_from_file_location("logic_bench_sources", ROOT / "benches" / "logic.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench.RTL


def run(build_dir):
    from cocotb_tools.runner import get_runner

    build_dir = Path(build_dir)
    runner = get_runner("icarus")
    runner.build(
        sources=[ROOT / "rtl" / name for name in rtl_files()],
        hdl_toplevel="bogrel_rx_ctrl",
        build_dir=build_dir,
        build_args=["-g2012"],
        timescale=("1ps", "1ps"),
        always=True,
    )
    return runner.test(
        hdl_toplevel="bogrel_rx_ctrl",
        test_module="test_bogrel_rx_ctrl",
        build_dir=build_dir,
        test_dir=build_dir,
        timescale=("1ps", "1ps"),
    )


if __name__ == "__main__":
    from cocotb_tools.runner import get_results

    results = run(ROOT / "build" / "logic" / "bogrel_rx_ctrl")
    total, failed = get_results(results)
    print(f"bogrel_rx_ctrl: {total - failed} passed, {failed} failed of {total}")
    sys.exit(1 if failed else 0)
