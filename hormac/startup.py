"""Start-up time of the output common mode, counted in sample periods from the start of the supply ramp."""
import numpy as np

WINDOW = 0.005


def reference_level(end_times, levels, ramp_start, period, reference_periods=(16, 20)):
    """Mean output CM over the amplification ends of the reference periods (periods counted from 1 at the ramp's
    start)."""
    end_times, levels = np.asarray(end_times, float), np.asarray(levels, float)
    if end_times.shape != levels.shape or end_times.ndim != 1 or end_times.size == 0:
        raise ValueError("one CM level is needed for each amplification end")
    if not np.all(np.isfinite(levels)) or not np.all(np.diff(end_times) > 0):
        raise ValueError("levels must be finite and times must rise")
    numbers = np.ceil((end_times - ramp_start) / period - 1e-9).astype(int)
    first, last = reference_periods
    reference = levels[(numbers >= first) & (numbers <= last)]
    if reference.size == 0:
        raise ValueError(f"no amplification ends in periods {first} to {last}")
    return float(reference.mean())


def settle_periods(end_times, levels, ramp_start, period, reference_periods=(16, 20)):
    """Time from the ramp's start, in sample periods, to the first amplification end from which the output CM stays
    within 5 mV of its mean over the reference periods, to the end of the record."""
    reference = reference_level(end_times, levels, ramp_start, period, reference_periods)
    end_times, levels = np.asarray(end_times, float), np.asarray(levels, float)
    settled = np.abs(levels - reference) <= WINDOW
    outside = np.flatnonzero(~settled)
    if outside.size and outside[-1] == levels.size - 1:
        raise ValueError("the output CM is still outside the window at the last period")
    first_settled = 0 if outside.size == 0 else outside[-1] + 1
    return float((end_times[first_settled] - ramp_start) / period)
