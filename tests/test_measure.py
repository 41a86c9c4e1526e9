import numpy as np
import pytest

from bogrel import measure
from bogrel.spice import SpiceError, read_wrdata

UI = 125e-12
SWING = 0.1


def nrz(bits, rise, fall, ui=UI, swing=SWING, step=1e-12):
    """Trapezoid NRZ of +-swing, each transition centred on its bit boundary."""
    times, values = [0.0], [swing * (2 * bits[0] - 1)]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            edge = rise if bits[n] else fall
            times += [n * ui - edge / 2, n * ui + edge / 2]
            values += [swing * (2 * bits[n - 1] - 1), swing * (2 * bits[n] - 1)]
    times.append(len(bits) * ui)
    values.append(swing * (2 * bits[-1] - 1))
    t = np.arange(0.0, len(bits) * ui, step)
    return t, np.interp(t, times, values)


# crossings

def test_crossings_of_a_sine():
    t = np.linspace(0, 3e-9, 3001)
    v = np.sin(2 * np.pi * 1e9 * t)
    rising = measure.crossings(t, v, 0.5, "rising")
    falling = measure.crossings(t, v, 0.5, "falling")
    assert rising == pytest.approx(np.array([1, 13, 25]) / 12 * 1e-9, abs=0.05e-12)
    assert falling == pytest.approx(np.array([5, 17, 29]) / 12 * 1e-9, abs=0.05e-12)
    both = measure.crossings(t, v, 0.5, "both")
    assert both == pytest.approx(np.sort(np.concatenate([rising, falling])))


def test_crossings_of_a_trapezoid_are_exact():
    t = np.array([0, 10, 30, 50, 90, 100.0]) * 1e-12
    v = np.array([0, 0, 1, 1, 0, 0.0])
    assert measure.crossings(t, v, 0.25, "rising") == pytest.approx([15e-12])
    assert measure.crossings(t, v, 0.25, "falling") == pytest.approx([80e-12])


def test_crossings_rejects_bad_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.crossings(t, np.full(11, np.nan), 0.0, "rising")
    with pytest.raises(ValueError):
        measure.crossings(t, np.zeros(10), 0.0, "rising")
    with pytest.raises(ValueError):
        measure.crossings([], [], 0.0, "both")
    with pytest.raises(ValueError):
        measure.crossings(t, np.zeros(11), 0.0, "up")
    with pytest.raises(ValueError):
        measure.crossings(t[::-1], np.zeros(11), 0.0, "both")


# decisions

def test_bits_at_bit_centres():
    bits = measure.prbs(7, 60)
    t, v = nrz(bits, 30e-12, 30e-12)
    centres = (np.arange(60) + 0.5) * UI
    assert np.array_equal(measure.bits_at(t, v, centres, 0.0), bits)
    assert measure.bits_at(t, v, centres, 0.2).sum() == 0


def test_bits_at_rejects_times_outside_and_nan():
    t, v = nrz([0, 1, 0, 1], 30e-12, 30e-12)
    with pytest.raises(ValueError):
        measure.bits_at(t, v, [t[-1] + 1e-12], 0.0)
    with pytest.raises(ValueError):
        measure.bits_at(t, v, [np.nan], 0.0)
    with pytest.raises(ValueError):
        measure.bits_at(t, v, [], 0.0)


# PRBS

