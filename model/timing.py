"""Where each slice samples: the anchor run's settled clock phase against the data, moved by the
delay line's and the deskew's differences from the anchor's probe codes, plus the aperture."""

import numpy as np

from .curves import Curves, at_code

UI = 125e-12
PERIOD = 2 * UI
TOGGLING_CYCLES = 6
CLOCKS = {"r": "clk", "f": "clkb"}
# the anchor's phase and its edge list must agree this closely
PHASE_TOLERANCE = 2e-12


def wrap(value, period=PERIOD):
    """value folded into [-period/2, period/2)."""
    return (value + period / 2) % period - period / 2


def anchor_delay(curves: Curves) -> float:
    """Delay from a data bit's start at the DRAM source to the clk crossing of the strobe edge
    sent with it, at the anchor's probe codes.

    The whole number of strobe periods comes from the burst's first clk edge, which the
    first toggling strobe edge makes; the fraction from the circular mean of the settled edges.
    """
    anchor = curves.anchor
    if anchor is None:
        raise ValueError("the curves hold no anchor run")
    settled = anchor.clk[0] - anchor.first_cycle["clk"][0]
    since = settled - (anchor.first_bit - TOGGLING_CYCLES * PERIOD)
    error = wrap(since - anchor.clk_phase)
    if abs(error) > PHASE_TOLERANCE:
        raise ValueError(f"anchor: first clk edge is {error * 1e12:.1f} ps off the settled phase")
    return since - error


def clock_delay(curves: Curves, side, sdl_code, deskew_code) -> float:
    """From the data bit's start at the source to the slice's clock crossing, at these codes."""
    if side not in CLOCKS:
        raise ValueError(f"side must be 'r' or 'f', not {side!r}")
    anchor = curves.anchor
    base = anchor_delay(curves) + (anchor.duty_error if side == "f" else 0.0)
    skew = curves.deskew[CLOCKS[side]]
    line = at_code(curves.sdl, sdl_code) - at_code(curves.sdl, anchor.sdl_code)
    bank = at_code(skew, deskew_code) - at_code(skew, anchor.deskew_code)
    return float(base + line + bank)


def instants(curves: Curves, side, sdl_code, deskew_code, edges_times):
    """Sampling instants of a slice for the data bit starts (at the source) that its strobe
    edges are sent with: rising strobe edges for slice R, falling ones for slice F."""
    edges_times = np.asarray(edges_times, dtype=float)
    return edges_times + clock_delay(curves, side, sdl_code, deskew_code) + curves.aperture

