"""Settling error of the residue against a fourfold-longer amplification phase."""
import numpy as np

from hormac import wavefile

PHASES = 11  # six of pre-roll, then the judged ones
JUDGED = 5  # the last one with its input moving after the sampling instant
PATTERN = np.array([-0.5, 0.5, -0.5, 0.5, -0.5])
PATTERN_TOLERANCE = 0.025
SHORT_PHASE, LONG_PHASE = 218.75e-9, 875e-9
PHASE_TOLERANCE = 0.5e-9
OUTPUTS = ("v(voutp)", "v(voutn)")
CONTROL = "v(ph2_in)"
FOLD_NODES = ("v(xdut.xota.fp)", "v(xdut.xota.fn)")


class SettlingError(ValueError):
    """A record that does not hold the judged steps the bench is meant to make."""


def settling_error(short_phase, long_phase):
    """Worst difference between residues at the end of the nominal and of the long phase, step by step."""
    short_phase, long_phase = np.asarray(short_phase, float), np.asarray(long_phase, float)
    if short_phase.shape != long_phase.shape or short_phase.ndim != 1 or short_phase.size == 0:
        raise ValueError("the two phases need the same non-empty sequence of steps")
    if not np.all(np.isfinite(short_phase)) or not np.all(np.isfinite(long_phase)):
        raise ValueError("a residue is not a finite number")
    return float(np.max(np.abs(short_phase - long_phase)))


def droop(short_phase, long_phase, pattern):
    """Mean loss of residue magnitude from the nominal to the long phase, each step taken in the sign of its pattern."""
    short_phase, long_phase = np.asarray(short_phase, float), np.asarray(long_phase, float)
    signs = np.sign(np.asarray(pattern, float))
    if not short_phase.shape == long_phase.shape == signs.shape or short_phase.ndim != 1 or short_phase.size == 0:
        raise ValueError("the two phases and the pattern need the same non-empty sequence of steps")
    if np.any(signs == 0):
        raise ValueError("a step of the pattern has no sign")
    return float(np.mean(signs * (short_phase - long_phase)))


def phases(time, control):
    """Start and end of every complete high interval of the amplification control, at half its high level."""
    level = float(np.max(control)) / 2
    starts = wavefile.crossings(time, control, level, rising=True)
    ends = wavefile.crossings(time, control, level, rising=False)
    if starts.size:
        ends = ends[ends > starts[0]]
    count = min(starts.size, ends.size)
    return starts[:count], ends[:count]


def run(path, nominal):
    """Judged residues, phase length and lowest fold-node voltage of one run with amplification phases of nominal s."""
    table = wavefile.read(path, (*OUTPUTS, CONTROL, *FOLD_NODES))
    time, control = table["time"], table[CONTROL]
    starts, ends = phases(time, control)
    if starts.size != PHASES:
        raise SettlingError(f"{path}: {starts.size} amplification phases instead of {PHASES}")
    lengths = ends - starts
    if np.any(np.abs(lengths - nominal) > PHASE_TOLERANCE):
        raise SettlingError(f"{path}: amplification phases of {np.round(lengths * 1e9, 2)} ns, not {nominal * 1e9:g} ns")

    # The residue is taken where the control starts to fall, before the drivers open any switch.
    last = wavefile.crossings(time, control, 0.9 * float(np.max(control)), rising=False)
    last = last[last > starts[0]][-JUDGED:]
    if last.size != JUDGED or np.any(np.abs(last - ends[-JUDGED:]) > PHASE_TOLERANCE):
        raise SettlingError(f"{path}: the ends of the judged phases are not clean edges")
    differential = table[OUTPUTS[0]] - table[OUTPUTS[1]]
    residues = wavefile.sample(time, differential, last)
    if np.any(np.abs(residues - PATTERN) > PATTERN_TOLERANCE):
        raise SettlingError(f"{path}: judged residues {np.round(residues, 4)} V, expected {PATTERN} V")

    # Fold nodes over the judged conversions, from the end of the last pre-roll phase on
    window = (time >= ends[-JUDGED - 1]) & (time <= ends[-1])
    lowest = min(float(np.min(table[name][window])) for name in FOLD_NODES)
    return residues, float(np.mean(lengths)), lowest


def measure(short_path, long_path):
    """Figures of the settling bench from its two records."""
    short, short_length, short_fold = run(short_path, SHORT_PHASE)
    long, long_length, long_fold = run(long_path, LONG_PHASE)
    figures = {f"residue_{index + 1}_mv": value * 1e3 for index, value in enumerate(short)}
    figures |= {f"residue_long_{index + 1}_mv": value * 1e3 for index, value in enumerate(long)}
    figures["phase_ns"] = short_length * 1e9
    figures["phase_long_ns"] = long_length * 1e9
    figures["error_mv"] = settling_error(short, long) * 1e3
    figures["moving_error_mv"] = abs(short[-1] - long[-1]) * 1e3
    figures["droop_uv"] = droop(short, long, PATTERN) * 1e6
    figures["fold_min_mv"] = min(short_fold, long_fold) * 1e3
    return figures
