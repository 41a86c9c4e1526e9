import json
import math
import os
import random
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(Path(__file__).resolve().parent), str(ROOT)]

from bogrel.stimulus import prbs  # noqa: E402
from lane_standin import (ALIGN_BURST, CLK_PS, LSB, UI_PS, VFIX, Burst, Lane,  # noqa: E402
                          LaneDriver, LaneParameters, as_list)

BITS = 8
TRAIN_CYCLES_CAP = 12000

# register map
CTRL, STATUS, STEP_FLAGS, BIT_FLAGS = 0x00, 0x01, 0x02, 0x03
WAIT_WORDS, READ_LATENCY, UI_UNITS, WATCHDOG = 0x04, 0x05, 0x06, 0x07
STEP_TIMEOUT, ALIGN_PATTERN, TRAIN_CYCLES, EDGE_CODES, EDGE_KINDS, FIFO_FLAGS = (
    0x08, 0x09, 0x0A, 0x0B, 0x0C, 0x0D)
CODE_R, CODE_F, DESKEW, SLIP, SDL, TRIM = 0x10, 0x18, 0x20, 0x28, 0x30, 0x31
PRBS_ERRORS, PRBS_BITS_LOW, PRBS_BITS_HIGH, PRBS_LOCKED = 0x40, 0x48, 0x49, 0x4A

FLAGS = ["trim", "no_strobe", "offset", "vref", "strobe", "deskew", "centre", "align", "lone_edge"]

# reads in mission mode: every bit's word a fixed number of cycles after the gate opens
READ_LATENCY_CYCLES = 14

# rd_valid is seen on the clk edge after the one that raises it
OUTPUT_CYCLES = 1

# the FIFO drops every read burst's first entry, so a slip of s takes the data s + 8 samples in
DROPPED_SAMPLES = 8


async def start(dut, parameters):
    Clock(dut.clk, CLK_PS, unit="ps").start()
    dut.rst_n.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    dut.reg_re.value = 0
    driver = LaneDriver(dut, Lane(parameters))
    driver.start()
    for _ in range(4):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    for _ in range(4):
        await FallingEdge(dut.clk)
    return driver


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


async def train(dut, driver, cap=TRAIN_CYCLES_CAP):
    await write(dut, CTRL, 1)
    for _ in range(cap):
        await RisingEdge(dut.clk)
        if int(dut.train_done.value) or int(dut.train_failed.value):
            break
    await FallingEdge(dut.clk)
    return {
        "done": int(dut.train_done.value),
        "failed": int(dut.train_failed.value),
        "busy": int(dut.train_busy.value),
        "flags": flag_names(await read(dut, STEP_FLAGS)),
        "bit_flags": await read(dut, BIT_FLAGS),
        "cycles": await read(dut, TRAIN_CYCLES),
        "codes": await codes(dut),
    }


async def codes(dut):
    return {
        "code_r": [await read(dut, CODE_R + i) for i in range(BITS)],
        "code_f": [await read(dut, CODE_F + i) for i in range(BITS)],
        "deskew": [await read(dut, DESKEW + i) for i in range(BITS)],
        "slip": [await read(dut, SLIP + i) for i in range(BITS)],
        "sdl": await read(dut, SDL),
        "trim": await read(dut, TRIM),
    }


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


class LoopRecorder:
    """Every loop's codes while it runs and the code that it holds when it stops."""

    def __init__(self, dut):
        self.loops = {"trim": dut.u_loop_trim}
        for bit in range(BITS):
            self.loops[f"code_r[{bit}]"] = dut.g_bit[bit].u_loop_r
            self.loops[f"code_f[{bit}]"] = dut.g_bit[bit].u_loop_f
            self.loops[f"deskew[{bit}]"] = dut.g_bit[bit].u_loop_deskew
        self.runs = {name: [] for name in self.loops}
        self.busy = {name: 0 for name in self.loops}
        cocotb.start_soon(self.record(dut))

    async def record(self, dut):
        while True:
            await RisingEdge(dut.clk)
            for name, loop in self.loops.items():
                try:
                    busy, code = int(loop.busy.value), int(loop.code.value)
                except ValueError:
                    continue
                if busy and not self.busy[name]:
                    self.runs[name].append({"moves": [code], "held": None, "done": 0})
                elif busy:
                    moves = self.runs[name][-1]["moves"]
                    if moves[-1] != code:
                        moves.append(code)
                elif self.busy[name]:
                    self.runs[name][-1].update(held=code, done=int(loop.done.value))
                self.busy[name] = busy


