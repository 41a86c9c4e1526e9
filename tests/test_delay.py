import numpy as np
import pytest

from bogrel import delay
from bogrel.spice import SpiceError

VDD = 0.7
LEVEL = VDD / 2
DT = 1e-12
EDGE = 20e-12


def square(time, first_rise, period=delay.PERIOD, high=None, edge=EDGE):
    """Trapezoidal clock from rest (low), first rising edge starting at first_rise."""
    high = period / 2 if high is None else high
    phase = np.mod(time - first_rise, period)
    wave = np.clip(phase / edge, 0, 1) - np.clip((phase - high) / edge, 0, 1)
    wave[time < first_rise] = 0
    return VDD * wave


def pair(delay_rise, delay_fall=None, stop=2e-9):
    """Reference clock and a delayed copy whose falling edges may lag differently."""
    delay_fall = delay_rise if delay_fall is None else delay_fall
    time = np.arange(0, stop, DT)
    reference = square(time, 20e-12)
    high = delay.PERIOD / 2 + delay_fall - delay_rise
    output = square(time, 20e-12 + delay_rise, high=high)
    return time, reference, output


def write_wrdata(path, time, *waves):
    columns = []
    for wave in waves:
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns))


# known answers

def test_delay_longer_than_a_period():
    time, reference, output = pair(612.3e-12)
    rise, fall = delay.code_delay(time, reference, output, LEVEL)
    assert rise == pytest.approx(612.3e-12, abs=0.02e-12)
    assert fall == pytest.approx(612.3e-12, abs=0.02e-12)


def test_rise_and_fall_kept_apart():
    time, reference, output = pair(400e-12, 404e-12)
    rise, fall = delay.code_delay(time, reference, output, LEVEL)
    assert rise == pytest.approx(400e-12, abs=0.02e-12)
    assert fall == pytest.approx(404e-12, abs=0.02e-12)


def test_curve_figures_known_answer():
    delays = 300 + 500 / (1 + np.arange(256) / 192)
    span, step = delay.curve_figures(delays)
    assert span == pytest.approx(delays[0] - delays[-1])
    assert step == pytest.approx(delays[0] - delays[1])


# wrong edges caught

def test_doubled_output_frequency_caught():
    time = np.arange(0, 2e-9, DT)
    reference = square(time, 20e-12)
    output = square(time, 100e-12, period=delay.PERIOD / 2)
    with pytest.raises(SpiceError):
        delay.code_delay(time, reference, output, LEVEL)


def test_halved_output_frequency_caught():
    time = np.arange(0, 2e-9, DT)
    reference = square(time, 20e-12)
    output = square(time, 300e-12, period=2 * delay.PERIOD, high=delay.PERIOD)
    with pytest.raises(SpiceError):
        delay.code_delay(time, reference, output, LEVEL)


def test_inverted_output_caught():
    time, reference, output = pair(300e-12)
    with pytest.raises(SpiceError):
        delay.code_delay(time, reference, VDD - output, LEVEL)


def test_swapped_reference_and_output_caught():
    time, reference, output = pair(300e-12)
    with pytest.raises(SpiceError):
        delay.code_delay(time, output, reference, LEVEL)


def test_rise_fall_disagreement_caught():
    time, reference, output = pair(400e-12, 400e-12 + 2 * delay.RISE_FALL_TOLERANCE)
    with pytest.raises(SpiceError):
        delay.code_delay(time, reference, output, LEVEL)


def test_too_few_edges_caught():
    time, reference, output = pair(600e-12, stop=900e-12)
    with pytest.raises(SpiceError):
        delay.code_delay(time, reference, output, LEVEL)


# worst picked in either order

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_step_in_both_orders(reverse):
    delays = np.linspace(800, 500, 256)
    delays[37] += 2.5
    if reverse:
        delays = delays[::-1]
    span, step = delay.curve_figures(delays)
    assert step == pytest.approx(300 / 255 + 2.5)
    assert span == pytest.approx(300)


@pytest.mark.parametrize("reverse", [False, True])
def test_range_ignores_order_and_interior_extremes(reverse):
    delays = np.full(256, 500.0)
    delays[100] = 650.0
    delays[200] = 480.0
    if reverse:
        delays = delays[::-1]
    span, _ = delay.curve_figures(delays)
    assert span == pytest.approx(170.0)


def test_curve_with_nan_fails():
    delays = np.linspace(800, 500, 256)
    delays[5] = np.nan
    with pytest.raises(ValueError):
        delay.curve_figures(delays)


# missing or garbled ngspice output

def test_missing_data_file_fails(tmp_path):
    with pytest.raises(SpiceError):
        delay.read_code(tmp_path, 7, VDD, 1e-9)


def test_garbled_data_file_fails(tmp_path):
    (tmp_path / "code007.dat").write_text("doAnalyses: TRAN: Timestep too small\n 1e-12 0.3 x\n")
    with pytest.raises(SpiceError):
        delay.read_code(tmp_path, 7, VDD, 1e-9)


def test_run_that_stopped_early_fails(tmp_path):
    time, reference, output = pair(300e-12, stop=1.2e-9)
    write_wrdata(tmp_path / "code007.dat", time, reference, output)
    with pytest.raises(SpiceError):
        delay.read_code(tmp_path, 7, VDD, 2e-9)


def test_complete_data_file_reads(tmp_path):
    time, reference, output = pair(300e-12, stop=1.2e-9)
    write_wrdata(tmp_path / "code007.dat", time, reference, output)
    rise, fall = delay.read_code(tmp_path, 7, VDD, 1.19e-9)
    assert rise == pytest.approx(300e-12, abs=0.02e-12)
    assert fall == pytest.approx(300e-12, abs=0.02e-12)


def test_missing_duty_edges_fail():
    time = np.arange(0, 1e-9, DT)
    wave = np.zeros_like(time)
    with pytest.raises(SpiceError):
        delay.duty_error(time, wave, LEVEL, 0, 3)


# duty cycle, trim bisection and seed counts

def test_duty_error_known_answer():
    time = np.arange(0, 3e-9, DT)
    wave = square(time, 20e-12, high=delay.PERIOD / 2 + 6e-12)
    assert delay.duty_error(time, wave, LEVEL, 100e-12, 8) == pytest.approx(6e-12, abs=0.02e-12)
