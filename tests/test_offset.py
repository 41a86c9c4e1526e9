import numpy as np
import pytest

from bogrel import offset
from bogrel.spice import SpiceError

LSB = 0.5 / 256
VFIX = 64 * LSB


class Comparator:
    """A sampler chain on paper: q is 1 when the input exceeds DAC(code) + offset."""

    def __init__(self, offset_volts, vfix=VFIX, lsb=LSB):
        self.offset = offset_volts
        self.vfix = vfix
        self.lsb = lsb
        self.runs = 0

    def reference(self, code):
        return code * self.lsb

    def held(self, code, dq=None, count=1, lead_in=1):
        self.runs += 1
        level = self.vfix if dq is None else dq
        bit = int(level > self.reference(code) + self.offset)
        return offset.Held([bit] * count, self.vfix, self.reference(code), level)

    def decide(self, code, dq=None):
        return self.held(code, dq).samples[-1]

    def word(self, code):
        return self.held(code, None, offset.SAMPLES, 0).samples


def run_measure(volts, side=1):
    return offset.measure(None, offset.Mismatch(), None, 0, side, chain=Comparator(volts))


# trip code
@pytest.mark.parametrize("volts, code", [(0.0, 64), (7.3e-3, 61), (-7.3e-3, 68),
                                         (-0.1, 116), (0.1, 13)])
def test_trip_code_is_the_lowest_code_called_zero(volts, code):
    chain = Comparator(volts)
    found = offset.trip_code(chain.decide)
    assert found == code
    assert chain.decide(found) == 0 and chain.decide(found - 1) == 1


def test_trip_code_outside_the_dac_raises():
    with pytest.raises(SpiceError):
        offset.trip_code(Comparator(-0.4).decide)
    with pytest.raises(SpiceError):
        offset.trip_code(Comparator(0.2).decide)


def test_trip_code_takes_few_runs():
    chain = Comparator(3e-3)
    offset.trip_code(chain.decide)
    assert chain.runs <= 7


# trip level
@pytest.mark.parametrize("trip", [0.125, 0.1263, 0.131, 0.110])
def test_trip_level_to_resolution(trip):
    found = offset.trip_level(lambda level: int(level > trip), 0.125, 2e-3)
    assert abs(found - trip) <= offset.RESOLUTION / 2


def test_trip_level_with_a_swapped_sign_raises():
    with pytest.raises(SpiceError):
        offset.trip_level(lambda level: int(level < 0.126), 0.125, 2e-3)


# trim loop
@pytest.mark.parametrize("side", [1, -1])
def test_loop_holds_the_trip_code(side):
    chain = Comparator(7.3e-3)
    trip = offset.trip_code(chain.decide)
    loop = offset.trim_loop(chain.word, trip + side * offset.START_DISTANCE)
    assert not loop.timed_out
    assert loop.turns[-2:] in ([trip - 1, trip], [trip, trip - 1])
    assert loop.code == trip
    assert loop.steps == offset.START_DISTANCE + (4 if side > 0 else 3)
    assert loop.words == loop.steps * (offset.WAIT_REFDAC + 1) + 1


def test_loop_votes_by_majority():
    def word(code):
        return [1, 1, 1, 0, 0, 0, 0, 0] if code >= 70 else [1, 1, 1, 1, 1, 0, 0, 0]
    assert offset.trim_loop(word, 62).code == 70


# whole seed on paper
@pytest.mark.parametrize("volts", [7.3e-3, -11.9e-3, 0.6e-3, 25e-3])
def test_residual_and_before(volts):
    result = run_measure(volts)
    trip_trimmed = result.loop.code * LSB + volts
    assert result.residual == pytest.approx(abs(trip_trimmed - VFIX), abs=0.1e-3)
    assert result.residual <= LSB + 0.1e-3
    assert result.before == pytest.approx(abs(volts), abs=0.1e-3)


def test_before_is_not_scaled_or_mirrored():
    result = run_measure(7.3e-3)
    assert result.level_fix == pytest.approx(VFIX + 7.3e-3, abs=0.1e-3)
    assert result.before == pytest.approx(7.3e-3, rel=0.05)


# ngspice output
def values(levels, vdd=0.7):
    found = {f"q{n}": level for n, level in enumerate(levels)}
    found.update(vfix_level=0.125, ref_level=0.126, inp_level=0.125)
    return found


def test_read_held_skips_the_lead_in():
    held = offset.read_held(values([0.35, 0.0, 0.7, 0.7]), 4, 0.7)
    assert held.samples == [0, 1, 1]
    assert held.vfix == 0.125 and held.reference == 0.126


@pytest.mark.parametrize("levels", [[0.0, 0.35], [0.0, 0.9], [0.0, float("nan")]])
def test_read_held_refuses_an_undecided_or_garbled_q(levels):
    with pytest.raises(SpiceError):
        offset.read_held(values(levels), 2, 0.7)


def test_read_held_refuses_missing_output():
    found = values([0.0, 0.7])
    del found["q1"]
    with pytest.raises(SpiceError):
        offset.read_held(found, 2, 0.7)
    found = values([0.0, 0.7])
    del found["ref_level"]
    with pytest.raises(SpiceError):
        offset.read_held(found, 2, 0.7)


# seeds
def test_seeds_are_fixed_with_the_stated_sigma():
    assert offset.draw(3) == offset.draw(3)
    spread = np.std([list(vars(offset.draw(seed)).values()) for seed in range(400)])
    assert spread == pytest.approx(offset.SIGMA, rel=0.1)


def test_lane_trip_codes_take_each_slice_own_devices(monkeypatch):
    def chain(corner, mismatch, folder, levels=()):
        return Comparator(mismatch.preamp_inp - mismatch.preamp_inn + mismatch.strongarm_inp)

    monkeypatch.setattr(offset, "Chain", chain)
    dvt = {"rp_p": 7.3e-3, "rp_n": 0.0, "rs_p": 0.0, "rs_n": 0.0,
           "fp_p": 0.0, "fp_n": 7.3e-3, "fs_p": 0.0, "fs_n": 0.0}
    trips = offset.lane_trip_codes(None, "unused", dvt)
    assert trips == {"r": 60.5, "f": 67.5}


def fake_corner(tmp_path):
    return offset.spice.Corner("tt", tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path,
                               0.7, 0.5, 1.0, 1.0, 25.0, None)


def test_held_retries_a_too_small_time_step_at_half_the_step(tmp_path, monkeypatch):
    decks = []

    def run(deck, folder, name, measures=()):
        decks.append(deck)
        if len(decks) == 1:
            folder.mkdir(parents=True)
            (folder / "chain.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 4.78e-11")
            raise SpiceError("chain: ngspice exit code 1, see chain.log")
        return values([0.0, 0.7])

    monkeypatch.setattr(offset.spice, "run", run)
    chain = offset.Chain(fake_corner(tmp_path), offset.Mismatch(), tmp_path)
    assert chain.held(64).samples == [1]
    assert f".tran {offset.STEP * 1e12:g}p" in decks[0]
    assert f".tran {offset.STEP * 0.5e12:g}p" in decks[1]


def test_held_passes_other_ngspice_failures_on(tmp_path, monkeypatch):
    def run(deck, folder, name, measures=()):
        raise SpiceError("chain: no value for q1, see chain.log")

    monkeypatch.setattr(offset.spice, "run", run)
    chain = offset.Chain(fake_corner(tmp_path), offset.Mismatch(), tmp_path)
    with pytest.raises(SpiceError):
        chain.held(64)
