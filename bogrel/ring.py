"""Ring mode of the replica line: the divided ring period at the logic's codes and the line's span."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .delay import BIT_EDGE, bit_steps
from .measure import crossings
from .spice import Corner, SpiceError, deck_prelude, read_wrdata, run

DIVIDE = 16
HELD = 128

# run timing
# the bias starts with every node at zero and settles within 1 % in 3.4 ns at every corner
START_WAIT = 4e-9
# after a code step the ring period is within 1 ps of its settled value in 3 ns at
# ss_105c (0 to 255 is the slowest step), so every count waits that long
WAIT = 3e-9
# ring periods at codes 0 and 255 with a tenth added, and a held code lies under the
# chord between them; a corner not listed takes the longest, those of ss_105c
PERIOD_BOUNDS = {"tt": (0.67e-9, 1.11e-9), "ss_105c": (0.9e-9, 1.36e-9),
                 "ss_m20c_rlo": (0.78e-9, 1.13e-9), "ff_m20c": (0.53e-9, 0.92e-9)}
SLOWEST = "ss_105c"
# a window holds three rising edges of the ring wherever its phase falls
WINDOW_PERIODS = 3.0
# the ring periods at the held code, before the steps and after them
HELD_TOLERANCE = 2e-3
RING_START = 100e-12

STEP = 1e-12
MAX_STEP = 2e-12


def codes_in_order(held: int = HELD) -> list[int]:
    """The logic's order: the held code, 0, 255 and the held code again."""
    if not 0 <= held <= 255:
        raise ValueError(f"held code {held} does not fit 8 bits")
    return [held, 0, 255, held]


def period_bound(code: int, corner: str = SLOWEST) -> float:
    low, high = PERIOD_BOUNDS.get(corner, PERIOD_BOUNDS[SLOWEST])
    return low + (high - low) * code / 255


def schedule(codes, corner: str = SLOWEST) -> tuple[np.ndarray, np.ndarray, float]:
    """Code-change times, the start of each count window and the run's end."""
    changes, windows, time = [], [], 0.0
    for k, code in enumerate(codes):
        settle = START_WAIT if k == 0 else WAIT
        if k:
            changes.append(time)
        windows.append(time + settle)
        time += settle + WINDOW_PERIODS * period_bound(code, corner)
    return np.array(changes), np.array(windows), time


def code_sources(codes, changes, vdd: float) -> str:
    """biasdac8's code bits, stepping through codes at the change times."""
    lines = []
    for k, points in enumerate(bit_steps(codes, changes, 8)):
        pwl = " ".join(f"{time * 1e12:.1f}p {vdd * bit:.4f}" for time, bit in points)
        lines.append(f"Vb{k} b{k} 0 pwl({pwl})")
    return "\n".join(lines) + "\n"


def ring_deck(corner: Corner, codes, changes, stop: float, max_step: float = MAX_STEP) -> str:
    """biasdac8, the replica line, the deskew replica and scale_ring, wired as in strobe_path with
    the gate shut, the ring enabled and the bias code stepped.

    strobe_path's receiver, gate and mission line sit still in ring mode and would
    double the run's cost, so the deck holds only the ring's blocks.
    """
    vdd = corner.vdd
    text = deck_prelude(corner, "replica line and deskew replica in ring mode over stepped bias codes")
    text += f"""Vdd vdd 0 {vdd}
Vopen open 0 0
Vring ring_en 0 pwl(0 0 {RING_START * 1e12:g}p 0 {(RING_START + BIT_EDGE) * 1e12:g}p {vdd})
"""
    text += code_sources(codes, changes, vdd)
    text += """
Xbias b0 b1 b2 b3 b4 b5 b6 b7 vbp vbn vdd 0 biasdac8
Xsdl_open open_in opened vbp vbn vdd 0 sdl
Xinv_open opened shut vdd 0 deskew_replica
Xring open shut ring_en open_in ring_div vdd 0 scale_ring
Cring_div ring_div 0 {1f*cscale}
"""
    # every node starts at zero, because the operating point of the stopped ring failed at
    # tt; gear, because trap rang on the static nodes once the ring ran
    text += ".option method=gear abstol=1e-10 rshunt=1e9\n"
    text += (f".control\ntran {STEP * 1e12:g}p {stop * 1e12:.0f}p 0 {max_step * 1e12:g}p uic\n"
             "wrdata ring.dat v(shut) v(ring_div)\nquit\n.endc\n.end\n")
    return text


# measurement

def ring_period(time, wave, level: float, start: float, stop: float) -> float:
    """The ring's last whole period between start and stop, from its rising edges."""
    if not start < stop:
        raise ValueError("a window must end after it starts")
    edges = crossings(time, wave, level, "rising")
    edges = edges[(edges > start) & (edges < stop)]
    if edges.size < 3:
        raise SpiceError(f"{edges.size} ring edges from {start * 1e9:.2f} to {stop * 1e9:.2f} ns, "
                         "3 needed")
    periods = np.diff(edges[-3:])
    if abs(periods[1] - periods[0]) > HELD_TOLERANCE * periods[1]:
        raise SpiceError(f"ring periods {np.round(periods * 1e12, 2)} ps: not settled")
    return float(periods[1])


