import importlib.util
import os
import re

import numpy as np
import pytest

from bogrel import measure
from bogrel.spice import ROOT, SpiceError, read_wrdata, run

spec = importlib.util.spec_from_file_location("demux_bench", ROOT / "benches" / "demux.py")
demux = importlib.util.module_from_spec(spec)
spec.loader.exec_module(demux)

PERIOD = demux.PERIOD
BL16 = demux.BL16_CYCLES
BL32 = BL16 + 8


def clk_falls(bursts, delay=90e-12):
    return np.concatenate([burst.first_edge + np.arange(burst.cycles) * PERIOD + PERIOD / 2 + delay
                           for burst in bursts])


def word_rises(bursts, lag=70e-12, delay=90e-12):
    falls = clk_falls(bursts, delay)
    picked, start = [], 0
    for burst in bursts:
        picked += list(falls[start + 2:start + burst.cycles:4] + lag)
        start += burst.cycles
    return np.array(picked)


# schedule and word count

def test_schedule_spaces_bursts_by_their_edges_and_the_idle():
    bursts = demux.schedule([BL16, BL32], first_edge=1e-9, idle=4e-9)
    assert bursts[0].first_edge == pytest.approx(1e-9)
    assert bursts[1].first_edge == pytest.approx(1e-9 + 14.5 * PERIOD + 4e-9)
    assert [burst.cycles for burst in bursts] == [BL16, BL32]


@pytest.mark.parametrize("cycles", [10, 12, 2])
def test_schedule_refuses_a_burst_that_ends_inside_a_word(cycles):
    with pytest.raises(SpiceError):
        demux.schedule([cycles])


def test_words_per_burst():
    assert BL16 == 15 and BL32 == 23
    assert demux.words_per_burst(BL16) == 4
    assert demux.words_per_burst(BL32) == 6


def test_strobe_source_has_the_bursts_rising_edges_only():
    bursts = demux.schedule([BL16, BL32])
    text = demux.strobe_source(0.7, bursts)
    values = [float(v) for v in re.search(r"pwl\(([^)]*)\)", text).group(1).split()[1::2]]
    rises = sum(1 for a, b in zip(values, values[1:]) if a == 0 and b > 0)
    assert rises == BL16 + BL32
    assert values[-1] == 0


def test_sample_times_put_even_bits_on_clk_and_odd_bits_on_clkb():
    bursts = demux.schedule([BL16], first_edge=1e-9)
    times = demux.sample_times(bursts, 20e-12, 30e-12)[0]
    assert times.size == 2 * BL16
    assert times[0] == pytest.approx(1e-9 + 20e-12)
    assert times[1] == pytest.approx(1e-9 + PERIOD / 2 + 30e-12)
    assert times[20] == pytest.approx(1e-9 + 10 * PERIOD + 20e-12)


# expected words

def test_words_of_a_lone_burst():
    bursts = demux.schedule([BL16])
    stream = np.arange(2 * BL16) % 2
    stream[2] = 1
    words = demux.expected_words([stream], bursts)[0]
    assert words.shape == (4, 8)
    assert list(words[0, :4]) == [-1] * 4
    # sample 1 of each slice (bits 0 and 1) sits in word 1, place 2
    assert list(words[0, 4:]) == [stream[0], stream[1], stream[2], stream[3]]
    # sample 14 of each slice (bits 26 and 27) closes word 4
    assert list(words[3, 6:]) == [stream[26], stream[27]]
    assert words[1, 0] == stream[4] and words[1, 1] == stream[5]


def test_words_of_a_second_burst_start_with_the_first_ones_last_samples():
    bursts = demux.schedule([BL16, BL16])
    first = np.zeros(2 * BL16, dtype=int)
    first[[26, 29]] = 1
    second = np.ones(2 * BL16, dtype=int)
    words = demux.expected_words([first, second], bursts)[1]
    # places 0 and 1: samples 14 and 15 of the first burst, rising then falling
    assert list(words[0, :4]) == [first[26], first[27], first[28], first[29]]
    assert list(words[0, :4]) == [1, 0, 0, 1]


def test_words_of_a_bl32_burst_end_on_its_second_last_samples():
    bursts = demux.schedule([BL32])
    stream = np.random.default_rng(3).integers(0, 2, 2 * BL32)
    words = demux.expected_words([stream], bursts)[0]
    assert words.shape == (6, 8)
    assert list(words[5, 6:]) == [stream[2 * 21], stream[2 * 21 + 1]]


def test_expected_words_refuse_a_stream_of_the_wrong_length():
    bursts = demux.schedule([BL16])
    with pytest.raises(SpiceError):
        demux.expected_words([np.zeros(2 * BL16 - 1, dtype=int)], bursts)


# word edges

def test_word_edges_pick_the_rise_after_every_fourth_fall():
    bursts = demux.schedule([BL16, BL16])
    rises = word_rises(bursts)
    edges = demux.word_edges(rises, clk_falls(bursts), bursts)
    assert [e.size for e in edges] == [4, 4]
    falls = clk_falls(bursts)
    assert edges[0] == pytest.approx(falls[[2, 6, 10, 14]] + 70e-12)
    assert edges[1] == pytest.approx(falls[[17, 21, 25, 29]] + 70e-12)


def test_word_edges_refuse_a_rise_in_the_idle():
    bursts = demux.schedule([BL16, BL16])
    rises = np.sort(np.append(word_rises(bursts), bursts[1].first_edge - 1e-9))
    with pytest.raises(SpiceError):
        demux.word_edges(rises, clk_falls(bursts), bursts)


