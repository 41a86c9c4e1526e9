import numpy as np
import pytest

from bogrel import stimulus


def parse_pwl(text):
    body = text.strip()
    assert body.startswith("pwl(") and body.endswith(")")
    tokens = body[4:-1].replace("\n+", " ").split()
    times = [float(token.rstrip("p")) * 1e-12 for token in tokens[0::2]]
    values = [float(token) for token in tokens[1::2]]
    assert np.all(np.diff(times) > 0)
    return np.array(times), np.array(values)


def crossing(times, values, level, after, rising):
    """First time after `after` where the wave crosses `level` in the given direction."""
    grid = np.arange(after, times[-1], 0.05e-12)
    wave = np.interp(grid, times, values)
    above = wave >= level if rising else wave <= level
    index = np.argmax(above)
    assert above[index], "no crossing"
    return grid[index]


def test_prbs7_period_and_first_bits():
    bits = stimulus.prbs7(3 * 127, seed=0x7F)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    assert "".join(map(str, bits[:28])) == "0000001" "0000011" "0000101" "0001111"

    # every bit is the sum of the bits 7 and 6 places back, seed included
    history = [1] * 7 + bits
    assert all(history[n] == history[n - 7] ^ history[n - 6] for n in range(7, len(history)))


def test_prbs15_period():
    period = 32767
    bits = np.array(stimulus.prbs15(2 * period, seed=0x7FFF))
    assert np.array_equal(bits[:period], bits[period:])
    assert bits[:period].sum() == 16384

    # 32767 = 7 * 31 * 151, so no shorter period divides one of these
    for shorter in (period // 7, period // 31, period // 151):
        assert not np.array_equal(bits[:shorter], bits[shorter:2 * shorter])


def test_aggressor_seeds_differ():
    first, second = (stimulus.prbs15(256, seed) for seed in stimulus.AGGRESSOR_SEEDS)
    assert first != second
    with pytest.raises(ValueError):
        stimulus.prbs7(8, seed=0)


def test_nrz_levels_and_edges():
    bits = [1, 0, 0, 1, 1, 0, 1, 0]
    high, start, ui = 0.5, 200e-12, stimulus.UI
    times, values = parse_pwl(stimulus.nrz_pwl(bits, high, start, preamble=[0, 1]))
    pattern = [0, 1] + bits

    middles = start + (np.arange(len(pattern)) + 0.5) * ui
    assert np.allclose(np.interp(middles, times, values), high * np.array(pattern))
    assert np.interp(start - ui, times, values) == 0
    assert np.interp(start + (len(pattern) + 1) * ui, times, values) == 0

    # the rising edge into preamble bit 1 and the falling edge out of it
    boundary = start + ui
    low_mark = crossing(times, values, 0.2 * high, boundary - ui / 2, rising=True)
    high_mark = crossing(times, values, 0.8 * high, boundary - ui / 2, rising=True)
    assert high_mark - low_mark == pytest.approx(30e-12, abs=2e-12)
    assert (low_mark + high_mark) / 2 == pytest.approx(boundary, abs=1e-12)

    boundary = start + 2 * ui
    fall_high = crossing(times, values, 0.8 * high, boundary - ui / 2, rising=False)
    fall_low = crossing(times, values, 0.2 * high, boundary - ui / 2, rising=False)
    assert fall_low - fall_high == pytest.approx(30e-12, abs=2e-12)


def test_strobe_preamble_edges_and_skew():
    high, static, post, cycles = 0.5, 2, 1, 4
    toggle = stimulus.TOGGLING_PREAMBLE_CYCLES
    assert toggle == 6
    period, ui = stimulus.STROBE_PERIOD, stimulus.UI
    first_bit = stimulus.data_start(100e-12)
    assert first_bit == pytest.approx(100e-12 + 8 * period - 20e-12)
    true_text, complement_text = stimulus.strobe_pwl(cycles, high, first_bit)
    times, true = parse_pwl(true_text)
    complement = np.interp(times, *parse_pwl(complement_text))
    assert np.allclose(true + complement, high)

    # held low for the static preamble, then rising on each cycle boundary
    first_edge = first_bit + stimulus.DQS_SKEW - toggle * period
    assert first_edge - static * period == pytest.approx(100e-12)
    assert np.all(np.interp(np.linspace(0, first_edge - 30e-12, 50), times, true) == 0)
    rises = [crossing(times, true, high / 2, t - ui / 2, rising=True)
             for t in first_edge + period * np.arange(toggle + cycles + post)]
    falls = [crossing(times, true, high / 2, t - ui / 2, rising=False)
             for t in first_edge + ui + period * np.arange(toggle + cycles + post)]
    expected = first_edge + period * np.arange(toggle + cycles + post)
    assert np.allclose(rises, expected, atol=0.1e-12)
    assert np.allclose(falls, expected + ui, atol=0.1e-12)

    # rising at the first data bit plus the skew, low after the postamble
    assert rises[toggle] - first_bit == pytest.approx(20e-12, abs=0.1e-12)
    assert true[-1] == 0 and len(rises) == toggle + cycles + post


def test_strobe_preamble_length_moves_the_first_edge_only():
    high, period = 0.5, stimulus.STROBE_PERIOD
    first_bit = 3e-9
    short_text, _ = stimulus.strobe_pwl(8, high, first_bit, toggle=2)
    long_text, _ = stimulus.strobe_pwl(8, high, first_bit)
    short_times, short = parse_pwl(short_text)
    long_times, long = parse_pwl(long_text)

    # four more cycles ahead of the same data edges
    assert long_times[1] == pytest.approx(short_times[1] - 4 * period)
    assert long_times[-1] == pytest.approx(short_times[-1])
    assert len(long) - len(short) == 4 * 4
    assert stimulus.data_start(1e-9) - stimulus.data_start(1e-9, toggle=2) == pytest.approx(4 * period)


def test_two_bursts_count_their_own_edges_and_idle_low():
    high, ui = 0.5, stimulus.UI
    firsts = [stimulus.data_start(100e-12), stimulus.data_start(6e-9)]
    true_text, _ = stimulus.strobe_bursts_pwl([(8, firsts[0]), (8, firsts[1])], high)
    times, true = parse_pwl(true_text)
    grid = np.arange(0, times[-1] + 1e-9, 0.1e-12)
    wave = np.interp(grid, times, true) > high / 2
    rises = grid[1:][~wave[:-1] & wave[1:]]
    assert rises.size == 2 * (stimulus.TOGGLING_PREAMBLE_CYCLES + 8 + 1)
    assert np.all((rises < firsts[0] + 20 * ui) | (rises > 6e-9))

    bits = [[1, 0, 1, 1], [0, 1, 1, 0]]
    times, values = parse_pwl(stimulus.bursts_pwl([(bits[0], 1e-9), (bits[1], 3e-9)], high))
    for segment, start in zip(bits, (1e-9, 3e-9)):
        middles = start + (np.arange(4) + 0.5) * ui
        assert np.allclose(np.interp(middles, times, values), high * np.array(segment))
    assert np.interp(2e-9, times, values) == 0
    with pytest.raises(ValueError):
        stimulus.bursts_pwl([(bits[0], 3e-9), (bits[1], 1e-9)], high)
    with pytest.raises(ValueError):
        stimulus.strobe_bursts_pwl([(8, firsts[0]), (8, firsts[0] + 1e-9)], high)


def test_strobe_drivers_release_after_each_postamble():
    high, period = 0.5, stimulus.STROBE_PERIOD
    firsts = [stimulus.data_start(1e-9), stimulus.data_start(8e-9)]
    times, enable = parse_pwl(stimulus.strobe_drive_pwl([(8, firsts[0]), (8, firsts[1])]))
    true_times, true = parse_pwl(stimulus.strobe_bursts_pwl([(8, firsts[0]), (8, firsts[1])], high)[0])
    assert set(enable) == {0.0, 1.0}
    for first_bit, start in zip(firsts, (1e-9, 8e-9)):
        # on at the static preamble's start, off the static postamble after the postamble's end
        end = (first_bit + stimulus.DQS_SKEW + (16 + 2) * stimulus.UI
               + stimulus.STATIC_POSTAMBLE_CYCLES * period)
        assert crossing(times, enable, 0.5, start - period, rising=True) == pytest.approx(start, abs=0.1e-12)
        assert crossing(times, enable, 0.5, start + period, rising=False) == pytest.approx(end, abs=0.1e-12)
        last_fall = crossing(true_times, true, high / 2, end - 1.5 * stimulus.UI
                             - stimulus.STATIC_POSTAMBLE_CYCLES * period, rising=False)
        assert end - last_fall == pytest.approx(stimulus.UI + stimulus.STATIC_POSTAMBLE_CYCLES * period,
                                                abs=0.1e-12)
        # the driver turns off over one driver edge
        off = crossing(times, enable, 0.99, start + period, rising=False)
        assert crossing(times, enable, 0.01, off, rising=False) - off == pytest.approx(0.98 * stimulus.EDGE, abs=0.2e-12)
    assert np.interp(6.5e-9, times, enable) == 0 and enable[0] == 0 and enable[-1] == 0
    with pytest.raises(ValueError):
        stimulus.strobe_drive_pwl([(8, firsts[0]), (8, firsts[0] + 2e-9)])
