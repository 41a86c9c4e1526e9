import json
import os
import sys
from pathlib import Path

import cocotb
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(Path(__file__).resolve().parent), str(ROOT)]

from lane_standin import CLK_PS, History  # noqa: E402
from model.curves import load  # noqa: E402
from model.lane import LaneModel  # noqa: E402
from test_bogrel_rx_ctrl import (BITS, CENTRE_PS, EDGE_CODES, EDGE_KINDS, KINDS, LOOP_START,  # noqa: E402
                                 READ_LATENCY, REFDAC_START, RING_COUNT_0, RING_COUNT_255, STEPS, TABLE_SPAN,
                                 check_bl16_and_bl32_reads, check_centred, check_done,
                                 check_mean_of_last_reversals, eye_errors, log_training, loop_trace, read, record,
                                 start_lane, timed, train)

FIXTURE = ROOT / "tests" / "cases" / "curves_tt.json"
SEED = 2027

# the ring counts 32 divided periods, and one UI is this over their difference in table units
RING_PERIODS = 32
SCALE_DIVIDEND = 174528

TRACED = ("code_r", "code_f", "deskew", "sdl", "trim", "step")


def curves_path():
    return Path(os.environ.get("BOGREL_CURVES", FIXTURE))


def model_lane(path, **options):
    return LaneModel(load(path), bits=BITS, seed=SEED, **options)


async def start_model(dut, lane):
    driver = await start_lane(dut, lane)
    driver.history["step"] = History(0)
    cocotb.start_soon(driver.follow(dut.step, "step", int))
    return driver


def trace(history, begin, end):
    """Each code's value at the training's start and at every change up to its end, in ns from the start."""
    out = {}
    for key in TRACED:
        changes = history[key]
        points = [[0.0, changes.at(begin)]]
        for time, value in zip(changes.times, changes.values):
            if begin < time <= end:
                points.append([round((time - begin) * 1e-3, 3), value])
        if key == "step":
            points = [[t, STEPS[v] if v < len(STEPS) else v] for t, v in points]
        out[key] = points
    out["end"] = round((end - begin) * 1e-3, 3)
    return out


async def summary(dut, driver, result):
    """What the model and lane benches take from a training: codes, flags, time, edges, ring and trace."""
    edges = await read(dut, EDGE_CODES)
    kinds = await read(dut, EDGE_KINDS)
    found = bool(kinds >> 2 & 1)
    return {
        "done": result["done"],
        "failed": result["failed"],
        "status": result["status"],
        "flags": result["flags"],
        "bit_flags": result["bit_flags"],
        "codes": result["codes"],
        "cycles": result["cycles"],
        "training_us": round(result["cycles"] * CLK_PS * 1e-6, 3),
        "ui_units": result["ui_units"],
        "edges": {
            "E1": edges & 0xFF,
            "E2": edges >> 8 if found else None,
            "E1_kind": KINDS[kinds & 1],
            "E2_kind": KINDS[kinds >> 1 & 1] if found else None,
            "lone_centre_below": bool(kinds >> 3 & 1),
        },
        "ring_counts": [await read(dut, RING_COUNT_0), await read(dut, RING_COUNT_255)],
        "read_latency": await read(dut, READ_LATENCY),
        "eye_errors_ps": [round(float(e), 2) for e in eye_errors(driver, result["codes"])],
        "trace": trace(driver.history, result["begin"], result["end"]),
    }


@cocotb.test()
async def training_on_model(dut):
    """A full training from power-up around the lane model on one corner's curves, written as JSON.

    The outcome is the result here, so a failed training passes and its flags go in the JSON."""
    out = Path(os.environ["BOGREL_TRAINING_JSON"])
    path = curves_path()
    driver = await start_model(dut, model_lane(path))
    result = await train(dut, driver)
    log_training(dut, result)
    values = await summary(dut, driver, result)
    values["curves"] = str(path)
    out.write_text(json.dumps(values, indent=1))


def trip_code(curves, level, offset):
    """The fractional reference code at which a slice with `offset` trips on `level`."""
    return float(np.interp(level - offset, curves.refdac, np.arange(len(curves.refdac))))


