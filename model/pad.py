"""The receiver pad's voltage, superposed from the measured step responses of the three lines."""

import numpy as np

from .curves import Curves

UI = 125e-12
# the victim is line 2, so aggressor_bits = (bits of line 1, bits of line 3)
AGGRESSORS = ("aggressor_1", "aggressor_3")


def step_at(curves: Curves, line: str, since):
    """Pad response (V above rest) `since` seconds after a rising step of `line`'s source.

    Before the first stored sample the response is taken as zero and after the last as
    settled, so the stored span must cover the line's delay and its settling.
    """
    pulses = curves.pulses
    response = pulses.line(line)
    since = np.asarray(since, dtype=float)
    index = (since - pulses.start) / pulses.step
    value = np.interp(index, np.arange(response.size), response)
    return np.where(index < 0, 0.0, value)


def transitions(bits, data_start, ui=UI):
    """Edge times and signed level changes of bits sent from data_start, idle low around them."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a list of 0 and 1")
    levels = np.concatenate([[0.0], bits, [0.0]])
    change = np.diff(levels)
    moved = np.flatnonzero(change)
    return data_start + moved * ui, change[moved]


def line_wave(curves: Curves, line: str, bits, data_start, times, ui=UI):
    times = np.asarray(times, dtype=float)
    edges, change = transitions(bits, data_start, ui)
    out = np.zeros_like(times)
    for edge, sign in zip(edges, change):
        out += sign * step_at(curves, line, times - edge)
    return out


def wave(curves: Curves, victim_bits, aggressor_bits, data_start, times, ui=UI):
    """Pad voltage at `times` for bits sent from data_start on the victim and both aggressors.

    Every line idles low before and after its bits, as the bench DRAM sends a burst.
    """
    if len(aggressor_bits) != 2:
        raise ValueError("aggressor_bits must hold the bits of line 1 and of line 3")
    total = curves.pulses.rest + line_wave(curves, "victim", victim_bits, data_start, times, ui)
    for line, bits in zip(AGGRESSORS, aggressor_bits):
        total = total + line_wave(curves, line, bits, data_start, times, ui)
    return total


def pulse(curves: Curves, line: str, since, ui=UI):
    """Response to a single 1 of one UI on `line`, `since` seconds after its start."""
    since = np.asarray(since, dtype=float)
    return step_at(curves, line, since) - step_at(curves, line, since - ui)
