"""dqs_rx offset trim: trip code by bisection at held codes, trim span and mismatch seeds."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import calibrate
from .delay import bit_sources, supplies
from .spice import Corner, SpiceError, deck_prelude, note, run

TRIM_CODES = 64
TRIM_MID = 32
# signoff runs a command bench on one core, so its runs go one at a time
WORKERS = 1

# mismatch
SIGMA = 12e-3
SEEDS = 32
FIRST_SEED = 1
SWEEP_SPAN = 0.3
SWEEP_STEP = 0.25e-3
COARSE_STEP = 2e-3
FINE_CELLS = 9
MONITOR_LOAD = 1e-15


@dataclass
class Receiver:
    corner: Corner
    folder: Path
    dvt_t: float = 0.0
    dvt_c: float = 0.0

    def instance(self) -> str:
        # no dqs_gate on out: its latch is bistable while ck sits near mid-supply, and the
        # dc sweep through the trip then failed to converge at ss_m20c_rlo
        return (f"Xfix vddq_en vfix vddq vdd vss vfix\n"
                f"Xrx dqs_t dqs_c vfix cal t0 t1 t2 t3 t4 t5 out mon en vdd vss dqs_rx "
                f"dvt_t={self.dvt_t:.6f} dvt_c={self.dvt_c:.6f}\n"
                f"Cmon mon vss {{{MONITOR_LOAD * 1e15:g}f*cscale}}\n")

    def static_deck(self, code: int, cal: bool) -> str:
        vdd = self.corner.vdd
        text = deck_prelude(self.corner, "dqs_rx held trim code") + supplies(self.corner)
        text += f"Ven en 0 {vdd}\nVfixen vddq_en 0 {vdd if cal else 0}\nVcal cal 0 {vdd if cal else 0}\n"
        text += bit_sources("t", code, 6, vdd)
        text += self.instance()
        return text

    def decides_high(self, code: int) -> bool:
        """dqs_rx trim monitor on vfix (cal=1) at a held trim code, as the trim loop reads it."""
        vdd = self.corner.vdd
        text = self.static_deck(code, cal=True)
        text += "Rpad_t dqs_t vss {40*rscale}\nRpad_c dqs_c vss {40*rscale}\n"
        text += (".control\nop\nlet held_out = v(out)\nlet held_mon = v(mon)\nlet held_vfix = v(vfix)\n"
                 "print held_out held_mon held_vfix\n.endc\n.end\n")
        values = run(text, self.folder / f"hold{code:02d}", "hold", ("held_out", "held_mon", "held_vfix"))
        return held_level(values["held_mon"], values["held_out"], vdd, code)

    def sweep_trip(self, code: int, levels, name: str) -> float:
        """dqs_t level at which the output first crosses mid-supply, swept through levels in order.

        Evenly spaced levels are a plain dc sweep of dqs_t. Otherwise the sweep steps an
        index source, and a behavioural source in series with dqs_t's own source adds
        each level's offset from the first, so that one sweep can take coarse steps up
        to the flip and fine ones across it. The behavioural source is zero at the
        first level: driving dqs_t from it alone left the first operating point
        without a solution at ss_105c.
        """
        levels = np.asarray(levels, dtype=float)
        if levels.ndim != 1 or levels.size < 2 or np.any(np.diff(levels) <= 0):
            raise ValueError("sweep levels must rise")
        vdd = self.corner.vdd
        middle = self.corner.vddq / 4
        steps = np.diff(levels)
        text = self.static_deck(code, cal=False)
        text += f"Vc dqs_c 0 {middle}\n"
        if np.allclose(steps, steps[0], rtol=0, atol=1e-9):
            text += f"Vt dqs_t 0 {levels[0]:.5f}\n"
            text += f".control\ndc vt {levels[0]:.5f} {levels[-1]:.5f} {steps[0]:.5f}\n"
        else:
            table = ", ".join(f"{k}, {level - levels[0]:.8f}" for k, level in enumerate(levels))
            text += (f"Vt dqs_t offset {levels[0]:.8f}\nVindex index 0 0\n"
                     f"Boffset offset 0 v = pwl(v(index), {table})\n")
            text += f".control\ndc vindex 0 {levels.size - 1} 1\n"
        text += (f"meas dc vtrip find v(dqs_t) when v(out)={vdd / 2:.4f} cross=1\n"
                 "print vtrip\n.endc\n.end\n")
        return run(text, self.folder / f"sweep{code:02d}", name, ("vtrip",))["vtrip"]

    def trip_voltage(self, code: int) -> float:
        """Differential input (dqs_t - dqs_c) at which the output flips, cal=0, held code.

        The levels are those of one sweep in SWEEP_STEP steps over SWEEP_SPAN. A coarse
        sweep finds the flip, and a second one steps coarsely up to it and then
        takes every fine level across it, so that it reads the flip that the whole
        fine sweep would. A flip outside that window falls back to the whole sweep.
        """
        middle = self.corner.vddq / 4
        grid = round(middle - SWEEP_SPAN / 2, 5) + SWEEP_STEP * np.arange(round(SWEEP_SPAN / SWEEP_STEP) + 1)
        stride = round(COARSE_STEP / SWEEP_STEP)
        coarse = self.sweep_trip(code, grid[::stride], "coarse")
        below = int(np.searchsorted(grid, coarse)) - 1
        low = max(0, (below - FINE_CELLS) // stride * stride)
        high = min(grid.size - 1, below + FINE_CELLS + 1)
        levels = np.concatenate([grid[:low:stride], grid[low:high + 1]])
        try:
            vtrip = self.sweep_trip(code, levels, "fine")
            inside = grid[low + 1] <= vtrip <= grid[high - 1]
        except SpiceError:
            inside = False
        if not inside:
            note(f"dqs_rx trim code {code}: the flip lies outside the fine window, whole sweep run")
            vtrip = self.sweep_trip(code, grid, "sweep")
        trip = vtrip - middle
        if not -SWEEP_SPAN / 2 < trip < SWEEP_SPAN / 2:
            raise SpiceError(f"trip voltage {trip * 1e3:.1f} mV at code {code} lies outside the sweep")
        return trip


def held_level(monitor: float, out: float, vdd: float, code: int) -> bool:
    """Logic level of the trim monitor, which must agree with the receiver's output.

    Next to the trip code the mirror stage can hold i1 near mid-supply, where the
    output and the monitor, which trip at different levels, may read apart. Only
    a disagreement with both at the rails is an error.
    """
    between = False
    for name, level in (("trim monitor", monitor), ("output", out)):
        if not -0.05 * vdd < level < 1.05 * vdd:
            raise SpiceError(f"dqs_rx {name} {level:.3f} V at trim code {code} is off the rails")
        if 0.2 * vdd < level < 0.8 * vdd:
            note(f"dqs_rx {name} {level:.3f} V at trim code {code} sits between the rails")
            between = True
    if (monitor > vdd / 2) != (out > vdd / 2) and not between:
        raise SpiceError(f"dqs_rx trim monitor {monitor:.3f} V and output {out:.3f} V disagree "
                         f"at trim code {code}")
    return monitor > vdd / 2


def bisect_trip(decides_high, low: int = 0, high: int = TRIM_CODES - 1) -> float:
    """Fractional trip code: half a code below the lowest code that decides high.

    The output must be low at the lowest code and high at the highest, else the
    trim can't cancel the offset and SpiceError is raised.
    """
    if decides_high(low):
        raise SpiceError(f"output high already at code {low}: offset beyond the trim range")
    if not decides_high(high):
        raise SpiceError(f"output low still at code {high}: offset beyond the trim range")
    while high - low > 1:
        middle = (low + high) // 2
        if decides_high(middle):
            high = middle
        else:
            low = middle
    return high - 0.5


def trim_trip(corner: Corner, folder: Path, dvt_t: float, dvt_c: float) -> dict:
    """Trip code by bisection on vfix, trim step, held code, offset and residual (V)."""
    receiver = Receiver(corner, Path(folder), dvt_t, dvt_c)
    trip = bisect_trip(receiver.decides_high)
    held = calibrate.rounded_mean([trip - 0.5, trip + 0.5])
    below, above = int(trip - 0.5), int(trip + 0.5)
    v_below, v_above = receiver.trip_voltage(below), receiver.trip_voltage(above)
    step = v_below - v_above
    if step <= 0:
        raise SpiceError(f"trim step {step * 1e3:.2f} mV at code {below} is not positive")
    residual = v_below if held == below else v_above
    return {"trip": trip, "held": held, "step": step, "residual": residual}


def lane_trim_trip(corner: Corner, folder: Path, dvt: dict) -> tuple[float, float]:
    """Trip trim code and trim step (V) for the lane's receiver pair offsets."""
    found = trim_trip(corner, folder, dvt["rx_t"], dvt["rx_c"])
    return found["trip"], found["step"]


