import numpy as np
import pytest

from bogrel import sampler
from bogrel.sampler import EDGES, FIRST_EDGE, PERIOD, STOP, Run
from bogrel.spice import SpiceError

VDD = 0.7
GRID = 0.25e-12
CLOCK_DELAY = 8e-12
PIN_DELAY = 3e-12
SECOND = FIRST_EDGE + PERIOD


# made-up samplers
class Stepped:
    """A sampler on paper that takes the input as it stands aperture[rising] after clk."""

    def __init__(self, rising_ps, falling_ps, lead_in_ok=True):
        self.aperture = {True: rising_ps * 1e-12, False: falling_ps * 1e-12}
        self.lead_in_ok = lead_in_ok
        self.runs = 0

    def __call__(self, t0, rising):
        self.runs += 1
        clock = FIRST_EDGE + CLOCK_DELAY + PERIOD * np.arange(EDGES)
        old, new = (0, 1) if rising else (1, 0)
        taken = t0 + PIN_DELAY < clock[-1] + self.aperture[rising]
        lead = old if self.lead_in_ok else new
        return Run(clock, [lead, new if taken else old], np.array([t0 + PIN_DELAY]))


@pytest.mark.parametrize("rising", [True, False])
def test_aperture_side_finds_a_known_aperture(rising):
    fake = Stepped(9.3, 12.6)
    found, _ = sampler.aperture_side(fake, rising, (SECOND + 5e-12, SECOND + 35e-12))
    expected = 9.3e-12 if rising else 12.6e-12
    assert found == pytest.approx(expected, abs=0.1e-12)
    assert fake.runs <= 10


def test_aperture_side_tells_the_directions_apart():
    for rising_ps, falling_ps in ((9.0, 14.0), (14.0, 9.0)):
        fake = Stepped(rising_ps, falling_ps)
        window = (SECOND + 5e-12, SECOND + 35e-12)
        assert sampler.aperture_side(fake, True, window)[0] == pytest.approx(rising_ps * 1e-12, abs=0.1e-12)
        assert sampler.aperture_side(fake, False, window)[0] == pytest.approx(falling_ps * 1e-12, abs=0.1e-12)


def test_aperture_side_widens_a_window_that_misses():
    fake = Stepped(40.0, 40.0)
    found, t0 = sampler.aperture_side(fake, True, (SECOND + 5e-12, SECOND + 15e-12))
    assert found == pytest.approx(40e-12, abs=0.1e-12)
    assert t0 == pytest.approx(SECOND + CLOCK_DELAY + 40e-12 - PIN_DELAY, abs=0.1e-12)


def test_aperture_side_fails_when_the_decision_never_flips():
    fake = Stepped(1e6, 1e6)
    with pytest.raises(SpiceError):
        sampler.aperture_side(fake, True, (SECOND + 5e-12, SECOND + 35e-12))


def test_aperture_side_fails_on_a_wrong_lead_in():
    with pytest.raises(SpiceError):
        sampler.aperture_side(Stepped(9.0, 9.0, lead_in_ok=False), True,
                              (SECOND + 5e-12, SECOND + 35e-12))


def test_step_offset_needs_a_crossing_after_the_step():
    record = Run(np.zeros(2), [0, 1], np.array([1e-12, 300e-12]))
    assert sampler.step_offset(record, 297e-12) == pytest.approx(3e-12)
    with pytest.raises(SpiceError):
        sampler.step_offset(record, 310e-12)


# threshold
@pytest.mark.parametrize("level", [16.2e-3, -7.4e-3, 0.0, 31e-3])
def test_threshold_level_known_answer(level):
    calls = []

    def decide(volts):
        calls.append(volts)
        return int(volts > level)

    found = sampler.threshold_level(decide, centre=level / 2)
    assert found == pytest.approx(level, abs=0.1e-3)
    assert len(calls) <= (16 if abs(level / 2) < sampler.THRESHOLD_WINDOW else 32)


def test_threshold_level_fails_when_never_flipping():
    with pytest.raises(SpiceError):
        sampler.threshold_level(lambda volts: 1)
    with pytest.raises(SpiceError):
        sampler.threshold_level(lambda volts: 0)


class Remembering:
    """A held-input sampler on paper whose threshold moves with its previous decision."""

    def __init__(self, level, memory, lead_in_ok=True):
        self.level, self.memory, self.lead_in_ok = level, memory, lead_in_ok

    def __call__(self, corner, folder, drive, dvt_inp=0.0, dvt_inn=0.0, centre=0.0):
        points = [float(x) for x in drive[len("pwl("):-1].split()]
        lead, volts = points[1], points[-1]
        first = int(lead > self.level)
        if not self.lead_in_ok:
            first = 1 - first
        shift = self.memory if first else -self.memory
        return Run(np.zeros(2), [first, int(volts > self.level + shift)], np.array([]))


