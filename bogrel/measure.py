"""Measurements on ngspice waveforms: crossings, decisions, PRBS checks, eyes and energy."""

import numpy as np

DIRECTIONS = ("rising", "falling", "both")
POLYNOMIALS = {7: (7, 6), 9: (9, 5), 15: (15, 14), 23: (23, 18), 31: (31, 28)}
LOCK_LIMIT = 0.25


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError(f"time and value must be 1-D of one length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise ValueError("time goes backwards")
    if t[-1] <= t[0]:
        raise ValueError("waveform spans no time")
    return t, v


def _bits(bits, name):
    bits = np.asarray(bits)
    if bits.size == 0:
        raise ValueError(f"{name} is empty")
    if bits.dtype.kind == "f" and not np.all(np.isfinite(bits)):
        raise ValueError(f"{name} holds NaN")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return bits.astype(np.int8)


def _finite(value, name):
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} is not a number: {value}")
    return value


def crossings(t, v, level, direction="both"):
    """Times at which v crosses level, linearly interpolated between samples."""
    t, v = _waveform(t, v)
    level = _finite(level, "level")
    if direction not in DIRECTIONS:
        raise ValueError(f"direction must be one of {DIRECTIONS}, not {direction!r}")

    above = v > level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    picked = {"rising": rising, "falling": falling, "both": rising | falling}[direction]
    i = np.flatnonzero(picked)
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def edge_kind(rising):
    """The direction name that crossings() takes, from a rising flag."""
    return "rising" if rising else "falling"


def bits_at(t, v, times, threshold):
    """Decision (1 above threshold) of the waveform at each of the given times."""
    t, v = _waveform(t, v)
    times = np.asarray(times, dtype=float)
    threshold = _finite(threshold, "threshold")
    if times.ndim != 1 or times.size == 0:
        raise ValueError("sample times must be a non-empty 1-D list")
    if not np.all(np.isfinite(times)):
        raise ValueError("sample times hold NaN")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("a sample time lies outside the waveform")
    return (np.interp(times, t, v) > threshold).astype(np.int8)


def prbs(order, count, seed=1):
    """Fibonacci PRBS of the usual polynomial (PRBS7: x^7 + x^6 + 1), first bit out first."""
    if order not in POLYNOMIALS:
        raise ValueError(f"no polynomial for PRBS{order}")
    first, second = POLYNOMIALS[order]
    state = seed & ((1 << order) - 1)
    if state == 0:
        raise ValueError("a PRBS seed must not be zero")
    out = np.empty(count, dtype=np.int8)
    for k in range(count):
        bit = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | bit) & ((1 << order) - 1)
        out[k] = bit
    return out


def compare_bursts(received, sent, word=8, slip=None):
    """Errors, bits compared and slip of received bursts against the bits sent, in fixed order.

    received holds one table of words (rows of `word` bits, as read) for each burst
    and sent one bit list for each burst. Bit k of a burst is compared with bit
    slip + k of that burst's received stream, its words one after another, with
    one slip for every burst: the given slip, or else the slip with the fewest
    errors in all. Raises when no slip fits every burst, or when a searched slip
    still has more than a quarter of the bits wrong (no lock).
    """
    received = [_bits(words, "received") for words in received]
    sent = [_bits(bits, "sent") for bits in sent]
    if not received or len(received) != len(sent):
        raise ValueError(f"{len(received)} received bursts against {len(sent)} sent")
    streams = []
    for words in received:
        if words.ndim != 2 or words.shape[1] != word:
            raise ValueError(f"received words must be rows of {word} bits, got shape {words.shape}")
        streams.append(words.reshape(-1))
    if any(bits.ndim != 1 for bits in sent):
        raise ValueError("sent bursts must be bit lists")
    slips = min(stream.size - bits.size for stream, bits in zip(streams, sent)) + 1
    if slips < 1:
        raise ValueError("a received burst is shorter than the bits sent in it")

    total = sum(bits.size for bits in sent)
    if slip is not None:
        if not 0 <= slip < slips:
            raise ValueError(f"slip {slip} leaves a burst short: slips 0 to {slips - 1} fit")
        return sum(int(np.count_nonzero(stream[slip:slip + bits.size] != bits))
                   for stream, bits in zip(streams, sent)), total, slip
    errors = [sum(int(np.count_nonzero(stream[slip:slip + bits.size] != bits))
                  for stream, bits in zip(streams, sent)) for slip in range(slips)]
    slip = int(np.argmin(errors))
    if errors[slip] > LOCK_LIMIT * total:
        raise ValueError(f"no lock: {errors[slip]} of {total} bits wrong at the best slip {slip}")
    return errors[slip], total, slip