def check_mean_of_last_reversals(run, name):
    """A loop stops at its 4th reversal, so its last code is that reversal, and it holds the
    rounded mean of that code and the one at its 3rd reversal."""
    assert run["done"], f"{name}: not done, its codes {run['moves']}"
    turns = reversals(run["moves"]) + [run["moves"][-1]]
    assert len(turns) == 4, f"{name}: reversals {turns} in its codes {run['moves']}, 4 expected"
    expected = (turns[-2] + turns[-1] + 1) // 2
    assert run["held"] == expected, (
        f"{name}: holds {run['held']}, the rounded mean of its last two reversals {turns[-2:]} is {expected}")


def trip_code(level, offset):
    return (level - offset) / LSB


def log_training(dut, result):
    dut._log.info(
        "training %s in %d cycles (%.2f us): flags %s, bit flags %#06x, codes %s",
        "done" if result["done"] else "failed", result["cycles"], result["cycles"] * CLK_PS * 1e-6,
        result["flags"], result["bit_flags"], result["codes"])


@cocotb.test()
async def training_loops_dither_and_hold_their_means(dut):
    """Full training of eight bits: every loop done, each held at the mean of its last reversals."""
    parameters = LaneParameters.scattered(11)
    driver = await start(dut, parameters)
    recorder = LoopRecorder(dut)
    result = await train(dut, driver)
    log_training(dut, result)
    record = Path(os.environ.get("BOGREL_LOGIC_DIR", ".")) / "training.json"
    record.write_text(json.dumps({"cycles": result["cycles"], "done": result["done"]}))
    assert result["done"] and not result["failed"], f"training ended with flags {result['flags']}"
    assert result["flags"] in ([], ["lone_edge"]), f"flags {result['flags']}"

    for name, runs in recorder.runs.items():
        expected = 2 if name.startswith("code_") else 1
        assert len(runs) == expected, f"{name} ran {len(runs)} times, {expected} expected"
        for run in runs:
            check_mean_of_last_reversals(run, name)
    codes_now = result["codes"]
    assert abs(codes_now["trim"] - parameters.trim_trip) <= 2, (
        f"trim {codes_now['trim']} against the receiver's trip {parameters.trim_trip:.1f}")

    # reference dacs after vref: the trip on vavg
    for bit in range(BITS):
        for key, offsets in (("code_r", parameters.offset_r_v), ("code_f", parameters.offset_f_v)):
            ideal = trip_code(parameters.vavg_v, offsets[bit])
            held = codes_now[key][bit]
            assert abs(held - ideal) <= 2.5, f"{key}[{bit}] = {held} against its trip {ideal:.1f} on vavg"

    # offset step: the trip on vfix
    for bit in range(BITS):
        for key, offsets in (("code_r", parameters.offset_r_v), ("code_f", parameters.offset_f_v)):
            ideal = trip_code(VFIX, offsets[bit])
            held = recorder.runs[f"{key}[{bit}]"][0]["held"]
            assert abs(held - ideal) <= 2.5, f"{key}[{bit}] = {held} after the offset step, its trip {ideal:.1f}"

    # every bit sampled near the middle of its eye
    lane = driver.lane
    for bit in range(BITS):
        phase = lane.sampling_phase_ps(bit, codes_now["sdl"], codes_now["deskew"][bit])
        error = phase - UI_PS / 2
        assert abs(error) <= 20, f"bit {bit} samples {error:+.1f} ps from its eye's middle"