@cocotb.test()
@timed
async def model_training_centres_every_bit_and_reads_arrive_whole(dut):
    """Full training of eight bits around the model on the tt fixture curves: every loop done and held
    at the mean of its last reversals, the codes at their trips (bit 0's measured), the ring counts of the
    measured periods, every bit within 5 ps of its eye's middle, and BL16 and BL32 reads whole."""
    path = curves_path()
    curves = load(path)
    driver = await start_model(dut, model_lane(path))
    result = await train(dut, driver)
    log_training(dut, result)
    record("training", {"cycles": result["cycles"], "done": result["done"]})
    check_done(result)
    trained = result["codes"]
    history = driver.history

    # every loop's codes as the lane saw them
    avg_from = history["sel"].changes(result["begin"], "avg")
    assert avg_from, "the inmux never selected vavg"
    vref_begin = avg_from[0]
    for bit in range(BITS):
        for key in ("code_r", "code_f"):
            values = [v[bit] for v in history[key].between(result["begin"], vref_begin)]
            check_mean_of_last_reversals(loop_trace(values, REFDAC_START), f"{key}[{bit}] offset")
            values = [v[bit] for v in history[key].between(vref_begin, result["end"])]
            check_mean_of_last_reversals(loop_trace(values), f"{key}[{bit}] VREF")
        values = [v[bit] for v in history["deskew"].between(result["begin"], result["end"])]
        check_mean_of_last_reversals(loop_trace(values, LOOP_START), f"deskew[{bit}]")
    values = history["trim"].between(result["begin"], result["end"])
    check_mean_of_last_reversals(loop_trace(values, LOOP_START), "trim")

    # every slice's codes at its trips, and bit 0's at the transistor lane's measured ones
    assert abs(trained["trim"] - curves.trim_trip) <= 2, (
        f"trim {trained['trim']} against the receiver's trip {curves.trim_trip:.1f}")
    p = driver.lane.p
    for bit in range(BITS):
        for key, offsets in (("code_r", p.offset_r_v), ("code_f", p.offset_f_v)):
            held = [v[bit] for v in history[key].between(result["begin"], vref_begin)][-1]
            ideal = trip_code(curves, curves.vfix, offsets[bit])
            assert abs(held - ideal) <= 2.5, f"{key}[{bit}] = {held} after the offset step, its trip {ideal:.1f}"
            ideal = trip_code(curves, curves.vavg, offsets[bit])
            assert abs(trained[key][bit] - ideal) <= 2.5, (
                f"{key}[{bit}] = {trained[key][bit]} against its trip {ideal:.1f} on vavg")
    for key, side in (("code_r", "r"), ("code_f", "f")):
        held = [v[0] for v in history[key].between(result["begin"], vref_begin)][-1]
        measured = curves.trip_codes[side]
        assert abs(held - measured) <= 2.5, f"{key}[0] = {held} after the offset step, {measured:.1f} measured"

    # the ring's counts and the scale from them
    counts = [await read(dut, RING_COUNT_0), await read(dut, RING_COUNT_255)]
    ideal = [RING_PERIODS * period * 1e12 / CLK_PS for period in curves.ring_periods]
    kinds = await read(dut, EDGE_KINDS)
    span_ps = (curves.sdl[-1] - curves.sdl[0]) * 1e12
    dut._log.info("ring counts %s against %s, UI_UNITS %d, the line's span %.1f ps", counts,
                  [round(c, 1) for c in ideal], result["ui_units"], span_ps)
    for count, expected in zip(counts, ideal):
        assert abs(count - expected) <= 2, f"ring counts {counts}, {[round(c, 1) for c in ideal]} expected"
    if kinds >> 2 & 1:
        expected = TABLE_SPAN * 125 / span_ps
        assert abs(result["ui_units"] / expected - 1) <= 0.04, (
            f"UI_UNITS {result['ui_units']} from E2 - E1, {expected:.0f} expected")
    else:
        assert abs(result["ui_units"] - SCALE_DIVIDEND / (counts[1] - counts[0])) <= 1, (
            f"UI_UNITS {result['ui_units']} from ring counts {counts}")
    assert driver.ring_faults == 0, f"the gate opened {driver.ring_faults} times within 2 cycles of ring_en"
    assert not driver.unasked, f"the gate opened at cycles {driver.unasked} with no read and no hold"
    errors = check_centred(driver, trained, CENTRE_PS)
    dut._log.info("eye errors %s ps", [round(float(e), 1) for e in errors])

    # reads at the trained codes
    await check_bl16_and_bl32_reads(dut, driver)


@cocotb.test()
@timed
async def model_offset_beyond_dac_range_times_out_with_its_flag(dut):
    """Slice R of bit 3 with 0.2 V more offset than the model gives it, which no reference code can
    cancel: the offset step times out with its flag and bit 3's, and the code rests at the DAC's end."""
    driver = await start_model(dut, model_lane(curves_path(), added_offset=(3, "r", 0.20)))
    result = await train(dut, driver)
    log_training(dut, result)
    assert result["failed"] and not result["done"], "training did not fail"
    assert result["flags"] == ["offset"], f"flags {result['flags']}, offset alone expected"
    assert result["bit_flags"] == 1 << 3, f"bit flags {result['bit_flags']:#06x}, bit 3's slice R expected"
    assert result["codes"]["code_r"][3] == 0, f"code_r[3] = {result['codes']['code_r'][3]}, 0 expected"


def run(build_dir):
    """Every case here but the benches' training, on the fixture curves."""
    import train_on_model

    return train_on_model.simulate(build_dir, rf"^(?!.*\.{train_on_model.TRAINING_TEST}$)",
                                   {"BOGREL_CURVES": str(FIXTURE)})