def test_thresholds_known_answer_after_each_decision(monkeypatch, tmp_path):
    monkeypatch.setattr(sampler, "simulate", Remembering(16.2e-3, 0.35e-3))
    found = sampler.thresholds(None, tmp_path, -9.65e-3, -25.83e-3)
    assert found[0] == pytest.approx(15.85e-3, abs=0.1e-3)
    assert found[1] == pytest.approx(16.55e-3, abs=0.1e-3)
    assert sampler.threshold(None, tmp_path, -9.65e-3, -25.83e-3) == pytest.approx(16.2e-3, abs=0.1e-3)


def test_thresholds_fail_on_a_wrong_lead_in(monkeypatch, tmp_path):
    monkeypatch.setattr(sampler, "simulate", Remembering(0.0, 0.0, lead_in_ok=False))
    with pytest.raises(SpiceError):
        sampler.thresholds(None, tmp_path)


def test_held_drive_switches_after_the_lead_in():
    drive = sampler.held_drive(3e-3, -0.02)
    points = [float(x) for x in drive[len("pwl("):-1].split()]
    assert points[1] == pytest.approx(-0.02) and points[-1] == pytest.approx(3e-3)
    assert FIRST_EDGE + PERIOD / 2 < points[2] < SECOND


def test_step_drive_polarity():
    rising = sampler.step_drive(300e-12, True, centre=10e-3)
    falling = sampler.step_drive(300e-12, False, centre=10e-3)
    assert rising.startswith("pwl(0 -0.01 ") and rising.endswith(" 0.03)")
    assert falling.startswith("pwl(0 0.03 ") and falling.endswith(" -0.01)")


# waves from ngspice
def waves(bits=(0, 1), stop=STOP, q_level=None):
    time = np.arange(0, stop + GRID / 2, GRID)
    clk = np.zeros_like(time)
    q = np.zeros_like(time)
    for n, bit in enumerate(bits):
        rise = FIRST_EDGE + CLOCK_DELAY + n * PERIOD
        clk += VDD * (np.clip((time - rise) / 4e-12 + 0.5, 0, 1)
                      - np.clip((time - rise - PERIOD / 2) / 4e-12 + 0.5, 0, 1))
        q[time > rise + 20e-12] = bit * VDD
    if q_level is not None:
        q[time > FIRST_EDGE + PERIOD + CLOCK_DELAY + 20e-12] = q_level
    inp = 0.17 + np.where(time < SECOND + 10e-12, -0.01, 0.01)
    inn = 0.17 - np.where(time < SECOND + 10e-12, -0.01, 0.01)
    return time, [clk, inp, inn, q, VDD - q]


def write_waves(path, time, columns):
    data = []
    for column in columns:
        data += [time, column]
    np.savetxt(path, np.column_stack(data))


def test_read_run_known_edges_and_bits(tmp_path):
    time, columns = waves((1, 0))
    write_waves(tmp_path / "waves.txt", time, columns)
    record = sampler.read_run(tmp_path / "waves.txt", VDD)
    expected = FIRST_EDGE + CLOCK_DELAY + PERIOD * np.arange(2)
    assert record.clock == pytest.approx(expected, abs=0.05e-12)
    assert record.bits == [1, 0]
    assert record.zeros.size == 1
    assert record.zeros[0] == pytest.approx(SECOND + 10e-12, abs=GRID)


def test_read_run_fails_on_a_missing_file(tmp_path):
    with pytest.raises(SpiceError):
        sampler.read_run(tmp_path / "waves.txt", VDD)


def test_read_run_fails_on_garbled_text(tmp_path):
    (tmp_path / "waves.txt").write_text("time v(clk)\n1e-12 0.3 nonsense\n")
    with pytest.raises(SpiceError):
        sampler.read_run(tmp_path / "waves.txt", VDD)


def test_read_run_fails_on_missing_columns(tmp_path):
    time, columns = waves()
    write_waves(tmp_path / "waves.txt", time, columns[:4])
    with pytest.raises(SpiceError):
        sampler.read_run(tmp_path / "waves.txt", VDD)


def test_read_run_fails_on_a_run_that_stopped_early(tmp_path):
    time, columns = waves(stop=STOP - 60e-12)
    write_waves(tmp_path / "waves.txt", time, columns)
    with pytest.raises(SpiceError):
        sampler.read_run(tmp_path / "waves.txt", VDD)


def test_read_run_fails_on_an_undecided_output(tmp_path):
    time, columns = waves(q_level=VDD / 2)
    write_waves(tmp_path / "waves.txt", time, columns)
    with pytest.raises(SpiceError):
        sampler.read_run(tmp_path / "waves.txt", VDD)


def test_read_run_fails_without_the_read_edge(tmp_path):
    time, columns = waves(bits=(1,))
    write_waves(tmp_path / "waves.txt", time, columns)
    with pytest.raises(SpiceError):
        sampler.read_run(tmp_path / "waves.txt", VDD)
