"""Peak-distortion analysis of the victim's pulse and the two crosstalk pulses, at the pad and at
the sampler inputs.

Bits are unipolar (a 0 sends nothing, as the bench DRAM's 0 V low does), so at a sampling
phase the worst 1 takes every negative cursor and the worst 0 every positive one, on the
victim and on each aggressor, which carry independent data. The pre-amp is taken as linear
for this analysis: its normalised step response filters the pulses, and its large-signal gain
between the pad's two settled levels scales the heights.
"""

from dataclasses import dataclass

import numpy as np

from . import pad, preamp
from .curves import Curves

UI = 125e-12
GRID = 0.5e-12
LINES = ("victim",) + pad.AGGRESSORS


@dataclass
class Eye:
    """Worst-case levels against the sampling phase, from a bit's start at the source (s)."""
    phase: np.ndarray
    high: np.ndarray
    low: np.ndarray
    isi_high: np.ndarray
    isi_low: np.ndarray
    gain: float = 1.0

    @property
    def height(self):
        """Largest opening (V), ISI and crosstalk included."""
        return float(np.max(self.high - self.low)) * self.gain

    @property
    def isi_height(self):
        return float(np.max(self.isi_high - self.isi_low)) * self.gain

    @property
    def best_phase(self):
        return float(self.phase[int(np.argmax(self.high - self.low))])

    def edges(self, level):
        """The widest span (start, end) of phases at which every 1 lies above `level` and every
        0 below it; None when the eye is shut there. A span that reaches the ends of the
        analysed two UI stops at them."""
        opened = (self.high > level) & (self.low < level)
        if not np.any(opened):
            return None
        changes = list(np.flatnonzero(np.diff(opened.astype(int))) + 1)
        spans = [(a, b) for a, b in zip([0] + changes, changes + [opened.size]) if opened[a]]
        a, b = max(spans, key=lambda span: span[1] - span[0])
        return self._crossing(level, a - 1, a), self._crossing(level, b - 1, b)

    def _crossing(self, level, before, after):
        """Phase between grid points where the eye opens or shuts at `level`."""
        if before < 0:
            return float(self.phase[0])
        if after >= self.phase.size:
            return float(self.phase[-1])
        margin = np.minimum(self.high - level, level - self.low)
        m0, m1 = margin[before], margin[after]
        return float(self.phase[before] + (self.phase[after] - self.phase[before]) * m0 / (m0 - m1))

    def width(self, level):
        found = self.edges(level)
        return 0.0 if found is None else found[1] - found[0]


def pulses(curves: Curves, since):
    """Each line's response to one 1 at `since` after the bit's start at the source."""
    return {line: pad.pulse(curves, line, since) for line in LINES}


def analyse(responses, rest, gain=1.0, ui=UI, grid=GRID) -> Eye:
    """PDA eye of pulses sampled on the grid from a bit's start at the source, over the two UI
    centred on the victim's peak, each phase's own sample taken as the main cursor."""
    victim = responses["victim"]
    per_ui = int(round(ui / grid))
    peak = int(np.argmax(victim))
    if peak < per_ui:
        raise ValueError("the victim's pulse peaks within a UI of its start")
    rows = {"high": [], "low": [], "isi_high": [], "isi_low": []}
    for index in range(peak - per_ui, peak + per_ui):
        main = index // per_ui
        taken = {line: response[index % per_ui::per_ui] for line, response in responses.items()}
        others = np.delete(taken["victim"], main)
        isi_high = taken["victim"][main] + np.minimum(others, 0).sum()
        isi_low = np.maximum(others, 0).sum()
        talk = [taken[line] for line in pad.AGGRESSORS]
        rows["isi_high"].append(isi_high)
        rows["isi_low"].append(isi_low)
        rows["high"].append(isi_high + sum(np.minimum(x, 0).sum() for x in talk))
        rows["low"].append(isi_low + sum(np.maximum(x, 0).sum() for x in talk))
    phase = (peak - per_ui + np.arange(2 * per_ui)) * grid
    return Eye(phase, *(rest + np.array(rows[name]) for name in ("high", "low", "isi_high", "isi_low")), gain)


def pad_eye(curves: Curves, span=None, grid=GRID) -> Eye:
    """The PDA eye at the pad, in volts at the pad."""
    steps = curves.pulses.step * (curves.pulses.victim.size - 1) + curves.pulses.start
    since = np.arange(0.0, span or steps, grid)
    return analyse(pulses(curves, since), curves.pulses.rest, grid=grid)


def sampler_eye(curves: Curves, side, reference, span=None, grid=GRID) -> Eye:
    """The PDA eye at a slice's sampler input, referred to the pad (volts at the pad) with the
    pre-amp's large-signal gain kept in `gain`, so that height gives volts at the sampler.

    `reference` is the slice's reference voltage, which sets the large-signal gain.
    """
    steps = curves.pulses.step * (curves.pulses.victim.size - 1) + curves.pulses.start
    since = np.arange(0.0, span or steps, grid)
    taps = preamp.weights(curves, side, grid)
    responses = {line: np.convolve(response, taps)[:since.size] for line, response in pulses(curves, since).items()}
    low = curves.pulses.rest
    high = low + float(curves.pulses.victim[-1])
    gain = float((preamp.static(curves, side, high - reference) - preamp.static(curves, side, low - reference))
                 / (high - low))
    return analyse(responses, curves.pulses.rest, gain=gain, grid=grid)


def gain_at(curves: Curves, side, reference, frequency=4e9, grid=GRID):
    """The pre-amp's gain at `frequency`: its large-signal DC gain times its normalised response."""
    taps = preamp.weights(curves, side, grid)
    response = abs(np.sum(taps * np.exp(-2j * np.pi * frequency * grid * np.arange(taps.size))))
    low = curves.pulses.rest
    high = low + float(curves.pulses.victim[-1])
    dc = float((preamp.static(curves, side, high - reference) - preamp.static(curves, side, low - reference))
               / (high - low))
    return dc * response
