import numpy as np
import pytest

from bogrel import ring
from bogrel.spice import ROOT, Corner, SpiceError

VDD = 0.7
LEVEL = VDD / 2
EDGE = 20e-12
STEP = 5e-12


def divided(time, edges, start_low=True):
    """Two-level wave that toggles at each of the given times, with linear edges."""
    wave = np.zeros_like(time)
    state = 0 if start_low else 1
    wave[:] = state
    for edge in edges:
        ramp = np.clip((time - edge + EDGE / 2) / EDGE, 0, 1)
        wave = wave + (ramp if state == 0 else -ramp)
        state = 1 - state
    return VDD * wave


def clock_edges(first, high, low, stop):
    edges, time, rising = [], first, True
    while time < stop:
        edges.append(time)
        time += high if rising else low
        rising = not rising
    return np.array(edges)


# ring period and the divider

def ring_wave(time, periods, starts):
    """Square ring output whose period is periods[k] from starts[k] on, and its rising edges."""
    edges, t, k = [], starts[0], 0
    while t < time[-1]:
        while k + 1 < len(starts) and t >= starts[k + 1]:
            k += 1
        edges += [t, t + periods[k] / 2]
        t += periods[k]
    return divided(time, edges), np.array(edges[0::2])


def test_ring_period_known_answer():
    time = np.arange(0, 10e-9, 1e-12)
    wave, _ = ring_wave(time, [811.7e-12, 1226.4e-12], [0.2e-9, 5e-9])
    assert ring.ring_period(time, wave, LEVEL, 1e-9, 4.9e-9) == pytest.approx(811.7e-12, abs=0.2e-12)
    assert ring.ring_period(time, wave, LEVEL, 7e-9, 10e-9) == pytest.approx(1226.4e-12, abs=0.2e-12)


def test_ring_period_needs_three_edges_and_a_settled_ring():
    time = np.arange(0, 10e-9, 1e-12)
    wave, _ = ring_wave(time, [811.7e-12, 1226.4e-12], [0.2e-9, 5e-9])
    with pytest.raises(SpiceError):
        ring.ring_period(time, wave, LEVEL, 1e-9, 2.3e-9)
    # a window across the step holds two unequal periods
    with pytest.raises(SpiceError):
        ring.ring_period(time, wave, LEVEL, 4e-9, 6.5e-9)
    with pytest.raises(ValueError):
        ring.ring_period(time, wave, LEVEL, 6e-9, 5e-9)
    wave[50] = np.nan
    with pytest.raises(ValueError):
        ring.ring_period(time, wave, LEVEL, 1e-9, 4.9e-9)


def test_divider_levels_hold_eight_ring_periods():
    time = np.arange(0, 40e-9, 1e-12)
    wave, rises = ring_wave(time, [800e-12], [0.3e-9])
    divided_edges = rises[8::8] - 1e-12
    counts = ring.divider_levels(time, wave, divided(time, divided_edges), LEVEL)
    assert list(counts) == [8] * (divided_edges.size - 1)

    # a divider that drops a count
    with pytest.raises(SpiceError):
        ring.divider_levels(time, wave, divided(time, np.append(rises[8:40:8], rises[47:]) - 1e-12), LEVEL)
    with pytest.raises(SpiceError):
        ring.divider_levels(time, wave, divided(time, rises[8:9] - 1e-12), LEVEL)


# span arithmetic

def test_span_known_answer():
    assert ring.line_span(13.1120e-9, 19.7247e-9) == pytest.approx(206.647e-12, abs=0.01e-12)
    assert ring.line_span(13.1120e-9, 19.7247e-9, divide=8) == pytest.approx(413.29e-12, abs=0.02e-12)


def test_span_needs_code_255_slower():
    with pytest.raises(ValueError):
        ring.line_span(19.7e-9, 13.1e-9)


@pytest.mark.parametrize("bad", [0.0, -1e-9, np.nan, np.inf])
def test_span_rejects_bad_periods(bad):
    with pytest.raises(ValueError):
        ring.line_span(bad, 19.7e-9)
    with pytest.raises(ValueError):
        ring.line_span(13.1e-9, bad)


