import numpy as np
import pytest

from bogrel import lane, stimulus
from bogrel.spice import SpiceError

VDD = 0.7
STEP = 1e-12


def square(time, first, period, high=VDD, width=None, edge=10e-12):
    """Trapezoid clock whose rising half-level crossings sit at first + k period, low before first."""
    width = period / 2 if width is None else width
    phase = np.mod(time - first + edge / 2, period)
    wave = high * (np.clip(phase / edge, 0, 1) - np.clip((phase - width) / edge, 0, 1))
    wave[time < first - edge / 2] = 0
    return wave


def strobe_waves(delay, clk_first=None, stop=12e-9):
    burst = lane.pattern_burst(16, start=2e-9)
    first_edge = burst.first_bit + 20e-12 - 2 * lane.PERIOD
    time = np.arange(0, stop, STEP)
    dqs_t = square(time, first_edge, lane.PERIOD, 0.5)
    dqs_t[time > burst.last_edge + 0.1e-9] = 0
    clk = square(time, first_edge + delay if clk_first is None else clk_first, lane.PERIOD)
    return {"time": time, "dqs_t": dqs_t, "dqs_c": 0.5 - dqs_t, "clk": clk}, burst


@pytest.mark.parametrize("delay", [180e-12, 430e-12, 560e-12])
def test_strobe_delay_longer_than_a_period(delay):
    waves, burst = strobe_waves(delay)
    assert lane.strobe_delay(waves, VDD, burst) == pytest.approx(delay, abs=0.2e-12)


def test_strobe_delay_fails_on_an_early_or_missing_clock():
    waves, burst = strobe_waves(300e-12, clk_first=2.2e-9)
    with pytest.raises(SpiceError):
        lane.strobe_delay(waves, VDD, burst)
    waves, burst = strobe_waves(300e-12)
    waves["clk"] = np.zeros_like(waves["clk"])
    with pytest.raises(SpiceError):
        lane.strobe_delay(waves, VDD, burst)


def word_waves(words_by_burst, bursts, period=1e-9):
    """ck1 rising once a word, 0.5 ns into each word slot, and the demux outputs holding each word."""
    time = np.arange(0, bursts[-1].last_edge + 3e-9, STEP)
    ck1 = np.zeros_like(time)
    outputs = {name: np.zeros_like(time) for name in lane.WORD_ORDER}
    for words, burst in zip(words_by_burst, bursts):
        for k, word in enumerate(words):
            begin = burst.start + 0.5e-9 + k * period
            inside = (time >= begin) & (time < begin + period)
            for name, bit in zip(lane.WORD_ORDER, word):
                outputs[name][inside] = VDD * bit
            ck1[(time >= begin + 0.5 * period) & (time < begin + 0.75 * period)] = VDD
    waves = {"time": time, "ck1": ck1}
    waves.update(outputs)
    return waves


def test_burst_words_grouped_by_burst_in_fixed_order():
    bursts = lane.read_bursts()
    rng = np.random.default_rng(5)
    words = [rng.integers(0, 2, (3, 8)) for _ in bursts]
    groups, margin = lane.burst_words(word_waves(words, bursts), VDD, bursts)
    assert [group.shape for group in groups] == [(3, 8)] * len(bursts)
    for group, sent in zip(groups, words):
        assert np.array_equal(group, sent)
    assert margin == pytest.approx(0.5e-9, abs=2e-12)


def test_burst_words_fail_without_ck1():
    bursts = lane.read_bursts()
    waves = word_waves([np.zeros((3, 8), dtype=int)] * len(bursts), bursts)
    waves["ck1"] = np.zeros_like(waves["ck1"])
    with pytest.raises(SpiceError):
        lane.burst_words(waves, VDD, bursts)


def test_read_bursts_are_apart_by_the_idle():
    bursts = lane.read_bursts()
    assert len(bursts) == 2 and all(len(burst.victim) == 16 for burst in bursts)
    for before, after in zip(bursts[:-1], bursts[1:]):
        assert after.start - before.last_edge == pytest.approx(lane.IDLE)
    assert bursts[0].victim != bursts[1].victim


def test_bursts_open_with_a_lone_one_between_edges():
    for burst in lane.read_bursts() + [lane.prbs_burst()]:
        assert burst.victim[:3] == [1, 0, 1]


def lane_corner(tmp_path, name):
    return lane.Corner(name, tmp_path / "h.sp", tmp_path / "n.sp", tmp_path, 0.7, 0.5, 1.0, 1.0, 25.0, None)


def fake_ngspice(monkeypatch, stops):
    """A run that stops on the caps in stops and otherwise writes a two-row waves file."""
    caps = []

    def run(deck, folder, name):
        cap = float(deck.split("\ntran ")[1].split()[3])
        caps.append(cap)
        folder.mkdir(parents=True, exist_ok=True)
        if cap in stops:
            (folder / f"{name}.log").write_text(stops[cap])
            raise lane.SpiceError(f"{name}: ngspice reports 'doAnalyses'")
        (folder / f"{name}.log").write_text("")
        (folder / "waves.txt").write_text("0 0.1\n1e-09 0.2\n")

    monkeypatch.setattr(lane, "run", run)
    return caps