def rx_offset(corner: Corner, folder: Path, dvt_t: float, dvt_c: float) -> float:
    """Input-referred offset (V) with the trim at mid code."""
    return Receiver(corner, Path(folder), dvt_t, dvt_c).trip_voltage(TRIM_MID)


def trim_limits(corner: Corner, folder: Path) -> tuple[float, float]:
    """Offsets that the lowest and the highest trim codes cancel."""
    receiver = Receiver(corner, Path(folder))
    return receiver.trip_voltage(0), receiver.trip_voltage(TRIM_CODES - 1)


def span_short(low: float, high: float) -> float:
    """Shorter side of the trim span, from the offsets that codes 63 (low) and 0 (high) cancel."""
    try:
        low, high = float(low), float(high)
    except (TypeError, ValueError):
        raise ValueError(f"trim span ends {low!r} and {high!r} are not numbers") from None
    if not (np.isfinite(low) and np.isfinite(high)):
        raise ValueError(f"trim span ends {low} and {high} are not numbers")
    if not low < 0 < high:
        raise ValueError(f"trim span {low * 1e3:.1f} to {high * 1e3:.1f} mV does not straddle zero")
    return min(-low, high)


def seed_offsets(seeds: int = SEEDS) -> list[tuple[float, float]]:
    """Fixed draws of the two input-device threshold offsets, one generator per seed."""
    return [tuple(SIGMA * np.random.default_rng(FIRST_SEED + k).standard_normal(2)) for k in range(seeds)]