def test_prbs7_period_and_balance():
    bits = measure.prbs(7, 254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64


def bursts_received(sent, slip, extra=8, word=8, seed=3):
    """Each burst's bits behind `slip` stale bits and ahead of `extra` more, cut into words."""
    rng = np.random.default_rng(seed)
    tables = []
    for bits in sent:
        stream = np.concatenate([rng.integers(0, 2, slip), bits, rng.integers(0, 2, extra)])
        stream = stream[:stream.size // word * word]
        tables.append(stream.reshape(-1, word).copy())
    return tables


def test_compare_bursts_finds_slip_and_planted_errors():
    sent = [measure.prbs(7, 16, seed) for seed in (1, 9, 77)]
    received = bursts_received(sent, slip=5, extra=11)
    received[0][0, 5] ^= 1
    received[2][2, 4] ^= 1
    assert measure.compare_bursts(received, sent) == (2, 48, 5)
    long = measure.prbs(7, 288)
    assert measure.compare_bursts(bursts_received([long], slip=3, extra=5), [long]) == (0, 288, 3)


def test_compare_bursts_compares_the_first_bit():
    sent = [measure.prbs(7, 16, 5)]
    received = bursts_received(sent, slip=2)
    received[0][0, 2] ^= 1
    assert measure.compare_bursts(received, sent)[0] == 1


def test_compare_bursts_rejects_a_scrambled_word_order():
    sent = [measure.prbs(7, 288)]
    received = bursts_received(sent, slip=4)
    order = [3, 1, 0, 2, 7, 5, 6, 4]
    with pytest.raises(ValueError, match="lock"):
        measure.compare_bursts([received[0][:, order]], sent)


def test_compare_bursts_counts_two_swapped_outputs():
    sent = [measure.prbs(7, 288)]
    received = bursts_received(sent, slip=4)
    swapped = received[0][:, [0, 1, 3, 2, 4, 5, 6, 7]]
    errors, bits, _ = measure.compare_bursts([swapped], sent)
    assert bits == 288
    assert errors >= bits / 16


def test_compare_bursts_needs_one_slip_for_every_burst():
    sent = [measure.prbs(7, 16, seed) for seed in (1, 9)]
    first = bursts_received(sent[:1], slip=2)
    second = bursts_received(sent[1:], slip=3)
    errors, bits, _ = measure.compare_bursts(first + second, sent)
    assert errors > 0


def test_compare_bursts_fails_without_lock():
    sent = [measure.prbs(7, 288)]
    rng = np.random.default_rng(7)
    with pytest.raises(ValueError, match="lock"):
        measure.compare_bursts([rng.integers(0, 2, (40, 8))], sent)
    inverted = 1 - bursts_received(sent, slip=0)[0]
    with pytest.raises(ValueError, match="lock"):
        measure.compare_bursts([inverted], sent)


def test_compare_bursts_fails_on_short_or_garbled_input():
    sent = [measure.prbs(7, 16)]
    with pytest.raises(ValueError, match="shorter"):
        measure.compare_bursts([np.zeros((1, 8), dtype=int)], sent)
    with pytest.raises(ValueError):
        measure.compare_bursts([], [])
    with pytest.raises(ValueError):
        measure.compare_bursts([np.full((3, 8), 2)], sent)
    with pytest.raises(ValueError):
        measure.compare_bursts([np.zeros((3, 4), dtype=int)], sent)
    with pytest.raises(ValueError):
        measure.compare_bursts([np.zeros((3, 8))], sent + sent)


# eye

def eye_case(shift=10e-12, stride=1, rise=40e-12, fall=60e-12, flips=(), threshold=0.25 * SWING):
    sent = measure.prbs(7, 300)
    shown = sent.copy()
    shown[list(flips)] ^= 1
    t, v = nrz(shown, rise, fall)
    edges = (np.arange(20, 280, stride) + 0.5) * UI + shift
    return measure.eye(t, v, edges, UI, threshold, sent)


def test_eye_of_a_known_trapezoid():
    # a 1 opens 5 ps after its rising boundary (rise/8) and shuts 7.5 ps before its falling one (fall/8)
    height, width = eye_case()
    assert height == pytest.approx(2 * SWING, rel=1e-6)
    assert width == pytest.approx((UI - 12.5e-12) / UI, abs=0.002)


def test_eye_with_a_given_offset_and_uneven_time_steps():
    sent = measure.prbs(7, 300)
    t, v = nrz(sent, 40e-12, 60e-12)
    rng = np.random.default_rng(3)
    uneven = np.sort(np.concatenate([[0.0, t[-1]], rng.uniform(0, t[-1], t.size // 2)]))
    wave = np.interp(uneven, t, v)
    edges = (np.arange(20, 280) + 0.5) * UI + 10e-12
    height, width = measure.eye(uneven, wave, edges, UI, 0.25 * SWING, sent, offset=20)
    assert height == pytest.approx(2 * SWING, rel=1e-3)
    assert width == pytest.approx(0.9, abs=0.01)
    assert measure.eye(uneven, wave, edges, UI, 0.25 * SWING, sent, offset=21)[0] < 0


def test_eye_width_does_not_depend_on_the_sampling_point_inside_it():
    assert eye_case(shift=-20e-12)[1] == pytest.approx(0.9, abs=0.002)
    assert eye_case(shift=30e-12)[1] == pytest.approx(0.9, abs=0.002)


def test_eye_width_follows_threshold_and_edges():
    assert eye_case(threshold=0.5 * SWING)[1] == pytest.approx(1 - 25e-12 / UI, abs=0.002)
    assert eye_case(threshold=-0.5 * SWING)[1] == pytest.approx(1 - 25e-12 / UI, abs=0.002)
    assert eye_case(rise=80e-12, fall=20e-12)[1] == pytest.approx(1 - 12.5e-12 / UI, abs=0.002)


def test_eye_of_one_half_rate_slice():
    height, width = eye_case(stride=2)
    assert height == pytest.approx(2 * SWING, rel=1e-6)
    assert width == pytest.approx(0.9, abs=0.002)


def test_eye_height_sees_one_low_one():
    sent = measure.prbs(7, 300)
    t, v = nrz(sent, 40e-12, 60e-12)
    ones = np.flatnonzero(sent[20:280]) + 20
    low = (t > ones[5] * UI + 40e-12) & (t < (ones[5] + 1) * UI - 40e-12)
    v[low] = 0.6 * SWING
    edges = (np.arange(20, 280) + 0.5) * UI
    height, _ = measure.eye(t, v, edges, UI, 0.0, sent)
    assert height == pytest.approx(1.6 * SWING, rel=1e-6)


def test_closed_eye_gives_no_width_and_no_height():
    height, width = eye_case(flips=(50, 120, 200))
    assert height == pytest.approx(-2 * SWING, rel=1e-6)
    assert width == 0.0
    height, width = eye_case(threshold=1.5 * SWING)
    assert width == 0.0
    assert height == pytest.approx(2 * SWING, rel=1e-6)


def test_eye_rejects_bad_input():
    sent = measure.prbs(7, 300)
    t, v = nrz(sent, 40e-12, 60e-12)
    edges = (np.arange(20, 280) + 0.5) * UI
    with pytest.raises(ValueError):
        measure.eye(t, v, edges[:5], UI, 0.0, sent)
    with pytest.raises(ValueError):
        measure.eye(t, v, [], UI, 0.0, sent)
    bad = v.copy()
    bad[1000] = np.nan
    with pytest.raises(ValueError):
        measure.eye(t, bad, edges, UI, 0.0, sent)
    with pytest.raises(ValueError):
        measure.eye(t, v, edges, UI, 0.0, sent[:50])
    with pytest.raises(ValueError):
        measure.eye(t, v, edges + np.resize([0, 40e-12], edges.size), UI, 0.0, sent)


# energy

def test_energy_of_a_known_current():
    t = np.linspace(0, 10e-9, 10001)
    current = -1e-3 + 0.5e-3 * np.sin(2 * np.pi * 1e9 * t)
    assert measure.energy_fj_per_bit(t, current, 0.7, 8e9) == pytest.approx(87.5, rel=1e-4)
    assert measure.energy_fj_per_bit(t, current, 0.7, 8e9, share=1 / 8) == pytest.approx(87.5 / 8, rel=1e-4)
    assert measure.energy_fj_per_bit(t, current, np.full(t.size, 0.5), 4e9) == pytest.approx(125, rel=1e-4)


def test_energy_rejects_an_absorbing_supply_and_bad_input():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError, match="absorbs"):
        measure.energy_fj_per_bit(t, np.full(101, 1e-3), 0.7, 8e9)
    with pytest.raises(ValueError):
        measure.energy_fj_per_bit(t, np.full(101, np.nan), 0.7, 8e9)
    with pytest.raises(ValueError):
        measure.energy_fj_per_bit(t, np.full(100, -1e-3), 0.7, 8e9)
    with pytest.raises(ValueError):
        measure.energy_fj_per_bit(t, np.full(101, -1e-3), 0.7, 0.0)


# worst

def test_worst_in_both_orders():
    eyes = [(0.120, 0.61), (0.080, 0.72)]
    assert measure.worst(eyes, key=lambda e: e[0]) == (0.080, 0.72)
    assert measure.worst(eyes[::-1], key=lambda e: e[0]) == (0.080, 0.72)
    assert measure.worst(eyes, key=lambda e: e[1]) == (0.120, 0.61)
    assert measure.worst(eyes[::-1], key=lambda e: e[1]) == (0.120, 0.61)
    assert measure.worst([3, 7], key=lambda errors: -errors) == 7
    assert measure.worst([7, 3], key=lambda errors: -errors) == 7


def test_worst_rejects_empty_and_nan():
    with pytest.raises(ValueError):
        measure.worst([], key=float)
    with pytest.raises(ValueError):
        measure.worst([1.0, np.nan], key=float)


# ngspice waveform files

def test_wrdata_missing_truncated_or_garbled(tmp_path):
    with pytest.raises(SpiceError):
        read_wrdata(tmp_path / "none.txt", 2)

    good = "\n".join(f" {k}e-12 {k * 0.01} {k}e-12 {-k * 0.01}" for k in range(5))
    (tmp_path / "cut.txt").write_text(good + "\n 5e-12 0.05 5e-12\n")
    with pytest.raises((ValueError, SpiceError)):
        read_wrdata(tmp_path / "cut.txt", 2)

    (tmp_path / "one.txt").write_text(good + "\n")
    with pytest.raises(SpiceError):
        read_wrdata(tmp_path / "one.txt", 3)

    (tmp_path / "nan.txt").write_text(good + "\n 5e-12 nan 5e-12 -0.05\n")
    data = read_wrdata(tmp_path / "nan.txt", 2)
    with pytest.raises(ValueError):
        measure.crossings(data[:, 0], data[:, 1], 0.02, "rising")


# bit centres at the sampler

def test_data_lag_finds_the_delay_of_the_crossings():
    bits = [0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 1, 1, 1, 0, 0, 1, 0, 0]
    t, v = nrz([0] * 4 + bits + [0] * 4, 20e-12, 20e-12)
    # the burst's bits start 4 UI into the wave, here seen 17 ps and 2 UI late
    nominal = (np.arange(len(bits) + 1) + 2) * UI - 17e-12
    lag = measure.data_lag(t, v, 0.0, nominal, bits, UI / 2)
    assert lag == pytest.approx(2 * UI + 17e-12, abs=0.2e-12)
    # and 17 ps early
    lag = measure.data_lag(t, v, 0.0, nominal + 2 * UI + 34e-12, bits, UI / 2)
    assert lag == pytest.approx(-17e-12, abs=0.2e-12)


def test_data_lag_needs_crossings_and_matching_bits():
    t = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(ValueError):
        measure.data_lag(t, np.full_like(t, 0.1), 0.0, np.arange(16) * UI, [0, 1] * 7 + [1], UI / 2)
    with pytest.raises(ValueError):
        measure.data_lag(t, np.full_like(t, 0.1), 0.0, [np.nan, UI], [1], UI / 2)
    t, v = nrz([0, 1, 1, 0, 1, 0, 0, 1], 20e-12, 20e-12)
    with pytest.raises(ValueError):
        measure.data_lag(t, v, 0.0, np.arange(9) * UI, [0, 1, 1], UI / 2)


def test_centre_offsets_against_each_bits_own_edges():
    bits = [0, 1, 0, 1, 1, 0, 0, 0]
    t, v = nrz(bits, 20e-12, 20e-12)
    # bit 1 spans 125 to 250 ps and bit 2 250 to 375 ps; both are sampled 10 ps after their middles
    instants = [197.5e-12, 322.5e-12]
    edges = [[UI, 2 * UI], [2 * UI, 3 * UI]]
    found = measure.centre_offsets(t, v, 0.0, instants, edges, UI / 2)
    assert found == pytest.approx([10e-12, 10e-12], abs=0.2e-12)

    # a trailing edge 10 ps late moves the bit's own centre by 5 ps
    t_narrow = t.copy()
    v_narrow = np.interp(t, t + np.where(t > 1.5 * UI, 10e-12, 0.0), v)
    late = measure.centre_offsets(t_narrow, v_narrow, 0.0, instants[:1], edges[:1], UI / 2)
    assert late[0] == pytest.approx(10e-12 - 5e-12, abs=0.5e-12)


def test_centre_offsets_nan_without_an_edge():
    bits = [0, 1, 1, 0, 0, 0]
    t, v = nrz(bits, 20e-12, 20e-12)
    # bit 4 (a 0 after a 0) has no leading crossing
    found = measure.centre_offsets(t, v, 0.0, [4.5 * UI], [[4 * UI, 5 * UI]], UI / 2)
    assert np.isnan(found[0])


def test_centre_offsets_reject_garbled_input():
    t, v = nrz([0, 1, 0, 1], 20e-12, 20e-12)
    with pytest.raises(ValueError):
        measure.centre_offsets(t, v, 0.0, [UI], [[2 * UI, UI]], UI / 2)
    with pytest.raises(ValueError):
        measure.centre_offsets(t, v, 0.0, [UI, 2 * UI], [[UI, 2 * UI]], UI / 2)
    with pytest.raises(ValueError):
        measure.centre_offsets(t, v, 0.0, [np.nan], [[UI, 2 * UI]], UI / 2)


def test_compare_bursts_at_a_given_slip_counts_its_own_errors():
    sent = [measure.prbs(7, 64, 3)]
    received = bursts_received(sent, slip=5, extra=11)
    assert measure.compare_bursts(received, sent, slip=5) == (0, 64, 5)
    errors, bits, slip = measure.compare_bursts(received, sent, slip=4)
    assert (bits, slip) == (64, 4) and errors > 8


def test_compare_bursts_rejects_a_slip_past_the_stream():
    sent = [measure.prbs(7, 16, 3)]
    received = bursts_received(sent, slip=1, extra=2)
    with pytest.raises(ValueError, match="slip"):
        measure.compare_bursts(received, sent, slip=40)
    with pytest.raises(ValueError, match="slip"):
        measure.compare_bursts(received, sent, slip=-1)