@cocotb.test()
async def offset_beyond_dac_range_times_out_with_its_flag(dut):
    """A sampler offset that no reference code can cancel: the offset step times out, flagged."""
    offsets = [0.0] * BITS
    offsets[3] = 0.20
    parameters = LaneParameters.scattered(12, offset_r_v=offsets)
    driver = await start(dut, parameters)
    result = await train(dut, driver)
    log_training(dut, result)
    assert result["failed"] and not result["done"], "training did not fail"
    assert "offset" in result["flags"], f"flags {result['flags']}, offset expected"
    assert result["bit_flags"] == 1 << 3, f"bit flags {result['bit_flags']:#06x}, bit 3's slice R expected"
    assert result["codes"]["code_r"][3] == 0, f"code_r[3] = {result['codes']['code_r'][3]}, 0 expected"


@cocotb.test()
async def no_strobe_after_trim_is_flagged(dut):
    """The trim ends, the gate opens and no strobe comes: the watchdog flags it."""
    parameters = LaneParameters.scattered(13, strobe_present=False)
    driver = await start(dut, parameters)
    result = await train(dut, driver)
    log_training(dut, result)
    assert result["failed"], "training did not fail without a strobe"
    assert result["flags"] == ["no_strobe"], f"flags {result['flags']}, no_strobe alone expected"
    assert abs(result["codes"]["trim"] - parameters.trim_trip) <= 2, "the trim did not finish first"


@cocotb.test()
async def trim_runs_while_ck1_is_stopped(dut):
    """dqs_rx on vfix: the trim converges with no ck1 edge, and the watchdog stays quiet."""
    parameters = LaneParameters.scattered(14)
    driver = await start(dut, parameters)
    await write(dut, CTRL, 1)
    for _ in range(3000):
        await RisingEdge(dut.clk)
        if not int(dut.dqs_cal.value) and driver.cycle > 20:
            break
    edges = driver.ck1_edges
    assert int(dut.dqs_cal.value) == 0, "the trim did not end"
    assert edges == 0, f"{edges} ck1 edges while dqs_rx was on vfix"
    trim = await read(dut, TRIM)
    flags = flag_names(await read(dut, STEP_FLAGS))
    assert not flags, f"flags {flags} after the trim"
    assert abs(trim - parameters.trim_trip) <= 2, f"trim {trim} against its trip {parameters.trim_trip:.1f}"


@cocotb.test()
async def strobe_edges_near_both_ends_of_the_line(dut):
    """E1 a few codes above 0 and E2 near code 255: both found, centre between them."""
    span = 135.0
    lane = Lane(LaneParameters(seed=15, sdl_span_ps=span))
    # place E1 near code 4 with the deskew at 32
    base = lane.strobe_delay_ps(4, 32) - lane.p.dq_skew_ps[0]
    path = lane.p.path_ps + (math.ceil(base / UI_PS) * UI_PS - base)
    parameters = LaneParameters(seed=15, sdl_span_ps=span, path_ps=path)
    driver = await start(dut, parameters)
    result = await train(dut, driver)
    log_training(dut, result)
    edges = await read(dut, EDGE_CODES)
    e1, e2 = edges & 0xFF, edges >> 8
    kinds = await read(dut, EDGE_KINDS)
    dut._log.info("E1 at code %d, E2 at code %d, kinds %#x", e1, e2, kinds)
    assert result["done"], f"training failed with flags {result['flags']}"
    assert kinds >> 2 & 1, "E2 was not found"
    assert e1 <= 12, f"E1 at code {e1}, near 4 expected"
    assert e2 >= 230, f"E2 at code {e2}, near the end of the range expected"
    phase = driver.lane.sampling_phase_ps(0, result["codes"]["sdl"], result["codes"]["deskew"][0])
    assert abs(phase - UI_PS / 2) <= 20, f"bit 0 samples {phase - UI_PS / 2:+.1f} ps from its eye's middle"


