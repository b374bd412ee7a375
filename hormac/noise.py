"""Integrated noise of .noise runs and each source's share."""
import math
import re

BOLTZMANN = 1.380649e-23


def shares(contributions, groups):
    """{group: summed power} from {device name: integrated output noise power}; groups is a list of
    (group name, regular expression on the device name), the first match wins, and the rest go to 'other'."""
    if not contributions:
        raise ValueError("no noise contributions")
    totals = {name: 0.0 for name, _ in groups} | {"other": 0.0}
    for device, power in contributions.items():
        if not math.isfinite(power) or power < 0:
            raise ValueError(f"{device}: noise power {power} is not a finite non-negative number")
        group = next((name for name, pattern in groups if re.search(pattern, device)), "other")
        totals[group] += power
    return totals


def input_referred(output_power, gain):
    """Input-referred rms from integrated output noise power and the magnitude of the signal gain."""
    if output_power < 0 or not math.isfinite(output_power) or gain == 0 or not math.isfinite(gain):
        raise ValueError("output noise power must be finite and non-negative and gain non-zero")
    return math.sqrt(output_power) / abs(gain)


def combine(*rms):
    """Root sum of squares of uncorrelated rms figures."""
    if any(value < 0 or not math.isfinite(value) for value in rms):
        raise ValueError("an rms figure is negative or not finite")
    return math.sqrt(sum(value * value for value in rms))


def kt_over_c(capacitance, temperature_c):
    """rms voltage of kT/C noise on one capacitor."""
    if capacitance <= 0:
        raise ValueError("capacitance must be positive")
    return math.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance)
