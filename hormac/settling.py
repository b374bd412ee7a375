"""Settling error of the residue against a fourfold-longer amplification phase."""
import numpy as np


def settling_error(short_phase, long_phase):
    """Worst difference between residues at the end of the nominal and of the long phase, step by step."""
    short_phase, long_phase = np.asarray(short_phase, float), np.asarray(long_phase, float)
    if short_phase.shape != long_phase.shape or short_phase.ndim != 1 or short_phase.size == 0:
        raise ValueError("the two phases need the same non-empty sequence of steps")
    if not np.all(np.isfinite(short_phase)) or not np.all(np.isfinite(long_phase)):
        raise ValueError("a residue is not a finite number")
    return float(np.max(np.abs(short_phase - long_phase)))
