"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""
import warnings
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A table that is missing, garbled or lacks a vector that was asked for."""


def read(path, needed=()):
    """{vector name: array}; AC tables give complex arrays, and the scale is 'time' or 'frequency'."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] not in ("time", "frequency", "v-sweep", "i-sweep", "temp-sweep"):
        raise WaveError(f"{path}: no header of vector names")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            values = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise WaveError(f"{path}: {error}") from None
    if values.shape[0] == 0:
        raise WaveError(f"{path}: no data rows")
    if not np.all(np.isfinite(values)):
        raise WaveError(f"{path}: a value is not finite")
    table = {names[0]: values[:, 0]}
    rest = names[1:]
    complex_pairs = names[0] == "frequency" and len(rest) % 2 == 0 and all(rest[i] == rest[i + 1] for i in range(0, len(rest), 2))
    if complex_pairs and values.shape[1] == len(names):
        for index in range(0, len(rest), 2):
            table[rest[index]] = values[:, 1 + index] + 1j * values[:, 2 + index]
    elif values.shape[1] == len(names):
        for index, name in enumerate(rest):
            table[name] = values[:, 1 + index]
    else:
        raise WaveError(f"{path}: {values.shape[1]} columns under {len(names)} names")
    if missing := [name for name in needed if name not in table]:
        raise WaveError(f"{path} has no vector {', '.join(missing)}")
    return table


def sample(time, values, at):
    """Values at the given times, by linear interpolation; a time outside the record is an error."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise WaveError(f"a sampling time lies outside the record ({time[0]:g} s to {time[-1]:g} s)")
    return np.interp(at, time, values)


def crossings(time, values, level, rising=True):
    """Times at which the trace crosses level in one direction, by linear interpolation."""
    over = (values - level) * (1 if rising else -1)
    index = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return time[index] + (time[index + 1] - time[index]) * over[index] / (over[index] - over[index + 1])


def read_values(path, needed=()):
    """{name: value} from lines 'name = number' printed by ngspice; any other non-blank line is an error."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} is missing")
    return parse_values(path.read_text(), path, needed)


def parse_values(text, source, needed=()):
    """{name: value} from the lines 'name = number' of text, read from source; any other non-blank line is an
    error."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        name, equals, number = line.partition("=")
        try:
            values[name.strip()] = float(number)
        except ValueError:
            raise WaveError(f"{source}: can't read '{line}'") from None
        if not equals or not name.strip():
            raise WaveError(f"{source}: can't read '{line}'")
    if missing := [name for name in needed if name not in values]:
        raise WaveError(f"{source} has no value {', '.join(missing)}")
    return values


def check_common_mode(values, targets, tolerance=0.010):
    """Raise unless every named common-mode level lies within tolerance of its target."""
    for name, target in targets.items():
        if abs(values[name] - target) > tolerance:
            raise WaveError(f"operating point: {name} is {values[name] * 1e3:.1f} mV, more than "
                            f"{tolerance * 1e3:.0f} mV from {target * 1e3:.0f} mV")