def test_span_error_either_side():
    assert ring.span_error_pct(206e-12, 200e-12) == pytest.approx(3.0)
    assert ring.span_error_pct(194e-12, 200e-12) == pytest.approx(3.0)
    assert ring.span_error_pct(200e-12, 194e-12) == pytest.approx(100 * 6 / 194)


@pytest.mark.parametrize("bad", [0.0, -195e-12, np.nan])
def test_span_error_rejects_bad_spans(bad):
    with pytest.raises(ValueError):
        ring.span_error_pct(200e-12, bad)
    with pytest.raises(ValueError):
        ring.span_error_pct(bad, 200e-12)


# run timing

def test_codes_and_schedule():
    codes = ring.codes_in_order(100)
    assert codes == [100, 0, 255, 100]
    changes, windows, stop = ring.schedule(codes)
    assert changes.size == 3
    assert windows[0] == pytest.approx(ring.START_WAIT)
    assert windows[1:] == pytest.approx(changes + ring.WAIT)
    ends = np.append(changes, stop)
    for start, end, code in zip(windows, ends, codes):
        assert end - start == pytest.approx(ring.WINDOW_PERIODS * ring.period_bound(code))
    with pytest.raises(ValueError):
        ring.codes_in_order(256)


def test_windows_follow_the_corner():
    codes = ring.codes_in_order()
    stops = {name: ring.schedule(codes, name)[2] for name in ring.PERIOD_BOUNDS}
    assert max(stops, key=stops.get) == ring.SLOWEST
    assert stops["ff_m20c"] < stops["tt"] < stops["ss_105c"]
    assert ring.schedule(codes, "unlisted")[2] == pytest.approx(stops[ring.SLOWEST])
    assert ring.period_bound(0, "tt") == pytest.approx(ring.PERIOD_BOUNDS["tt"][0])
    assert ring.period_bound(255, "tt") == pytest.approx(ring.PERIOD_BOUNDS["tt"][1])


def test_code_sources_step_the_bits():
    text = ring.code_sources([128, 0, 255, 128], [10e-9, 20e-9, 30e-9], VDD)
    lines = text.strip().splitlines()
    assert len(lines) == 8
    assert lines[7].startswith("Vb7 b7 0 pwl(0.0p 0.7000 10000.0p 0.7000 10020.0p 0.0000 20000.0p 0.0000")
    assert lines[0] == "Vb0 b0 0 pwl(0.0p 0.0000 20000.0p 0.0000 20020.0p 0.7000 30000.0p 0.7000 30020.0p 0.0000)"


# ring deck against strobe_path

RING_PARTS = ("Xbias", "Xsdl_open", "Xinv_open", "Xring")


