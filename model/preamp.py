"""The pre-amp's transfer from pad-ref to outp-outn: the measured static curve, then the
normalised response to a small step (a Hammerstein model)."""

import numpy as np

from .curves import SIDES, Curves


def _side(side):
    if side not in SIDES:
        raise ValueError(f"side must be 'r' or 'f', not {side!r}")
    return side


def static(curves: Curves, side, pad_minus_ref):
    """outp-outn settled at a pad-ref input; the curve holds its end values beyond its range."""
    preamp = curves.preamp
    return np.interp(pad_minus_ref, preamp.dc_input, preamp.dc[_side(side)])


def gain(curves: Curves, side, pad_minus_ref, delta=2e-3):
    """Small-signal slope of the static curve."""
    return float((static(curves, side, pad_minus_ref + delta) - static(curves, side, pad_minus_ref - delta))
                 / (2 * delta))


def inverse(curves: Curves, side, output):
    """The input at which the static curve gives `output`, the crossing nearest zero input;
    an output that the curve never reaches raises."""
    preamp = curves.preamp
    above = preamp.dc[_side(side)] - output > 0
    turns = np.flatnonzero(above[:-1] != above[1:])
    if turns.size == 0:
        raise ValueError(f"{output * 1e3:.1f} mV is outside slice {side}'s pre-amp output range")
    x, y = preamp.dc_input, preamp.dc[side] - output
    crossings = x[turns] - y[turns] * (x[turns + 1] - x[turns]) / (y[turns + 1] - y[turns])
    return float(crossings[np.argmin(np.abs(crossings))])


def normalised_step(curves: Curves, side):
    """The small-step response scaled from 0 before the step to 1 at the record's end."""
    response = curves.preamp.step[_side(side)]
    return (response - response[0]) / (response[-1] - response[0])


def weights(curves: Curves, side, dt):
    """Impulse weights on a grid of dt, summing to one, newest first.

    The input is taken as linear between grid points, so each tap takes the step response
    averaged over its grid interval; point samples would delay the output by half an interval.
    """
    shape = normalised_step(curves, side)
    record = curves.preamp.step_dt * np.arange(shape.size)
    count = int(np.ceil(record[-1] / dt)) + 1
    points = np.interp(dt * np.arange(count + 1), record, shape)
    sampled = 0.5 * (points[:-1] + points[1:])
    taps = np.diff(np.concatenate([[0.0], sampled]))
    taps[-1] += 1.0 - sampled[-1]
    return taps


def delay(curves: Curves, side):
    """Time for the normalised step to reach one half."""
    shape = normalised_step(curves, side)
    k = int(np.flatnonzero(shape >= 0.5)[0])
    if k == 0:
        return 0.0
    fraction = (0.5 - shape[k - 1]) / (shape[k] - shape[k - 1])
    return float((k - 1 + fraction) * curves.preamp.step_dt)


def _uniform(times):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < 2:
        raise ValueError("times must be a 1-D grid of two points or more")
    dt = np.diff(times)
    if np.any(dt <= 0) or np.ptp(dt) > 1e-6 * dt.mean():
        raise ValueError("times must be evenly spaced and rising")
    return float(dt.mean())


def output(curves: Curves, side, times, pad_minus_ref):
    """outp-outn at `times` (an even grid) for pad-ref at those times, settled before the first."""
    dt = _uniform(times)
    pad_minus_ref = np.asarray(pad_minus_ref, dtype=float)
    if pad_minus_ref.shape != np.shape(times):
        raise ValueError("pad_minus_ref must match times")
    settled = static(curves, side, pad_minus_ref)
    taps = weights(curves, side, dt)
    moved = np.convolve(settled - settled[0], taps)[:settled.size]
    return settled[0] + moved


def periodic(curves: Curves, side, dt, pad_minus_ref):
    """outp-outn over one period of a periodic input sampled every dt over that period."""
    settled = static(curves, side, np.asarray(pad_minus_ref, dtype=float))
    taps = weights(curves, side, dt)
    size = settled.size
    repeats = int(np.ceil(taps.size / size)) + 1
    long = np.tile(settled, repeats + 1)
    return np.convolve(long, taps)[repeats * size:(repeats + 1) * size]
