import numpy as np
import pytest

from bogrel import offset
from bogrel.calibrate import vote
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
        self.firsts = {}

    def reference(self, code):
        return code * self.lsb

    def held(self, code, dq=None, count=1, lead_in=1):
        self.runs += 1
        level = self.vfix if dq is None else dq
        bit = int(level > self.reference(code) + self.offset)
        return offset.Held([bit] * count, self.vfix, self.reference(code), level)

    def decide(self, code, dq=None):
        return self.held(code, dq).samples[-1]

    def word(self, code, edges=offset.SAMPLES):
        return self.held(code, None, edges, 0).samples

    def sweep(self, codes):
        self.swept = list(codes)
        return [self.decide(code) for code in codes]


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


@pytest.mark.parametrize("volts", [7.3e-3, -7.3e-3, 0.0])
def test_trip_code_from_a_good_guess_takes_fewer_runs(volts):
    chain = Comparator(volts)
    guess = offset.guess_code(offset.Mismatch(preamp_inp=volts))
    assert offset.trip_code(chain.decide, guess, offset.TRIP_HALF) == offset.trip_code(
        Comparator(volts).decide)
    assert chain.runs <= 4


@pytest.mark.parametrize("guess", [40, 90])
def test_trip_code_from_a_wrong_guess_widens(guess):
    assert offset.trip_code(Comparator(7.3e-3).decide, guess, offset.TRIP_HALF) == 61


def test_guess_refers_the_strongarm_through_the_preamp():
    assert offset.guess_code(offset.Mismatch()) == 65
    assert offset.guess_code(offset.Mismatch(preamp_inp=7.3e-3)) == 61
    assert offset.guess_code(offset.Mismatch(preamp_inn=7.3e-3)) == 68
    assert offset.guess_code(offset.Mismatch(strongarm_inp=offset.PREAMP_GAIN * 7.3e-3)) == 61
    assert offset.guess_code(offset.Mismatch(strongarm_inn=offset.PREAMP_GAIN * 7.3e-3)) == 68
    assert offset.guess_code(offset.Mismatch(preamp_inn=1.0)) == offset.CODES - 1


# trip level
@pytest.mark.parametrize("trip", [0.125, 0.1263, 0.131, 0.110])
def test_trip_level_to_resolution(trip):
    found = offset.trip_level(lambda level: int(level > trip), 0.125, 2e-3)
    assert abs(found - trip) <= offset.RESOLUTION / 2


@pytest.mark.parametrize("trip", [0.118, 0.132])
def test_trip_level_far_outside_the_window_costs_one_run_a_window(trip):
    levels = []

    def decide(level):
        levels.append(level)
        return int(level > trip)

    found = offset.trip_level(decide, 0.125, 1e-3)
    assert abs(found - trip) <= offset.RESOLUTION / 2
    assert len(levels) <= 16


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


# words cut short
@pytest.mark.parametrize("samples, done", [
    ([0, 0, 0, 0], True), ([1, 0, 0, 0], False), ([1, 0, 0, 0, 0], True),
    ([0, 1, 1, 1, 1], False), ([0, 1, 1, 1, 1, 1], True), ([1, 1, 1, 1, 1], True),
    ([0, 1, 0, 1, 0, 1], False), ([0, 1, 0, 1, 0, 1, 0, 1], True)])
def test_settled_only_when_the_rest_cannot_turn_the_vote(samples, done):
    assert offset.settled(samples) == done
    if done:
        for rest in ([0] * (8 - len(samples)), [1] * (8 - len(samples))):
            assert vote(samples) == vote(samples + rest)


def short_chain(tmp_path, pattern):
    chain = offset.Chain(fake_corner(tmp_path), offset.Mismatch(), tmp_path)
    counts = []

    def held(code, dq=None, count=1, lead_in=1):
        counts.append(count)
        return offset.Held(pattern[:count], 0.125, 0.125, 0.125)

    chain.held = held
    return chain, counts


