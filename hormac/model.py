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


def dc_loop_gain(frequency, gain, below=0.01):
    """Loop gain at DC from the points below `below` times the crossover: the largest |T| / cos(phase), the form of
    a single dominant pole, with |T| alone where the DC feed of the bench gives the phase a lead."""
    gain = np.asarray(gain, complex)
    magnitude = np.abs(gain)
    crossed = np.flatnonzero(magnitude < 1)
    if crossed.size == 0 or crossed[0] == 0:
        raise ModelError("the loop gain does not start above 1 and cross below it")
    low = np.asarray(frequency, float) <= below * np.asarray(frequency, float)[crossed[0]]
    if not np.any(low):
        raise ModelError("no loop-gain point lies a hundred times below the crossover")
    phase = np.angle(gain[low])
    if np.any(phase > math.radians(45)) or np.any(phase < -math.radians(135)):
        raise ModelError("the low-frequency loop gain is not that of a negative loop")
    lagging = (phase < 0) & (phase > -math.radians(80))
    estimate = np.where(lagging, magnitude[low] / np.cos(phase), magnitude[low])
    return float(np.max(estimate))


# RESIDUE
def ideal_residue(sampled, weight_a, weight_b, parameters):
    """Settled flip-around residue of the model for a sampled input and the DAC weights (+1 or -1) of halves a, b."""
    cs_a, cs_b, cf, cp = (parameters[name] for name in ("cs_a_ff", "cs_b_ff", "cf_ff", "cp_ff"))
    loop_gain = 10 ** (parameters["gain_db"] / 20) * cf / (cs_a + cs_b + cf + cp)
    return ((cs_a + cs_b + cf) * sampled - (cs_a * weight_a + cs_b * weight_b) * parameters["vref_v"]) / cf \
        / (1 + 1 / loop_gain)


# SETTLING
def settle_waveform(target, times, unity, zero, pole, slew, start=0.0, step=0.05e-9):
    """Output at each of the rising times (s from the phase's start) of the loop whose integrator's rate is held to
    slew (V/s), from `start`: the same steps as the SystemVerilog model's."""
    times = np.asarray(times, float)
    if times.ndim != 1 or times.size == 0 or np.any(np.diff(times) < 0) or times[0] < 0:
        raise ModelError("the times must be a rising, non-negative sequence")
    unity, zero, pole = (2 * math.pi * value for value in (unity, zero, pole))
    decay = 1 - math.exp(-pole * step)
    drive = output = start
    values, index = [], 0
    for count in range(int(times[-1] / step) + 1):
        while index < times.size and times[index] < (count + 0.5) * step:
            values.append(output)
            index += 1
        rate = min(max(unity * (target - output), -slew), slew)
        drive += rate * step
        output += (drive + rate / zero - output) * decay
    values += [output] * (times.size - index)
    return np.array(values)


def settle(target, window, unity, zero, pole, slew, start=0.0, step=0.05e-9):
    """Output at the end of a window (s)."""
    return float(settle_waveform(target, [round(window / step) * step], unity, zero, pole, slew, start, step)[0])


def fit_time_scale(times, output, target, unity, zero, pole, slew, start, floor=1e-3, ceiling=0.1):
    """Factor on every frequency of the loop that best matches a measured step (times from the phase's start) in
    the log of the error to the target, where the measured error lies between floor and ceiling (V). The large
    early error, with the jump when the capacitors connect, and the last fraction of a millivolt, where the
    stage's own final value differs from the model's target, are left out."""
    from scipy.optimize import minimize_scalar

    times, output = np.asarray(times, float), np.asarray(output, float)
    error = np.abs(target - output)
    used = (error >= floor) & (error <= ceiling)
    if np.count_nonzero(used) < 5:
        raise ModelError(f"fewer than 5 points of the step lie between {floor * 1e3:g} and {ceiling * 1e3:g} mV "
                         "from its target")

    def misfit(scale):
        modelled = settle_waveform(target, times[used], scale * unity, scale * zero, scale * pole, slew, start)
        return float(np.mean((np.log(np.abs(target - modelled) + floor / 10) - np.log(error[used] + floor / 10)) ** 2))

    found = minimize_scalar(misfit, bounds=(0.25, 4.0), method="bounded", options={"xatol": 1e-4})
    if not found.success or min(abs(found.x - 0.25), abs(found.x - 4.0)) < 1e-3:
        raise ModelError(f"the time scale of the step fit ran to its bound ({found.x:.3f})")
    return float(found.x), float(math.sqrt(found.fun))


def slew_rate(time, output, start, end, skip=5e-9, span=10e-9, grid=0.5e-9):
    """Largest mean rate (V/s) of the output over `span`, from `skip` after start to end. The skip leaves out the
    jump of the first nanoseconds, when the feedback and load capacitors connect."""
    time, output = np.asarray(time, float), np.asarray(output, float)
    if time.ndim != 1 or time.shape != output.shape or time.size < 2 or not np.all(np.diff(time) > 0):
        raise ModelError("time and output must be equal-length sequences with rising time")
    begins = np.arange(start + skip, end - span + grid / 2, grid)
    if begins.size == 0 or begins[0] < time[0] or end > time[-1]:
        raise ModelError(f"the record does not hold {(skip + span) * 1e9:g} ns from {start * 1e9:.1f} ns")
    rates = np.abs(np.interp(begins + span, time, output) - np.interp(begins, time, output)) / span
    return float(np.max(rates))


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