def seed_trim(corner: Corner, folder: Path, dvt_t: float, dvt_c: float) -> tuple[float, bool]:
    """Offset at mid code, and whether the trim ends bracket it (low at code 0, high at 63)."""
    receiver = Receiver(corner, Path(folder), dvt_t, dvt_c)
    offset = receiver.trip_voltage(TRIM_MID)
    inside = not receiver.decides_high(0) and receiver.decides_high(TRIM_CODES - 1)
    return offset, inside


def offset_figures(offsets, inside) -> tuple[int, float]:
    """Seeds whose offset the trim can't cancel, and the largest offset magnitude."""
    offsets = np.asarray(offsets, dtype=float)
    inside = np.asarray(inside, dtype=bool)
    if offsets.size == 0 or offsets.shape != inside.shape or not np.all(np.isfinite(offsets)):
        raise ValueError("offsets and range flags must be numbers, one of each a seed")
    return int(np.count_nonzero(~inside)), float(np.max(np.abs(offsets)))


def seed_figures(corner: Corner, folder: Path, seeds: int = SEEDS, workers: int = WORKERS) -> dict:
    draws = seed_offsets(seeds)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = list(pool.map(lambda k: seed_trim(corner, Path(folder) / f"seed{k:02d}", *draws[k]),
                              range(seeds)))
    offsets = [offset for offset, _ in found]
    inside = [flag for _, flag in found]
    outside, largest = offset_figures(offsets, inside)
    return {"offsets": offsets, "inside": inside, "outside": outside, "largest": largest}


def bench_figures(corner: Corner, work: Path, dvt_t: float, dvt_c: float) -> dict:
    """The receiver's figures for the delay bench: trim on the lane seed, trim span, seeds."""
    found = trim_trip(corner, work / "trim", dvt_t, dvt_c)
    at_bottom, at_top = trim_limits(corner, work / "limits")
    seeds = seed_figures(corner, work / "seeds")
    with open(work / "seeds.txt", "w") as log:
        log.write("seed offset_mv inside\n")
        for k, (offset, inside) in enumerate(zip(seeds["offsets"], seeds["inside"])):
            log.write(f"{k} {offset * 1e3:.2f} {int(inside)}\n")
    return {"trim_code": found["held"], "trim_step_mv": found["step"] * 1e3,
            "trim_residual_mv": abs(found["residual"]) * 1e3,
            "trim_span_low_mv": at_top * 1e3, "trim_span_high_mv": at_bottom * 1e3,
            "trim_span_short_mv": span_short(at_top, at_bottom) * 1e3,
            "trim_out_of_range": seeds["outside"], "trim_offset_max_mv": seeds["largest"] * 1e3,
            "trim_seeds": len(seeds["offsets"])}