@cocotb.test()
async def lone_edge_centres_half_a_ui_away(dut):
    """A line whose range holds one data edge: the lone-edge flag, and the centre half a UI on."""
    span = 100.0
    lane = Lane(LaneParameters(seed=21, sdl_span_ps=span))
    # the edge a quarter of the way up the line, so the centre lies past it
    target = lane.strobe_delay_ps(40, 32) - lane.p.dq_skew_ps[0]
    path = lane.p.path_ps + (math.ceil(target / UI_PS) * UI_PS - target)
    ui_units = round(UI_PS / span * (1.0 - 128.0 / 383.0) * 4096)
    parameters = LaneParameters(seed=21, sdl_span_ps=span, path_ps=path)
    driver = await start(dut, parameters)
    await write(dut, UI_UNITS, ui_units)
    result = await train(dut, driver)
    log_training(dut, result)
    assert result["done"], f"training failed with flags {result['flags']}"
    assert result["flags"] == ["lone_edge"], f"flags {result['flags']}, lone_edge expected"
    for bit in range(BITS):
        phase = driver.lane.sampling_phase_ps(bit, result["codes"]["sdl"], result["codes"]["deskew"][bit])
        assert abs(phase - UI_PS / 2) <= 20, f"bit {bit} samples {phase - UI_PS / 2:+.1f} ps from its eye's middle"


@cocotb.test()
async def clock_pattern_1010_turns_the_deskew_sign(dut):
    """The same lane on 0101 and on 1010: E2's kind flips, the deskew loops converge both ways."""
    kinds = {}
    for inverted in (False, True):
        parameters = LaneParameters.scattered(16, inverted_clock_pattern=inverted)
        if inverted:
            dut.rst_n.value = 0
            for _ in range(3):
                await FallingEdge(dut.clk)
            driver.lane = Lane(parameters)
            dut.rst_n.value = 1
            for _ in range(4):
                await FallingEdge(dut.clk)
        else:
            driver = await start(dut, parameters)
        result = await train(dut, driver)
        log_training(dut, result)
        assert result["done"], f"pattern {'1010' if inverted else '0101'}: flags {result['flags']}"
        kinds[inverted] = await read(dut, EDGE_KINDS)
        for bit in range(BITS):
            phase = driver.lane.sampling_phase_ps(bit, result["codes"]["sdl"], result["codes"]["deskew"][bit])
            assert abs(phase - UI_PS / 2) <= 20, (
                f"pattern {'1010' if inverted else '0101'}: bit {bit} samples "
                f"{phase - UI_PS / 2:+.1f} ps from its eye's middle")
    parked = {inverted: (value >> 1) & 1 if value >> 2 & 1 else value & 1 for inverted, value in kinds.items()}
    assert parked[False] != parked[True], f"the parked edge's kind did not flip: {kinds}"


@cocotb.test()
async def retrain_after_an_odd_slip_gives_the_same_codes(dut):
    """Train, force every slip odd, train again without reset: every code within one.

    Both trainings start from the same codes and draw the same noise and jitter, so that the
    old slip is the only difference between them.
    """
    parameters = LaneParameters.scattered(17)
    driver = await start(dut, parameters)

    # one read first, so that both trainings find the write sides out of reset and draw the
    # same noise and jitter in the same cycles, and only the slips differ
    driver.read(Burst(ALIGN_BURST))
    for _ in range(40):
        await FallingEdge(dut.clk)
    driver.lane.rng = random.Random(parameters.seed)
    first = await train(dut, driver)
    log_training(dut, first)
    assert first["done"], f"first training failed: {first['flags']}"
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

    driver.lane.rng = random.Random(parameters.seed)
    second = await train(dut, driver)
    log_training(dut, second)
    assert second["done"], f"retraining failed: {second['flags']}"
    for key in ("code_r", "code_f", "deskew", "slip"):
        for bit in range(BITS):
            a, b = first["codes"][key][bit], second["codes"][key][bit]
            assert abs(a - b) <= 1, f"{key}[{bit}] {a} then {b}"
    for key in ("sdl", "trim"):
        a, b = first["codes"][key], second["codes"][key]
        assert abs(a - b) <= 1, f"{key} {a} then {b}"


