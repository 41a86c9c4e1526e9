"""The trim loops' rule as dac_loop runs it, on a sampler given as a function of the code: the
reference of the loop's cocotb cases and of the offset bench's loop."""

from dataclasses import dataclass, field

import numpy as np

SAMPLES = 8
REVERSALS = 4
NOISE = 3e-3

WAIT_REFDAC = 5


@dataclass
class LoopResult:
    code: int
    timed_out: bool
    words: int
    steps: int
    turns: list = field(default_factory=list)


def vote(bits) -> int:
    bits = np.asarray(bits)
    return int(2 * np.count_nonzero(bits) > bits.size)


def rounded_mean(values) -> int:
    return int(np.floor(np.mean(values) + 0.5))


def dither_loop(sample, start, low, high, wait, sign=1, cycle_cap=None) -> LoopResult:
    """Bang-bang loop on a sampler: vote a word, step, wait, until 4 reversals.

    sample(code) returns one word's samples (0 or 1). A vote of 1 moves the code
    by +sign. The held code is the rounded mean of the codes at the last two
    reversals, each taken where the direction turned.
    """
    if not low <= start <= high:
        raise ValueError(f"start code {start} is outside {low}..{high}")
    step_cap = 2 * (high - low)
    if cycle_cap is None:
        cycle_cap = 2 * step_cap * (wait + 1)
    code, words, steps, previous, turns = start, 0, 0, 0, []
    while steps < step_cap and words < cycle_cap:
        words += 1
        direction = sign if vote(sample(code)) else -sign
        if previous and direction != previous:
            turns.append(code)
            if len(turns) == REVERSALS:
                return LoopResult(rounded_mean(turns[-2:]), False, words, steps, turns)
        previous = direction
        code = int(np.clip(code + direction, low, high))
        steps += 1
        words += wait
    return LoopResult(code, True, words, steps, turns)


def level_sampler(level, reference, offset, rng, noise=NOISE):
    """Decisions of a sampler on a static input: sign of input - reference - offset + noise."""
    def sample(code):
        return (level - reference[code] - offset + noise * rng.standard_normal(SAMPLES)) > 0
    return sample


def trim_sampler(trip, step, rng, noise=NOISE):
    """dqs_rx output on vfix: 1 above its trip trim code, with input noise in trim steps."""
    def sample(code):
        return ((code - trip) * step + noise * rng.standard_normal(SAMPLES)) > 0
    return sample