def placed_parts(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def mismatched_parts(deck):
    """Ring parts that the deck leaves out or wires otherwise than strobe_path, with vss as 0."""
    level = placed_parts((ROOT / "levels" / "strobe_path.sp").read_text())
    placed = placed_parts(deck)
    return [name for name in RING_PARTS
            if placed.get(name) != ["0" if node == "vss" else node for node in level[name]]]


def ring_test_deck(tmp_path):
    changes, _, stop = ring.schedule(ring.codes_in_order())
    return ring.ring_deck(fake_corner(tmp_path), ring.codes_in_order(), changes, stop)


def test_ring_deck_wires_the_parts_of_strobe_path(tmp_path):
    deck = ring_test_deck(tmp_path)
    assert mismatched_parts(deck) == []
    assert placed_parts(deck)["Xinv_open"][-1] == "deskew_replica"


def test_ring_deck_check_catches_a_changed_or_missing_part(tmp_path):
    deck = ring_test_deck(tmp_path)
    whole = deck.replace("Xinv_open opened shut vdd 0 deskew_replica",
                         "Xinv_open opened vdd vdd vdd vdd vdd vdd opened_d shut vdd 0 deskew")
    assert mismatched_parts(whole) == ["Xinv_open"]
    swapped = deck.replace("Xinv_open opened shut", "Xinv_open shut opened")
    assert mismatched_parts(swapped) == ["Xinv_open"]
    missing = "\n".join(line for line in deck.splitlines() if not line.startswith("Xring"))
    assert mismatched_parts(missing) == ["Xring"]


# whole run on a written wave

def fake_corner(tmp_path, name="ss_105c"):
    return Corner(name, tmp_path / "h.sp", tmp_path / "n.sp", tmp_path, VDD, 0.5, 1.0, 1.0, 25.0, None)


def fake_run(periods, write=True, columns=2, divide=True, corner="ss_105c"):
    """Stands in for ngspice: writes a ring whose period steps with the code, and its output divided."""
    def run(deck, folder, name, measures=()):
        if not write:
            return {}
        changes, _, stop = ring.schedule(ring.codes_in_order(), corner)
        time = np.arange(0, stop + STEP, 1e-12)
        wave, rises = ring_wave(time, periods, np.concatenate([[ring.RING_START], changes]))
        divided_edges = rises[8::8 if divide else 7] - 1e-12
        np.savetxt(folder / "ring.dat", np.column_stack([time, wave, time, divided(time, divided_edges)][:2 * columns]))
        return {}
    return run


def test_run_reads_each_code(tmp_path, monkeypatch):
    periods = (912e-12, 819e-12, 1231e-12, 912e-12)
    monkeypatch.setattr(ring, "run", fake_run(periods))
    found = ring.ring_periods(fake_corner(tmp_path), tmp_path)
    assert found.at(0) == pytest.approx(16 * 819e-12, abs=16e-12)
    assert found.at(255) == pytest.approx(16 * 1231e-12, abs=16e-12)
    assert found.span == pytest.approx((1231e-12 - 819e-12) / 2, abs=0.5e-12)
    assert found.level_min == pytest.approx(8 * 819e-12, abs=8e-12)

    figures = ring.bench_figures(fake_corner(tmp_path), tmp_path, 200e-12)
    assert figures["ring_span_ps"] == pytest.approx(206.0, abs=0.5)
    assert figures["ring_span_error_pct"] == pytest.approx(3.0, abs=0.3)
    assert figures["ring_t0_ns"] == pytest.approx(13.104, abs=0.02)
    assert figures["ring_t255_ns"] == pytest.approx(19.696, abs=0.02)


def test_ring_slower_than_its_corner_bound_fails(tmp_path, monkeypatch):
    # periods of ss_105c in windows sized for tt hold too few rising edges
    monkeypatch.setattr(ring, "run", fake_run((1000e-12, 819e-12, 1231e-12, 1000e-12), corner="tt"))
    with pytest.raises(SpiceError):
        ring.ring_periods(fake_corner(tmp_path, "tt"), tmp_path)


def test_divider_that_miscounts_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ring, "run", fake_run((912e-12, 819e-12, 1231e-12, 912e-12), divide=False))
    with pytest.raises(SpiceError):
        ring.ring_periods(fake_corner(tmp_path), tmp_path)


def test_unsettled_held_code_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ring, "run", fake_run((912e-12, 819e-12, 1231e-12, 925e-12)))
    with pytest.raises(SpiceError):
        ring.ring_periods(fake_corner(tmp_path), tmp_path)


def test_missing_or_garbled_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ring, "run", fake_run((912e-12,) * 4, write=False))
    with pytest.raises(SpiceError):
        ring.ring_periods(fake_corner(tmp_path), tmp_path)
    monkeypatch.setattr(ring, "run", fake_run((912e-12,) * 4, columns=1))
    with pytest.raises(SpiceError):
        ring.ring_periods(fake_corner(tmp_path), tmp_path)


def test_bad_curve_span_fails_before_the_run(tmp_path, monkeypatch):
    def no_run(*args, **kwargs):
        raise AssertionError("ran ngspice")
    monkeypatch.setattr(ring, "run", no_run)
    with pytest.raises(ValueError):
        ring.bench_figures(fake_corner(tmp_path), tmp_path, 0.0)
    with pytest.raises(ValueError):
        ring.ring_periods(fake_corner(tmp_path), tmp_path, [128, 0])
