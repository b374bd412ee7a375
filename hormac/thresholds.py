"""Sub-ADC thresholds from the trial table of the thresholds bench."""
from pathlib import Path

import numpy as np

COLUMNS = ("vd", "hi", "lo", "hi_hold", "lo_hold", "hi_delay", "lo_delay")
NOMINAL = {"hi": 0.125, "lo": -0.125}
RESOLUTION = 2e-3


class ThresholdError(ValueError):
    """A trial table that is missing or garbled, or that does not pin a threshold down."""


def read_trials(path):
    """{column: array} of the table that the bench writes, one row a strobe."""
    path = Path(path)
    if not path.is_file():
        raise ThresholdError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise ThresholdError(f"{path}: the header is not {' '.join(COLUMNS)}")
    try:
        values = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise ThresholdError(f"{path}: {error}") from None
    if values.shape[0] < 2 or values.shape[1] != len(COLUMNS):
        raise ThresholdError(f"{path}: {values.shape[0]} rows of {values.shape[1]} columns")
    if not np.all(np.isfinite(values)):
        raise ThresholdError(f"{path}: a value is not finite")
    return dict(zip(COLUMNS, values.T))


def logic(levels, what):
    """Output levels as fractions of the supply, read as 0 or 1; a level between the rails is an error."""
    levels = np.asarray(levels, float)
    low, high = levels < 0.1, levels > 0.9
    if not np.all(low | high):
        raise ThresholdError(f"{what}: an output sits between the rails ({levels[~(low | high)][0]:.3f} of vdd)")
    return high


def threshold(inputs, decisions, what):
    """(threshold, bracket width): the middle between the highest input decided 0 and the lowest decided 1."""
    inputs = np.asarray(inputs, float)
    zeros, ones = inputs[~decisions], inputs[decisions]
    if zeros.size == 0 or ones.size == 0:
        raise ThresholdError(f"{what}: the threshold lies outside the searched window "
                             f"({inputs.min() * 1e3:.1f} mV to {inputs.max() * 1e3:.1f} mV)")
    below, above = zeros.max(), ones.min()
    if below >= above:
        raise ThresholdError(f"{what}: decided 1 at {above * 1e3:.3f} mV but 0 at {below * 1e3:.3f} mV")
    if above - below > RESOLUTION * (1 + 1e-9):
        raise ThresholdError(f"{what}: the threshold lies between {below * 1e3:.2f} mV and {above * 1e3:.2f} mV, wider than "
                             f"{RESOLUTION * 1e3:g} mV, so it is outside the searched window or the search is too coarse")
    return (below + above) / 2, above - below


def error_mv(threshold_hi, threshold_lo):
    """Worst distance of the two thresholds from +Vref/4 and -Vref/4, in mV."""
    return 1e3 * max(abs(threshold_hi - NOMINAL["hi"]), abs(threshold_lo - NOMINAL["lo"]))


def measure(path):
    """Figures of one run: both thresholds and their worst error (mV), bracket width (mV), slowest decision (ns)."""
    trials = read_trials(path)
    found = {}
    for name in ("hi", "lo"):
        decided = logic(trials[name], f"{name} at 25 ns")
        held = logic(trials[f"{name}_hold"], f"{name} in reset")
        if np.any(decided != held):
            index = np.flatnonzero(decided != held)[0]
            raise ThresholdError(f"{name}: the decision at {trials['vd'][index] * 1e3:.3f} mV changed during reset")
        delays = trials[f"{name}_delay"]
        if np.any(delays <= 0):
            raise ThresholdError(f"{name}: a decision time is not positive")
        found[name] = threshold(trials["vd"], decided, name), delays.max()
    (hi, hi_bracket), hi_delay = found["hi"]
    (lo, lo_bracket), lo_delay = found["lo"]
    return {
        "threshold_hi_mv": hi * 1e3,
        "threshold_lo_mv": lo * 1e3,
        "error_mv": error_mv(hi, lo),
        "bracket_mv": max(hi_bracket, lo_bracket) * 1e3,
        "slowest_decision_ns": max(hi_delay, lo_delay) * 1e9,
    }
