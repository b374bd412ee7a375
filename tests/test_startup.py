import numpy as np
import pytest

from hormac.startup import settle_periods

PERIOD = 500e-9
ENDS = (np.arange(20) + 0.75) * PERIOD  # end of the amplification in each period, ramp at t = 0


def test_settled_from_period_eight():
    levels = np.full(20, 0.6)
    levels[:7] = [0.1, 0.3, 0.5, 0.55, 0.58, 0.59, 0.62]
    assert settle_periods(ENDS, levels, 0.0, PERIOD) == pytest.approx(7.75)


def test_count_starts_at_the_ramp_not_after_it():
    levels = np.full(20, 0.6)
    levels[:7] = 0.3
    assert settle_periods(ENDS, levels, 0.0, PERIOD) == pytest.approx(7.75)
    assert settle_periods(ENDS + 2 * PERIOD, levels, 2 * PERIOD, PERIOD) == pytest.approx(7.75)
    assert settle_periods(ENDS + 2 * PERIOD, levels, 0.0, PERIOD) == pytest.approx(9.75)


def test_late_excursion_counts():
    levels = np.full(20, 0.6)
    levels[:3] = 0.4
    levels[11] = 0.61
    assert settle_periods(ENDS, levels, 0.0, PERIOD) == pytest.approx(12.75)


def test_step_at_either_side_of_the_window():
    levels = np.full(20, 0.6)
    levels[4] = 0.6049
    assert settle_periods(ENDS, levels, 0.0, PERIOD) == pytest.approx(0.75)
    levels[4] = 0.5949
    assert settle_periods(ENDS, levels, 0.0, PERIOD) == pytest.approx(5.75)


def test_unsettled_end_and_garbled_input_fail():
    levels = np.full(20, 0.6)
    levels[-1] = 0.7
    with pytest.raises(ValueError):
        settle_periods(ENDS, levels, 0.0, PERIOD)
    with pytest.raises(ValueError):
        settle_periods(ENDS[:10], levels[:10], 0.0, PERIOD)
    with pytest.raises(ValueError):
        settle_periods(ENDS, np.full(19, 0.6), 0.0, PERIOD)
