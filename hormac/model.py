"""Parameters of the real-number model: capacitors from the netlist and the kit, loop fit, slew rate, agreement."""
import math
import re
from pathlib import Path

import numpy as np

from hormac import cm_loops

ROLES = {"ta": "cs_a", "tb": "cs_b", "tf": "cf"}  # driven plate of each capacitor of hormac_caps
NOMINAL_TEMPERATURE = 27.0

# Forced decisions of the agreement run: (differential input V, A, B). Full-scale residues of both signs, every
# decision with the bubble 01, and inputs just inside both thresholds.
AGREEMENT = [
    (-0.25, 1, 0),
    (0.25, 1, 0),
    (-0.5, 0, 0),
    (0.5, 1, 1),
    (-0.13, 0, 0),
    (0.13, 1, 1),
    (0.12, 1, 0),
    (-0.12, 1, 0),
    (0.2, 0, 1),
    (-0.2, 0, 1),
]


class ModelError(ValueError):
    """A netlist, kit file, fit or record that does not give a model parameter."""


# CAPACITORS
def kit_cmim(header, pdk_root):
    """(capacitance per um2, per um of perimeter, TC1, TC2) of cap_cmim for the capacitor library of a header."""
    found = re.search(r"^\.lib\s+(\S*cornerCAP\.lib)\s+(\w+)", header, re.M | re.I)
    if not found:
        raise ModelError("the simulation header selects no cornerCAP.lib section")
    path, section = Path(found.group(1).replace("$PDK_ROOT", str(pdk_root))), found.group(2)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    text = path.read_text()
    body = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl", text, re.M | re.I | re.S)
    if not body:
        raise ModelError(f"no section {section} in {path}")
    area = re.search(r"^\.param\s+cap_carea\s*=\s*([0-9.eE*+\-]+)\s*$", body.group(1), re.M | re.I)
    included = re.search(r"^\.include\s+(\S+)", body.group(1), re.M | re.I)
    if not area or not included:
        raise ModelError(f"{path} section {section}: no cap_carea or model include")
    if not re.fullmatch(r"[0-9.eE+\-]+(\*[0-9.eE+\-]+)*", area.group(1)):
        raise ModelError(f"{path}: cap_carea '{area.group(1)}' is not a product of numbers")
    carea = math.prod(float(factor) for factor in area.group(1).split("*"))
    model_path = path.parent / included.group(1)
    if not model_path.is_file():
        raise ModelError(f"{model_path} is missing")
    model = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", model_path.read_text(), re.M | re.I)
    if not model:
        raise ModelError(f"no cmim_core model in {model_path}")
    fields = dict(re.findall(r"(\w+)\s*=\s*(\S+)", model.group(1)))
    try:
        return carea, float(fields["CJSW"]), float(fields.get("TC1", 0)), float(fields.get("TC2", 0))
    except (KeyError, ValueError):
        raise ModelError(f"{model_path}: cmim_core has no numeric CJSW") from None


def length_um(text):
    """A length such as 12.86u or 12.86e-6, in um."""
    found = re.fullmatch(r"([0-9.]+(?:[eE][+\-]?[0-9]+)?)(u?)", text.strip().lower())
    if not found:
        raise ModelError(f"can't read the length '{text}'")
    value = float(found.group(1))
    return value if found.group(2) else value * 1e6


def capacitors(netlist, header, pdk_root, temperature):
    """{cs_a, cs_b, cf}: capacitance in F of the cap_cmim instances of hormac_caps, by the plate each one drives."""
    carea, cjsw, tc1, tc2 = kit_cmim(header, pdk_root)
    try:
        start, end = cm_loops.subckt_span(netlist, "hormac_caps")
    except cm_loops.NetlistError as error:
        raise ModelError(str(error)) from None
    delta = temperature - NOMINAL_TEMPERATURE
    scale = 1 + tc1 * delta + tc2 * delta * delta
    found = dict.fromkeys(ROLES.values(), 0.0)
    for line in netlist[start:end].splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("x") or "cap_cmim" not in (word.lower() for word in words):
            continue
        nodes = [word.lower() for word in words[1:3]]
        role = next((ROLES[node] for node in nodes if node in ROLES), None)
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if role is None or "w" not in values or "l" not in values:
            raise ModelError(f"hormac_caps: can't place '{line.strip()}'")
        width, length = length_um(values["w"]), length_um(values["l"])
        count = float(values.get("m", 1))
        found[role] += count * (carea * width * length + cjsw * 2 * (width + length)) * scale
    missing = [role for role, value in found.items() if value <= 0]
    if missing:
        raise ModelError(f"hormac_caps has no cap_cmim for {', '.join(missing)}")
    return found