async def set_codes(dut, parameters):
    """Codes of a trained lane written through the registers, so the reads need no training."""
    lane = Lane(parameters)
    best = min(range(256), key=lambda code: abs(lane.sampling_phase_ps(0, code, 32) - UI_PS / 2))
    await write(dut, SDL, best)
    for bit in range(BITS):
        await write(dut, CODE_R + bit, round(trip_code(parameters.vavg_v, parameters.offset_r_v[bit])))
        await write(dut, CODE_F + bit, round(trip_code(parameters.vavg_v, parameters.offset_f_v[bit])))
        deskew = min(range(64), key=lambda code: abs(lane.sampling_phase_ps(bit, best, code) - UI_PS / 2))
        await write(dut, DESKEW + bit, deskew)


def check_reads(driver, bursts, latency, words_per_burst):
    """Every burst's words in every bit, at its fixed latency after the gate opened."""
    received = dict(driver.received)
    checked = 0
    for n, (burst, opened) in enumerate(zip(bursts, driver.burst_cycles)):
        for w in range(words_per_burst):
            cycle = opened + latency + w + OUTPUT_CYCLES
            got = received.get(cycle)
            assert got is not None, (
                f"burst {n}: no word {w} at cycle {cycle} ({latency + w} after the gate opened); "
                f"words came at {[c - opened for c in received if 0 <= c - opened < 40]}")
            expected = sum(b << k for k, b in enumerate(burst.data[16 * w:16 * w + 16]))
            for bit in range(BITS):
                assert got[bit] == expected, (
                    f"burst {n} word {w} bit {bit}: {got[bit]:#06x}, {expected:#06x} expected")
            checked += 1
    return checked