def divider_levels(time, ring_wave, divided_wave, level: float) -> np.ndarray:
    """Ring periods in each whole level of the divided output, which must be DIVIDE / 2."""
    ring_edges = crossings(time, ring_wave, level, "rising")
    divided_edges = crossings(time, divided_wave, level, "both")
    counts = np.array([np.count_nonzero((ring_edges > begin) & (ring_edges <= end))
                       for begin, end in zip(divided_edges[:-1], divided_edges[1:])])
    if counts.size == 0:
        raise SpiceError("the divided output shows no whole level in the run")
    if np.any(counts != DIVIDE // 2):
        raise SpiceError(f"divided levels of {counts} ring periods, {DIVIDE // 2} expected")
    return counts


def line_span(period_code0: float, period_code255: float, divide: int = DIVIDE) -> float:
    """The line's span from the divided periods: a ring period is twice the loop delay."""
    values = np.array([period_code0, period_code255], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"periods must be positive numbers, not {values}")
    if divide < 1:
        raise ValueError(f"divide ratio {divide}")
    if period_code255 <= period_code0:
        raise ValueError("code 255 must give the longer period")
    return float(period_code255 - period_code0) / (2 * divide)


def span_error_pct(ring_span: float, curve_span: float) -> float:
    for name, value in (("ring span", ring_span), ("curve span", curve_span)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, not {value}")
    return 100 * abs(ring_span - curve_span) / curve_span


@dataclass
class RingPeriods:
    """Divided periods (s) at each code of the run, the line's span from codes 0 and 255, and the
    shortest divided level."""
    codes: list
    divided: list
    span: float
    level_min: float

    def at(self, code: int) -> float:
        return self.divided[self.codes.index(code)]


def ring_periods(corner: Corner, folder: Path, codes=None, check_divider: bool = True) -> RingPeriods:
    """The ring's divided period at each code in turn, in one transient.

    A divided period is DIVIDE ring periods, since every level of the divided output
    holds DIVIDE / 2 of them, which the run checks wherever a whole level falls. The
    ring's own period settles within the window, where the divided output would take
    up to 20 ns a period. A run too short for a whole divided level leaves the
    divider's check out (check_divider False).
    """
    codes = codes_in_order() if codes is None else list(codes)
    if 0 not in codes or 255 not in codes:
        raise ValueError("the span needs codes 0 and 255")
    changes, windows, stop = schedule(codes, corner.name)
    folder = Path(folder)
    (folder / "ring.dat").unlink(missing_ok=True)
    run(ring_deck(corner, codes, changes, stop), folder, "ring")
    data = read_wrdata(folder / "ring.dat", 2)
    time, ring_wave, divided_wave = data[:, 0], data[:, 1], data[:, 2]
    if time[-1] < 0.999 * stop:
        raise SpiceError(f"{folder}: run stopped at {time[-1] * 1e9:.2f} ns of {stop * 1e9:.2f} ns")
    level = corner.vdd / 2
    if check_divider:
        settled = time > windows[0]
        divider_levels(time[settled], ring_wave[settled], divided_wave[settled], level)

    ends = np.append(changes, stop)
    periods = [ring_period(time, ring_wave, level, start, end) for start, end in zip(windows, ends)]
    divided = [DIVIDE * period for period in periods]
    if codes[0] == codes[-1] and abs(divided[-1] - divided[0]) > HELD_TOLERANCE * divided[0]:
        raise SpiceError(f"code {codes[0]} gave {divided[0] * 1e9:.4f} ns before the steps and "
                         f"{divided[-1] * 1e9:.4f} ns after them: the bias had not settled")
    span = line_span(divided[codes.index(0)], divided[codes.index(255)])
    return RingPeriods(codes, divided, span, min(divided) / 2)


def bench_figures(corner: Corner, folder: Path, curve_span: float) -> dict:
    """Ring figures for the delay bench, against the span of its curve (code 255 less code 0, s)."""
    if not np.isfinite(curve_span) or curve_span <= 0:
        raise ValueError(f"curve span must be a positive number, not {curve_span}")
    found = ring_periods(corner, Path(folder))
    return {"ring_t0_ns": found.at(0) * 1e9, "ring_t255_ns": found.at(255) * 1e9,
            "ring_t_held_ns": found.divided[-1] * 1e9, "ring_span_ps": found.span * 1e12,
            "ring_span_error_pct": span_error_pct(found.span, curve_span),
            "ring_level_min_ns": found.level_min * 1e9}