def eye(t, v, clock_edges, ui, threshold, sent, offset=None):
    """Inner eye of v at the clock edges as (height in V, width in UI).

    Each edge decides one sent bit, and edges k UI apart take every k-th sent bit.
    The bits are aligned by the best correlation of the sampled values with them,
    unless offset (the sent index that the first of clock_edges decides) is given.
    Height is the lowest "1" minus the highest "0" at the edges. Width is the
    widest window around the edges in which every bit stays on its own side of
    the threshold, searched up to 1 UI each way. Edges without a UI of waveform
    on each side are dropped. A closed eye gives a height of zero or less and a
    width of zero.
    """
    t, v = _waveform(t, v)
    ui = _finite(ui, "ui")
    if ui <= 0:
        raise ValueError("ui must be positive")
    threshold = _finite(threshold, "threshold")
    sent = _bits(sent, "sent")
    if sent.ndim != 1:
        raise ValueError("sent must be a bit list")
    edges = np.asarray(clock_edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("clock edges must be a 1-D list of numbers")
    kept = np.flatnonzero((edges - ui >= t[0]) & (edges + ui <= t[-1]))
    if kept.size and np.any(np.diff(kept) != 1):
        raise ValueError("clock edges are not in time order")
    first = int(kept[0]) if kept.size else 0
    edges = edges[kept]
    if edges.size < 8:
        raise ValueError(f"{edges.size} clock edges with a UI of waveform on each side, 8 needed")
    spacing = np.diff(edges)
    stride = int(round(np.median(spacing) / ui))
    if stride < 1 or np.any(np.abs(spacing - stride * ui) > 0.25 * ui):
        raise ValueError("clock edges are not evenly spaced in whole UIs")

    sampled = np.interp(edges, t, v)
    span = stride * (edges.size - 1) + 1
    if sent.size < span:
        raise ValueError(f"sent ({sent.size} bits) is shorter than the {span} bits the edges cover")

    # align by correlation, which needs no threshold and still works on a closed eye
    if offset is None:
        centred = sampled - sampled.mean()
        score = [np.dot(centred, 2.0 * sent[s:s + span:stride] - 1.0) for s in range(sent.size - span + 1)]
        offset = int(np.argmax(score))
    else:
        offset = int(offset) + first * stride
        if not 0 <= offset <= sent.size - span:
            raise ValueError(f"offset {offset} leaves the sent bits")
    truth = sent[offset:offset + span:stride]
    if truth.min() == truth.max():
        raise ValueError("the aligned bits are all alike, so no eye can be formed")
    height = sampled[truth == 1].min() - sampled[truth == 0].max()

    sign = 2.0 * truth - 1.0
    reach = []
    for side in (1.0, -1.0):
        limit = ui
        for edge, s in zip(edges, sign):
            limit = min(limit, _reach(t, v, edge, side, ui, threshold, s))
            if limit <= 0:
                break
        reach.append(max(limit, 0.0))
    return float(height), float(sum(reach) / ui)


def _reach(t, v, edge, side, ui, threshold, sign):
    """How far from edge, towards side, the bit stays on its own side of the threshold."""
    margin0 = (np.interp(edge, t, v) - threshold) * sign
    if margin0 <= 0:
        return 0.0
    if side > 0:
        lo, hi = np.searchsorted(t, edge, "right"), np.searchsorted(t, edge + ui, "right")
        times, values = t[lo:hi], v[lo:hi]
    else:
        lo, hi = np.searchsorted(t, edge - ui, "left"), np.searchsorted(t, edge, "left")
        times, values = t[lo:hi][::-1], v[lo:hi][::-1]
    margins = (values - threshold) * sign
    low = np.flatnonzero(margins <= 0)
    if low.size == 0:
        return ui
    j = low[0]
    before_t = edge if j == 0 else times[j - 1]
    before_m = margin0 if j == 0 else margins[j - 1]
    crossing = before_t + before_m * (times[j] - before_t) / (before_m - margins[j])
    return abs(crossing - edge)


def energy_fj_per_bit(t, i_supply, v_supply, bitrate, share=1.0):
    """Energy a bit, in fJ, drawn from one supply over the waveform's span.

    ngspice reports a source's current flowing into its + terminal, so a supply
    that delivers power shows a negative current; the sign is turned here, and a
    supply that absorbs power on average raises, since that means a wrong sign
    or a wrong source.
    """
    t, i_supply = _waveform(t, i_supply)
    v_supply = np.broadcast_to(np.asarray(v_supply, dtype=float), t.shape)
    if not np.all(np.isfinite(v_supply)):
        raise ValueError("supply voltage holds NaN")
    bitrate = _finite(bitrate, "bitrate")
    share = _finite(share, "share")
    if bitrate <= 0 or share <= 0:
        raise ValueError("bitrate and share must be positive")

    delivered = -i_supply * v_supply
    power = np.sum(0.5 * (delivered[1:] + delivered[:-1]) * np.diff(t)) / (t[-1] - t[0])
    if power < 0:
        raise ValueError(f"the supply absorbs {-power:.3g} W on average")
    return power / bitrate * share * 1e15


def curve_figures(delays):
    """Range (largest minus smallest) and largest step between adjacent codes of a delay curve."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2:
        raise ValueError("a delay curve needs two codes or more")
    if not np.all(np.isfinite(delays)):
        raise ValueError("delay curve holds NaN or infinity")
    return float(delays.max() - delays.min()), float(np.max(np.abs(np.diff(delays))))


def worst(values, key):
    """The item with the lowest key: keys must be figures of merit, higher is better."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick the worst from")
    scores = [float(key(value)) for value in values]
    if not all(np.isfinite(scores)):
        raise ValueError("a figure to compare is not a number")
    return values[int(np.argmin(scores))]