@cocotb.test()
async def bursts_at_every_lead_arrive_whole_at_a_fixed_latency(dut):
    """Lone and back-to-back BL16 and BL32 reads at every lead 8 to 23 (every slip, which covers
    every divider start state): each bit's data in the right word, all bits in one cycle,
    fixed latency."""
    parameters = LaneParameters.scattered(18)
    driver = await start(dut, parameters)
    await set_codes(dut, parameters)
    sequence = prbs(7, 6, 0x7F, 127 * 8)

    # the write sides leave reset on their first two ck1 edges, so one read is lost after reset
    driver.read(Burst(sequence[:16]))
    for _ in range(40):
        await RisingEdge(dut.clk)
    await write(dut, FIFO_FLAGS, 3)
    checked = 0
    for bl32 in (0, 1):
        await write(dut, CTRL, bl32 << 1)
        length = 32 if bl32 else 16
        for slip in range(16):
            lead = slip + DROPPED_SAMPLES
            for bit in range(BITS):
                await write(dut, SLIP + bit, slip)
            driver.received.clear()
            driver.burst_cycles.clear()
            bursts = []
            # one lone read, then three back to back
            for n in range(4):
                offset = (slip * 4 + n) * length % 127
                bursts.append(Burst(sequence[offset:offset + length], lead=lead, filler_seed=slip * 8 + n))
            driver.read(bursts[0])
            for _ in range(40):
                await RisingEdge(dut.clk)
            for burst in bursts[1:]:
                driver.read(burst)
            for _ in range(80):
                await RisingEdge(dut.clk)
            latency = await read(dut, READ_LATENCY)
            checked += check_reads(driver, bursts, latency, length // 16)
    flags = await read(dut, FIFO_FLAGS)
    assert flags == 0, f"fifo flags {flags:#x} (overflow, late) after the reads"
    dut._log.info("%d burst words of 8 bits checked", checked)


@cocotb.test()
async def trained_lane_reads_prbs7_bursts_and_counts_errors(dut):
    """After training, PRBS7 bursts at the trained slip: no error in 64 bursts, one flipped bit
    counted as three by the self-synchronising checker."""
    parameters = LaneParameters.scattered(19)
    driver = await start(dut, parameters)
    result = await train(dut, driver)
    log_training(dut, result)
    assert result["done"], f"training failed: {result['flags']}"
    await write(dut, CTRL, 1 << 2 | 1 << 3)
    sequence = prbs(7, 6, 0x7F, 16 * 70)
    driver.received.clear()
    driver.burst_cycles.clear()
    bursts = [Burst(sequence[16 * n:16 * n + 16]) for n in range(64)]
    for burst in bursts:
        driver.read(burst)
    for _ in range(64 * 12 + 40):
        await RisingEdge(dut.clk)
    latency = await read(dut, READ_LATENCY)
    checked = check_reads(driver, bursts, latency, 1)
    errors = [await read(dut, PRBS_ERRORS + bit) for bit in range(BITS)]
    bits = await read(dut, PRBS_BITS_LOW) | await read(dut, PRBS_BITS_HIGH) << 16
    locked = await read(dut, PRBS_LOCKED)
    dut._log.info("%d bursts checked, prbs errors %s, bits %d, locked %#x", checked, errors, bits, locked)
    assert locked == 0xFF and errors == [0] * BITS, f"locked {locked:#x}, errors {errors}"
    assert bits >= 16 * 60, f"{bits} bits counted"

    flipped = list(sequence[16 * 64:16 * 65])
    flipped[7] ^= 1
    driver.read(Burst(flipped))
    driver.read(Burst(sequence[16 * 65:16 * 66]))
    for _ in range(40):
        await RisingEdge(dut.clk)
    errors = [await read(dut, PRBS_ERRORS + bit) for bit in range(BITS)]
    assert errors == [3] * BITS, f"errors {errors} after one flipped bit, 3 a bit expected"


@cocotb.test()
async def registers_write_read_and_override(dut):
    """Every setting reads back what was written, overrides reach the lane's codes, status reads."""
    parameters = LaneParameters.scattered(20)
    await start(dut, parameters)
    defaults = {WAIT_WORDS: 0x3B_A5, READ_LATENCY: READ_LATENCY_CYCLES, UI_UNITS: 1741,
                WATCHDOG: 64, STEP_TIMEOUT: 8191, ALIGN_PATTERN: sum(b << k for k, b in enumerate(ALIGN_BURST))}
    for address, value in defaults.items():
        got = await read(dut, address)
        assert got == value, f"register {address:#04x} resets to {got:#x}, {value:#x} expected"
    settings = {WAIT_WORDS: 0x1234, READ_LATENCY: 9, UI_UNITS: 0x1ABC, WATCHDOG: 0xBEEF,
                STEP_TIMEOUT: 0x0F0F, ALIGN_PATTERN: 0xA5C3}
    for address, value in settings.items():
        await write(dut, address, value)
        got = await read(dut, address)
        assert got == value, f"register {address:#04x} reads {got:#x} after writing {value:#x}"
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


def run(build_dir):
    from cocotb_tools.runner import get_runner

    build_dir = Path(build_dir)
    runner = get_runner("icarus")
    runner.build(
        sources=[ROOT / "rtl" / name for name in RTL_FILES],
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


RTL_FILES = ["sdl_curve_pkg.sv", "sync_2ff.sv", "reset_sync.sv", "rx_fifo_wr.sv", "rx_fifo.sv",
             "dac_loop.sv", "prbs_check.sv", "train_seq.sv", "rx_regs.sv", "bogrel_rx_ctrl.sv"]


if __name__ == "__main__":
    from cocotb_tools.runner import get_results

    results = run(ROOT / "build" / "logic" / "bogrel_rx_ctrl")
    total, failed = get_results(results)
    print(f"bogrel_rx_ctrl: {total - failed} passed, {failed} failed of {total}")
    sys.exit(1 if failed else 0)
