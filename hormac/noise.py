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


class NoiseListingError(ValueError):
    """A noise2 listing that is missing, garbled or whose parts do not add up to its total."""


# PSP's igig drives both the induced gate noise and the part of the drain noise correlated with it, so it is
# channel thermal noise; idid is only the uncorrelated rest. igs and igd are the gate-current shot noise.
THERMAL = {"idid", "ididedge", "igig", "rgate", "rsource", "rdrain", "rbulk", "rwell", "rjund", "rjuns"}
GATE_SHOT = {"igs", "igd"}
JUNCTION_SHOT = {"ibd", "ibs"}


def source_kind(source):
    """Physical kind of one noise source of a device, from the name ngspice gives it."""
    if source in ("flicker", "1overf") or "1/f" in source:
        return "flicker"
    if source in GATE_SHOT:
        return "gate shot"
    if source in JUNCTION_SHOT or "shot" in source:
        return "junction shot"
    if source in THERMAL or "thermal" in source:
        return "thermal"
    return "other"


def read_listing(path):
    """[(name, value)] of the 'name = value' lines that 'print all' writes for a noise2 plot."""
    try:
        text = open(path).read()
    except OSError as error:
        raise NoiseListingError(f"{path}: {error.strerror}") from None
    entries = []
    for line in text.splitlines():
        if not line.strip():
            continue
        name, equals, value = line.rpartition("=")
        try:
            number = float(value)
        except ValueError:
            raise NoiseListingError(f"{path}: can't read '{line}'") from None
        if not equals or not name.strip() or not math.isfinite(number) or number < 0:
            raise NoiseListingError(f"{path}: can't read '{line}'")
        entries.append((name.strip(), number))
    return entries


def integrated_contributions(entries, prefix="onoise_total", tolerance=0.005):
    """(total rms, {device: {source: power}}) from the integrated noise of a noise2 listing.

    ngspice lists, under prefix_DEVICE_SOURCE, each source's rms contribution, and under prefix_DEVICE a device
    total that is wrong for the kit's OSDI devices, so the device totals are dropped and only the leaves (names
    that no other name extends by '_') are summed. A source name may repeat (PSP has two 'flicker' sources), and
    repeats add. The leaves must add up, as powers, to the listed total."""
    values = {}
    for name, value in entries:
        if name == prefix or name.startswith(prefix + "_"):
            values.setdefault(name, []).append(value)
    if prefix not in values:
        raise NoiseListingError(f"no {prefix} in the listing")
    total = values.pop(prefix)[0]

    def stems(name):
        return [name[:index] for index, char in enumerate(name) if char == "_" and index > len(prefix)]

    inner = {stem for name in values for stem in stems(name)}
    devices = {}
    for name, listed in values.items():
        if name in inner:
            continue
        owners = [stem for stem in stems(name) if stem in values]
        device = owners[-1] if owners else name
        source = name[len(device) + 1:]
        parts = devices.setdefault(device[len(prefix) + 1:], {})
        parts[source] = parts.get(source, 0.0) + sum(value * value for value in listed)
    summed = math.sqrt(sum(sum(parts.values()) for parts in devices.values()))
    if abs(summed - total) > tolerance * total:
        raise NoiseListingError(f"the sources add up to {summed:.4g}, not to the listed total {total:.4g}")
    return total, devices