def data_lag(t, v, threshold, boundaries, sent, search, most=8):
    """Delay from a burst's nominal bit boundaries to its bits in the wave, up to `most` UI.

    The part within a UI is the median offset of the threshold crossings from the
    nominal boundary nearest to each (within search of it; fewer than 4 raise), and
    the whole UIs are those at which the wave, sampled mid-bit, best matches the
    sent bits.
    """
    t, v = _waveform(t, v)
    boundaries = np.asarray(boundaries, dtype=float)
    sent = _bits(sent, "sent")
    if boundaries.ndim != 1 or boundaries.size != sent.size + 1 or not np.all(np.isfinite(boundaries)):
        raise ValueError("one boundary more than sent bits is needed, all numbers")
    ui = float(np.median(np.diff(boundaries)))
    search = _finite(search, "search")
    found = crossings(t, v, threshold)
    index = np.clip(np.searchsorted(boundaries, found), 1, boundaries.size - 1)
    before, after = boundaries[index - 1], boundaries[index]
    offsets = found - np.where(found - before < after - found, before, after)
    offsets = offsets[np.abs(offsets) <= search]
    if offsets.size < 4:
        raise ValueError(f"{offsets.size} crossings near the bit boundaries, 4 needed")
    part = float(np.median(offsets))
    middles = boundaries[:-1] + 0.5 * ui + part
    scores = []
    for whole in range(most + 1):
        times = middles + whole * ui
        if times[-1] > t[-1]:
            break
        scores.append(np.dot(np.interp(times, t, v) - threshold, 2.0 * sent - 1.0))
    if not scores:
        raise ValueError("the wave ends before the burst")
    return part + int(np.argmax(scores)) * ui


def centre_offsets(t, v, threshold, instants, edges, search):
    """Each sampling instant against the middle of its own bit at the threshold.

    instants[k] samples the bit whose edges lie near edges[k] = (leading, trailing),
    their nominal times at the sampler. Each edge is taken where v crosses the
    threshold nearest to its nominal time, within search of it. A bit that lacks a
    crossing at either edge has no centre of its own and gives NaN.
    """
    t, v = _waveform(t, v)
    instants = np.asarray(instants, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if instants.ndim != 1 or edges.shape != (instants.size, 2):
        raise ValueError("each instant needs a leading and a trailing edge")
    if not (np.all(np.isfinite(instants)) and np.all(np.isfinite(edges))):
        raise ValueError("instants and edges must be numbers")
    if np.any(edges[:, 1] <= edges[:, 0]):
        raise ValueError("a bit's trailing edge must follow its leading edge")
    search = _finite(search, "search")
    found = crossings(t, v, threshold)
    measured = np.full(edges.shape, np.nan)
    for index, nominal in np.ndenumerate(edges):
        near = found[np.abs(found - nominal) <= search]
        if near.size:
            measured[index] = near[np.argmin(np.abs(near - nominal))]
    return instants - measured.mean(axis=1)