def test_word_stops_where_the_vote_is_settled(tmp_path):
    chain, counts = short_chain(tmp_path, [0, 1, 1, 1, 1, 1, 1, 1])
    assert chain.word(60, 6) == [0, 1, 1, 1, 1, 1]
    assert counts == [6]


def test_word_runs_whole_when_the_vote_can_still_turn(tmp_path):
    chain, counts = short_chain(tmp_path, [0, 1, 0, 1, 0, 1, 0, 1])
    assert chain.word(64, 4) == [0, 1, 0, 1, 0, 1, 0, 1]
    assert counts == [4, 8]


def test_loop_with_short_words_holds_the_trip_code():
    for side in (1, -1):
        chain = Comparator(-11.9e-3)
        result = offset.measure(None, offset.Mismatch(), None, 0, side, chain=chain)
        assert result.loop.code == result.trip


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


@pytest.mark.parametrize("level, first", [(0.0, 0), (0.7, 1), (0.35, None)])
def test_read_held_keeps_the_first_decision_apart(level, first):
    held = offset.read_held(values([level, 0.7]), 2, 0.7)
    assert held.samples == [1] and held.first == first


@pytest.mark.parametrize("code, firsts, edges", [
    (62, {}, 4), (61, {61: 0}, 4), (60, {}, 6), (60, {61: 0}, 6), (60, {60: 1}, 5),
    (55, {58: 1}, 5), (58, {55: 1}, 6), (55, {61: 1}, 6), (55, {62: 1}, 6)])
def test_word_edges(code, firsts, edges):
    assert offset.word_edges(code, 61, firsts) == edges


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


TABLE = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
b0_src                                       0
b0                                 1.17224e-09
xsa.an                              5.7487e-09
q                                     {q}
qb                                    0.337137
qr                                    0.338164
vdd#branch                        -0.000104952

 Reference value :  3.28000e-11