def test_lane_run_falls_back_to_the_short_cap(tmp_path, monkeypatch):
    monkeypatch.setattr(lane, "SHORT_STEP_CORNERS", set())
    caps = fake_ngspice(monkeypatch, {2.5e-12: "doAnalyses: TRAN:  Timestep too small; time = 6.1e-09"})
    corner = lane_corner(tmp_path, "ss_105c")
    burst = lane.pattern_burst(4)
    waves = lane.run_lane(corner, tmp_path / "run", lane.Setting(), lane.mismatch(), [burst], 1e-9, ["pad"], "t")
    assert caps == [2.5e-12, 2e-12]
    assert list(waves["pad"]) == [0.1, 0.2]
    assert lane.SHORT_STEP_CORNERS == {"ss_105c"}
    lane.run_lane(corner, tmp_path / "again", lane.Setting(), lane.mismatch(), [burst], 1e-9, ["pad"], "t")
    assert caps == [2.5e-12, 2e-12, 2e-12]


def test_lane_run_keeps_other_failures(tmp_path, monkeypatch):
    monkeypatch.setattr(lane, "SHORT_STEP_CORNERS", set())
    fake_ngspice(monkeypatch, {2.5e-12: "Error: no such vector pad"})
    corner = lane_corner(tmp_path, "tt")
    with pytest.raises(lane.SpiceError):
        lane.run_lane(corner, tmp_path / "run", lane.Setting(), lane.mismatch(), [lane.pattern_burst(4)], 1e-9,
                      ["pad"], "t")
    monkeypatch.setattr(lane, "SHORT_STEP_CORNERS", {"tt"})
    fake_ngspice(monkeypatch, {2e-12: "doAnalyses: TRAN:  Timestep too small"})
    with pytest.raises(lane.SpiceError):
        lane.run_lane(corner, tmp_path / "run", lane.Setting(), lane.mismatch(), [lane.pattern_burst(4)], 1e-9,
                      ["pad"], "t")


# the released strobe

def released_pair(bursts, time, residue=1e-3):
    """DQS_t and DQS_c at the receiver: driven inside each burst, near zero with a small ripple outside."""
    reads = [(len(burst.victim) // 2, burst.first_bit) for burst in bursts]
    true, complement = stimulus.strobe_bursts_pwl(reads, 0.25)
    enable = np.interp(time, *stimulus.pwl_points(stimulus.strobe_drive_pwl(reads)))
    ripple = residue * np.sin(2 * np.pi * time / 37e-12)
    dqs_t = enable * np.interp(time, *stimulus.pwl_points(true)) + ripple
    dqs_c = enable * np.interp(time, *stimulus.pwl_points(complement)) - ripple
    return dqs_t, dqs_c


def rising_edges(bursts):
    edges = []
    for burst in bursts:
        first = burst.first_bit + stimulus.DQS_SKEW - stimulus.TOGGLING_PREAMBLE_CYCLES * lane.PERIOD
        count = stimulus.TOGGLING_PREAMBLE_CYCLES + len(burst.victim) // 2 + 1
        edges.append(first + lane.PERIOD * np.arange(count))
    return edges


def test_strobe_edges_skip_the_residue_of_a_released_pair():
    bursts = lane.read_bursts(start=2e-9)
    time = np.arange(0, bursts[-1].last_edge + 2e-9, 0.5e-12)
    dqs_t, dqs_c = released_pair(bursts, time)
    found = lane.strobe_edges(time, dqs_t - dqs_c)
    expected = np.concatenate(rising_edges(bursts))
    assert found.size == expected.size
    assert np.allclose(found, expected, atol=0.5e-12)
    assert lane.measure.crossings(time, dqs_t - dqs_c, 0.0, "rising").size > 2 * expected.size


def test_clk_edges_outside_the_bursts_are_counted():
    bursts = lane.bench_bursts()
    time = np.arange(0, bursts[-1].last_edge + 2e-9, 0.5e-12)
    dqs_t, dqs_c = released_pair(bursts, time)
    waves = {"time": time, "dqs_t": dqs_t, "dqs_c": dqs_c}
    delay = 430e-12
    own = [edges + delay for edges in rising_edges(bursts)]
    # one rise at power-up, one 0.41 ns after the first burst's last own rise, and the
    # second burst's first strobe edge lost
    extra = [1.0e-9, own[0][-1] + 0.41e-9]
    rises = np.sort(np.concatenate([own[0], own[1][1:], extra]))
    waves["clk"] = np.zeros_like(time)
    for rise in rises:
        waves["clk"][(time >= rise) & (time < rise + lane.UI)] = VDD
    found = lane.burst_clocks(waves, VDD, bursts, delay + 15e-12)
    sent = [edges.size for edges in rising_edges(bursts)]
    assert found["pad_edges"] == sent
    assert found["clk_edges"] == [sent[0], sent[1] - 1]
    assert found["outside"] == pytest.approx([extra[1]], abs=1e-12)
    placed = lane.after_release(found["outside"], bursts)
    assert placed[0][0] == 0
    assert placed[0][1] == pytest.approx(own[0][-1] + 0.41e-9 - bursts[0].last_edge, abs=1e-12)
    assert lane.after_release([0.5e-9], bursts) == [(None, 0.5e-9)]


def test_released_drivers_follow_the_enable_and_held_ones_do_not():
    bursts = lane.read_bursts()
    released = lane.strobe_drivers(bursts, 0.5, release=True)
    assert "Vsen sen 0 pwl(" in released
    assert released.count("* v(sen) / 40.0") == 2 and "Rst " not in released
    held = lane.strobe_drivers(bursts, 0.5)
    assert "sen" not in held and held.count(f" {lane.DRIVER}\n") == 2
