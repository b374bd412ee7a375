import numpy as np
import pytest

from hormac.power import average_power

PERIOD = 500e-9


def test_constant_current_gives_v_times_i():
    time = np.linspace(0, 5 * PERIOD, 1001)
    volts, amperes = np.full_like(time, 1.2), np.full_like(time, 200e-6)
    assert average_power(time, [(volts, amperes)], PERIOD, PERIOD, 3) == pytest.approx(240e-6, rel=1e-9)


def test_sources_add_and_a_returning_source_subtracts():
    time = np.linspace(0, 4 * PERIOD, 801)
    supply = (np.full_like(time, 1.2), np.full_like(time, 100e-6))
    reference = (np.full_like(time, 0.85), np.full_like(time, -10e-6))
    assert average_power(time, [supply, reference], 0, PERIOD, 4) == pytest.approx(120e-6 - 8.5e-6, rel=1e-9)


def test_pulse_is_averaged_over_whole_periods_only():
    time = np.linspace(0, 4 * PERIOD, 4001)
    amperes = np.where((time % PERIOD) < PERIOD / 4, 400e-6, 0.0)
    power = average_power(time, [(np.full_like(time, 1.0), amperes)], 0, PERIOD, 2)
    assert power == pytest.approx(100e-6, rel=0.01)


@pytest.mark.parametrize("start, periods", [(-1e-9, 1), (0, 5), (0, 0)])
def test_window_outside_the_record_fails(start, periods):
    time = np.linspace(0, 4 * PERIOD, 101)
    with pytest.raises(ValueError):
        average_power(time, [(np.ones_like(time), np.ones_like(time))], start, PERIOD, periods)


def test_trace_off_the_axis_fails():
    time = np.linspace(0, PERIOD, 11)
    with pytest.raises(ValueError):
        average_power(time, [(np.ones(5), np.ones(5))], 0, PERIOD, 1)