"""


def logged_run(decks, q=(0.337137,), fail=()):
    """A stand-in for spice.run that leaves an ngspice log with an operating point."""
    def run(deck, folder, name, measures=()):
        decks.append(deck)
        folder.mkdir(parents=True, exist_ok=True)
        if len(decks) in fail:
            (folder / "chain.log").write_text("doAnalyses: TRAN:  Timestep too small")
            raise SpiceError("chain: ngspice exit code 1, see chain.log")
        level = q[min(len(decks), len(q)) - 1]
        (folder / "chain.log").write_text(TABLE.format(q=level))
        return values([0.0, 0.7])
    return run


def test_read_operating_point():
    points = offset.read_operating_point(TABLE.format(q=0.337137))
    assert points == {"vdd": 0.7, "b0_src": 0.0, "b0": 1.17224e-09, "xsa.an": 5.7487e-09,
                      "q": 0.337137, "qb": 0.337137, "qr": 0.338164}


@pytest.mark.parametrize("text", ["", "Initial Transient Solution\n",
                                  TABLE.format(q="0.33x"), TABLE.format(q="")])
def test_read_operating_point_refuses_a_missing_or_garbled_table(text):
    with pytest.raises(SpiceError):
        offset.read_operating_point(text)


def test_nodeset_leaves_out_the_sources():
    card = offset.nodeset(offset.read_operating_point(TABLE.format(q=0.337137)))
    assert card.startswith(".nodeset v(b0)=1.17224e-09 v(xsa.an)=5.7487e-09 v(q)=0.337137")
    assert "vdd" not in card and "_src" not in card


def test_second_run_at_a_code_starts_from_the_first(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(offset.spice, "run", logged_run(decks))
    chain = offset.Chain(fake_corner(tmp_path), offset.Mismatch(), tmp_path)
    chain.held(64)
    chain.held(64, 0.126)
    chain.held(65)
    assert ".option noopiter" in decks[0] and ".nodeset" not in decks[0]
    assert ".nodeset" in decks[1] and "v(q)=0.337137" in decks[1]
    assert ".option noopiter" in decks[2] and ".nodeset" not in decks[2]


def test_same_latch():
    start = {"q": 0.337, "qb": 0.337, "qr": 0.338, "outp": 0.16}
    assert offset.same_latch({"q": 0.34, "qb": 0.33, "qr": 0.338, "outp": 0.3}, start)
    assert not offset.same_latch({"q": 0.0, "qb": 0.7, "qr": 0.0}, start)
    assert not offset.same_latch({"q": 0.337, "qb": 0.337}, start)


def test_warm_start_on_another_latch_state_is_run_again_cold(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(offset.spice, "run", logged_run(decks, q=(0.337137, 0.7, 0.337137)))
    chain = offset.Chain(fake_corner(tmp_path), offset.Mismatch(), tmp_path)
    chain.held(64)
    chain.held(64, 0.126)
    assert len(decks) == 3
    assert ".nodeset" in decks[1] and ".option noopiter" in decks[2]
    assert chain.points[(64, 0.126)]["q"] == pytest.approx(0.337137)


def test_held_retries_a_too_small_time_step_at_the_next_step_and_keeps_it(tmp_path,
                                                                         monkeypatch):
    decks = []
    monkeypatch.setattr(offset.spice, "run", logged_run(decks, fail=(1,)))
    chain = offset.Chain(fake_corner(tmp_path), offset.Mismatch(), tmp_path)
    assert chain.held(64).samples == [1]
    chain.held(70)
    assert [deck.count(".tran 5p") for deck in decks] == [1, 0, 0]
    assert [deck.count(".tran 4p") for deck in decks] == [0, 1, 1]
    assert (tmp_path / "run000_step1" / "chain.log").exists()


def test_held_gives_up_after_the_smallest_step(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(offset.spice, "run", logged_run(decks, fail=(1, 2, 3, 4)))
    chain = offset.Chain(fake_corner(tmp_path), offset.Mismatch(), tmp_path)
    with pytest.raises(SpiceError):
        chain.held(64)
    assert len(decks) == len(offset.STEPS)
    assert ".tran 2p" in decks[-1]


def test_held_passes_other_ngspice_failures_on(tmp_path, monkeypatch):
    def run(deck, folder, name, measures=()):
        raise SpiceError("chain: no value for q1, see chain.log")

    monkeypatch.setattr(offset.spice, "run", run)
    chain = offset.Chain(fake_corner(tmp_path), offset.Mismatch(), tmp_path)
    with pytest.raises(SpiceError):
        chain.held(64)


# far codes in one run
@pytest.mark.parametrize("start, trip, codes", [
    (69, 61, [69, 68, 67, 66, 65, 64, 63]), (53, 61, [53, 54, 55, 56, 57, 58]),
    (62, 61, []), (59, 61, []), (58, 61, [58]), (63, 61, [63]), (255, 250, [255, 254, 253, 252])])
def test_far_codes_stop_short_of_the_trip(start, trip, codes):
    assert offset.far_codes(start, trip) == codes


@pytest.mark.parametrize("side", [1, -1])
def test_loop_runs_its_far_codes_in_one_sweep(side):
    chain = Comparator(7.3e-3)
    result = offset.measure(None, offset.Mismatch(), None, 0, side, chain=chain)
    assert result.loop.code == result.trip == 61
    assert chain.swept == offset.far_codes(result.start, result.trip)
    assert len(chain.swept) == (7 if side > 0 else 6)


def test_a_far_code_on_the_wrong_side_of_the_trip_raises():
    chain = Comparator(7.3e-3)
    chain.sweep = lambda codes: [0] * (len(codes) - 1) + [1]
    with pytest.raises(SpiceError):
        offset.measure(None, offset.Mismatch(), None, 0, 1, chain=chain)


def sweep_values(edges_mv, vdd=0.7):
    found = {f"q{n}": 0.0 for n in range(len(edges_mv))}
    found.update({f"ref_edge{n}": level * 1e-3 for n, level in enumerate(edges_mv)})
    found.update(vfix_level=0.125, ref_level=0.134, inp_level=0.125)
    return found


def swept_chain(tmp_path, monkeypatch, edges_mv):
    decks = []

    def run(deck, folder, name, measures=()):
        decks.append(deck)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "chain.log").write_text(TABLE.format(q=0.0))
        return sweep_values(edges_mv)

    monkeypatch.setattr(offset.spice, "run", run)
    chain = offset.Chain(fake_corner(tmp_path), offset.Mismatch(), tmp_path, latch_low=True)
    return chain, decks


def test_sweep_steps_the_code_between_decisions(tmp_path, monkeypatch):
    step = 0.125 / 64 * 1e3
    chain, decks = swept_chain(tmp_path, monkeypatch, [134.0, 134.0 - step, 134.0 - 2 * step])
    assert chain.sweep([69, 68, 67]) == [0, 0, 0]
    deck = decks[0]
    assert ".ic v(q)=0 v(qb)=0.7 v(qr)=0" in deck
    # 69 -> 68 turns b0 off and b2 on, 68 -> 67 turns b0, b1 on and b2 off
    assert "Vb0 b0_src 0 pwl(0.000p 0.7 90.000p 0.7 105.000p 0 340.000p 0 355.000p 0.7)" in deck
    assert "Vb6 b6_src 0 0.7" in deck and "Vb7 b7_src 0 0\n" in deck
    assert deck.count(".meas tran q") == 3 and ".meas tran ref_edge2" in deck


@pytest.mark.parametrize("error", [0.6, -0.6])
def test_sweep_refuses_a_reference_off_its_step(tmp_path, monkeypatch, error):
    step = 0.125 / 64 * 1e3
    chain, _ = swept_chain(tmp_path, monkeypatch,
                           [134.0, 134.0 - step + error * step, 134.0 - 2 * step])
    with pytest.raises(SpiceError):
        chain.sweep([69, 68, 67])


def test_sweep_asks_for_every_reference_level(tmp_path, monkeypatch):
    asked = []

    def run(deck, folder, name, measures=()):
        asked.extend(measures)
        raise SpiceError("chain: no value for ref_edge2, see chain.log")

    monkeypatch.setattr(offset.spice, "run", run)
    chain = offset.Chain(fake_corner(tmp_path), offset.Mismatch(), tmp_path, latch_low=True)
    with pytest.raises(SpiceError):
        chain.sweep([69, 68, 67])
    assert {"ref_edge0", "ref_edge1", "ref_edge2", "q2"} <= set(asked)


def test_sweep_needs_low_latches(tmp_path):
    chain = offset.Chain(fake_corner(tmp_path), offset.Mismatch(), tmp_path)
    with pytest.raises(ValueError):
        chain.sweep([69, 68])


def test_low_latches_read_the_first_edge(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(offset.spice, "run", logged_run(decks))
    chain = offset.Chain(fake_corner(tmp_path), offset.Mismatch(), tmp_path, latch_low=True)
    chain.decide(64)
    assert ".ic v(q)=0" in decks[0] and ".meas tran q1 " not in decks[0]
    old = offset.Chain(fake_corner(tmp_path / "old"), offset.Mismatch(), tmp_path / "old")
    old.decide(64)
    assert ".ic" not in decks[1] and ".meas tran q1 " in decks[1]


def test_a_longer_run_serves_a_shorter_one(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(offset.spice, "run", logged_run(decks))
    chain = offset.Chain(fake_corner(tmp_path), offset.Mismatch(), tmp_path, latch_low=True)
    assert chain.held(64, None, 2).samples == [0, 1]
    assert chain.decide(64) == 0
    assert len(decks) == 1