def netlist_text(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    try:
        return cm_loops.expand_includes(path.read_text(), path.parent)
    except (cm_loops.NetlistError, OSError) as error:
        raise ModelError(str(error)) from None


# LOOP FIT
def doublet_response(frequency, unity, zero, pole):
    """Loop gain wu (1 + s/wz) / (s (1 + s/wp)), every argument in Hz; zero or pole may be inf."""
    s = 2j * np.pi * np.asarray(frequency, float)
    return 2 * np.pi * unity * (1 + s / (2 * np.pi * zero)) / (s * (1 + s / (2 * np.pi * pole)))


def crossing(unity, zero, pole):
    """(crossover Hz, phase margin deg) of the doublet loop gain."""
    low, high = unity * 1e-3, unity * 1e3
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(doublet_response(middle, unity, zero, pole)) > 1:
            low = middle
        else:
            high = middle
    crossover = math.sqrt(low * high)
    margin = 180 + math.degrees(np.angle(doublet_response(crossover, unity, zero, pole)))
    return crossover, margin


def doublet_through(crossover, margin, pole):
    """(unity, zero) in Hz of the doublet loop gain with the given second pole that crosses over at `crossover` with
    `margin` degrees; None where no zero in the left half plane gives that margin."""
    lead = math.radians(margin - 90) + math.atan(crossover / pole)
    if not 0 < lead < math.pi / 2:
        return None
    zero = crossover / math.tan(lead)
    unity = crossover * abs(1 + 1j * crossover / pole) / abs(1 + 1j * crossover / zero)
    return unity, zero


def fit_loop(frequency, gain, crossover, margin, span=4.0):
    """(unity, zero, pole, rms misfit) in Hz of the doublet loop gain that crosses over at the measured crossover
    with the measured phase margin, its second pole chosen to match the measured loop gain best in log magnitude
    and phase from crossover/span to crossover*span. A margin under 90 deg may also be met by two poles alone
    (zero at inf)."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    band = (frequency >= crossover / span) & (frequency <= crossover * span)
    if np.count_nonzero(band) < 6:
        raise ModelError(f"fewer than 6 loop-gain points within a factor {span:g} of {crossover / 1e6:.3f} MHz")
    points, measured = frequency[band], np.log(gain[band])

    def misfit(unity, zero, pole):
        error = np.log(doublet_response(points, unity, zero, pole)) - measured
        error = np.concatenate([error.real, (error.imag + np.pi) % (2 * np.pi) - np.pi])
        return float(np.sqrt(np.mean(error ** 2)))

    candidates = []
    if margin < 90:
        pole = crossover / math.tan(math.radians(90 - margin))
        unity = crossover * abs(1 + 1j * crossover / pole)
        candidates.append((misfit(unity, np.inf, pole), unity, np.inf, pole))
    for pole in crossover * np.logspace(-0.7, 2, 400):
        found = doublet_through(crossover, margin, pole)
        if found:
            candidates.append((misfit(found[0], found[1], pole), found[0], found[1], pole))
    if not candidates:
        raise ModelError(f"no doublet loop gain crosses over at {crossover / 1e6:.3f} MHz with {margin:.1f} deg")
    error, unity, zero, pole = min(candidates)
    return unity, zero, pole, error


def dc_loop_gain(frequency, gain):
    """Loop gain at DC from the lowest point, taken as past a single dominant pole: |T| / cos(phase)."""
    value = complex(np.asarray(gain, complex)[0])
    phase = -np.angle(value)
    if not 0 <= phase < math.radians(89.5):
        raise ModelError(f"the lowest loop-gain point has phase {-math.degrees(phase):.1f} deg, not a dominant pole's")
    return abs(value) / math.cos(phase)


# SETTLING
def settle(target, window, unity, zero, pole, slew, step=0.05e-9):
    """Output at the end of a window (s) of the loop whose integrator's rate is held to slew (V/s), from 0: the same
    steps as the SystemVerilog model's."""
    unity, zero, pole = (2 * math.pi * value for value in (unity, zero, pole))
    decay = 1 - math.exp(-pole * step)
    drive = output = 0.0
    for _ in range(int(window / step)):
        rate = min(max(unity * (target - output), -slew), slew)
        drive += rate * step
        output += (drive + rate / zero - output) * decay
    return output


def slew_rate(time, output, start, final, low=0.1, high=0.5):
    """Mean rate (V/s) of a step that starts at `start` from 0 and ends at `final`, from low to high of the step."""
    time, output = np.asarray(time, float), np.asarray(output, float)
    if abs(final) < 0.1:
        raise ModelError("a step below 0.1 V gives no slew rate")
    after = time >= start
    part = output[after] / final
    crossed = [np.flatnonzero(part >= level) for level in (low, high)]
    if crossed[0].size == 0 or crossed[1].size == 0:
        raise ModelError(f"the step from {start * 1e9:.1f} ns never reaches {high:g} of {final:.3f} V")
    times = []
    for level, indices in zip((low, high), crossed):
        index = indices[0]
        if index == 0:
            raise ModelError(f"the step from {start * 1e9:.1f} ns is already past {level:g} of its final value")
        t0, t1 = time[after][index - 1], time[after][index]
        v0, v1 = part[index - 1], part[index]
        times.append(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    if times[1] <= times[0]:
        raise ModelError("the step does not rise")
    return (high - low) * abs(final) / (times[1] - times[0])


# PARAMETER FILES
def write_parameters(path, values):
    Path(path).write_text("".join(f"{name} {value:.9g}\n" for name, value in values.items()))


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            values[words[0]] = float(words[1])
        except ValueError:
            raise ModelError(f"{path}: can't read '{line}'") from None
    return values


# AGREEMENT
def read_residues(path, count):
    """[(vin, A, B, residue, vref)] of the model's forced run."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["vin", "a", "b", "residue", "vref"]:
        raise ModelError(f"{path}: the header is not 'vin a b residue vref'")
    try:
        rows = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None
    if rows.shape != (count, 5) or not np.all(np.isfinite(rows)):
        raise ModelError(f"{path}: {rows.shape[0]} rows of {rows.shape[1] if rows.ndim == 2 else 0} values, "
                         f"{count} rows of 5 expected")
    return rows


def worst_difference(model, transistor):
    """(largest |model - transistor|, its index) over equal-length sequences of residues."""
    model, transistor = np.asarray(model, float), np.asarray(transistor, float)
    if model.shape != transistor.shape or model.ndim != 1 or model.size == 0:
        raise ModelError("the model and the transistor run need the same non-empty sequence of residues")
    if not np.all(np.isfinite(model)) or not np.all(np.isfinite(transistor)):
        raise ModelError("a residue is not finite")
    difference = np.abs(model - transistor)
    index = int(np.argmax(difference))
    return float(difference[index]), index