def test_word_edges_refuse_a_missing_or_late_word():
    bursts = demux.schedule([BL16])
    rises = word_rises(bursts)
    with pytest.raises(SpiceError):
        demux.word_edges(rises[:-1], clk_falls(bursts), bursts)
    with pytest.raises(SpiceError):
        demux.word_edges(word_rises(bursts, lag=PERIOD / 2 + 5e-12), clk_falls(bursts), bursts)


def test_word_edges_refuse_a_word_one_fall_early():
    bursts = demux.schedule([BL16])
    falls = clk_falls(bursts)
    with pytest.raises(SpiceError):
        demux.word_edges(falls[[1, 5, 9, 13]] + 70e-12, falls, bursts)


def test_word_edges_refuse_a_missing_strobe_edge():
    bursts = demux.schedule([BL16])
    with pytest.raises(SpiceError):
        demux.word_edges(word_rises(bursts), clk_falls(bursts)[:-1], bursts)


# comparison and margin

def test_compare_words_counts_known_places_only():
    expected = np.array([[-1, -1, 1, 0, 1, 1, 0, 0]])
    read = np.array([[1, 0, 1, 0, 0, 1, 0, 1]])
    assert demux.compare_words(read, expected) == (2, 6)


def test_compare_words_catches_swapped_outputs():
    rng = np.random.default_rng(5)
    expected = rng.integers(0, 2, (3, 8))
    expected[:, 0], expected[:, 1] = 0, 1
    read = expected.copy()
    read[:, [0, 1]] = read[:, [1, 0]]
    errors, bits = demux.compare_words(read, expected)
    assert bits == 24 and errors == 6


def test_compare_words_refuses_a_shape_mismatch():
    with pytest.raises(SpiceError):
        demux.compare_words(np.zeros((2, 8)), np.zeros((3, 8)))


def test_edge_margin_is_the_closest_change_on_either_side():
    assert demux.edge_margin([1e-9, 2e-9], [0.9e-9, 2.03e-9, 1.2e-9]) == pytest.approx(0.03e-9)
    assert demux.edge_margin([2e-9, 1e-9], [1.2e-9, 0.95e-9]) == pytest.approx(0.05e-9)


def test_edge_margin_needs_edges_and_changes():
    with pytest.raises(SpiceError):
        demux.edge_margin([], [1e-9])
    with pytest.raises(SpiceError):
        demux.edge_margin([1e-9], [])



# div4 and demux4 on transistors

def test_div4_and_demux4_give_four_whole_words_for_a_bl16_burst_at_tt(tmp_path):
    vdd, edge, first = 0.7, 15e-12, 0.4e-9
    samples = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 0, 1, 0, 0, 1]
    models = os.path.join(os.environ["PDK_ROOT"], "asap7", "models", "ngspice", "7nm_TT.pm")
    deck = f"* div4 and demux4 on one bl16 burst\n.include {models}\n.temp 25\n"
    deck += ".param vdd=0.7 rscale=1 cscale=1 wscale=1\n"
    deck += "".join(f".include {ROOT / 'cells' / (cell + '.sp')}\n" for cell in ("div4", "demux4"))

    clock = ["0 0"]
    for k in range(BL16):
        rise = first + k * PERIOD
        clock += [f"{rise:.12g} 0", f"{rise + edge:.12g} {vdd}", f"{rise + PERIOD / 2:.12g} {vdd}",
                  f"{rise + PERIOD / 2 + edge:.12g} 0"]
    # sample k arrives after clk fall k, as rlatch hands it on
    data, level = ["0 0"], 0
    for k, bit in enumerate(samples):
        change = first + k * PERIOD + PERIOD / 2 + 20e-12
        data += [f"{change:.12g} {level * vdd}", f"{change + edge:.12g} {bit * vdd}"]
        level = bit
    shut = first + BL16 * PERIOD + 0.3e-9
    reset = f"0 {vdd} 0.2n {vdd} 0.22n 0 {shut:.12g} 0 {shut + 20e-12:.12g} {vdd}"
    stop = shut + 0.3e-9
    deck += f"""Vdd vdd 0 {vdd}
Vck ck 0 pwl({' '.join(clock)})
Vd d 0 pwl({' '.join(data)})
Vrst rst 0 pwl({reset})
Xdiv ck rst ckd ckdb ck1 ck1b vdd 0 div4
Xdm d ckd ckdb q0 q1 q2 q3 vdd 0 demux4
.control
tran 0.5p {stop:.6g} 0 1p
wrdata words.txt v(ck) v(ck1) v(q0) v(q1) v(q2) v(q3)
quit
.endc
.end
"""
    run(deck, tmp_path, "div4_demux4")
    waves = read_wrdata(tmp_path / "words.txt", 6)
    time = waves[:, 0]
    assert time[-1] > 0.999 * stop
    falls = measure.crossings(time, waves[:, 1], vdd / 2, "falling")
    rises = measure.crossings(time, waves[:, 2], vdd / 2, "rising")
    assert falls.size == BL16
    assert rises.size == 4
    assert np.all((rises > falls[[2, 6, 10, 14]]) & (rises < falls[[2, 6, 10, 14]] + PERIOD / 2))
    words = np.array([measure.bits_at(time, waves[:, 3 + k], rises, vdd / 2) for k in range(4)]).T
    # word 1 holds the level before the burst in q1, then samples 1 and 2
    assert list(words[0, 1:]) == [0] + samples[0:2]
    assert list(words[1]) == samples[2:6]
    assert list(words[2]) == samples[6:10]
    assert list(words[3]) == samples[10:14]
