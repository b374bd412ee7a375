"""Merge the fingers of an extracted netlist into the schematic's devices, under the schematic's names.

Magic extracts every gate finger as a device of its own, which makes the extracted amplifier about four times
as many PSP instances as its schematic. Fingers that share model, length and terminals are one schematic
device: they become one instance with the summed width, the finger count and the summed junction areas, named
as in the schematic so that benches can probe it. Capacitors and every other line are kept as extracted.
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_instance(line):
    """Name, nodes, model and parameters of an X line whose model is a kit device."""
    words = line.split()
    positional = [word for word in words[1:] if "=" not in word]
    params = OrderedDict()
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    return words[0], positional[:-1], positional[-1], params


def device_key(nodes, model, params):
    """Terminals with the interchangeable ones unordered, plus the model and its length."""
    if model in MOS_MODELS:
        drain, gate, source, bulk = nodes
        return (model, gate, bulk, frozenset((drain, source)), round(spice_number(params["l"]) * 1e9))
    if model == "cap_cmim":
        return (model, frozenset(nodes))
    if model == "rppd":
        return (model, nodes[2], frozenset(nodes[:2]), round(spice_number(params["l"]) * 1e9))
    return None


def schematic_devices(text, subckt):
    """Key to (name, nodes, params) of every kit device of the schematic netlist's subcircuit."""
    devices = {}
    inside = False
    for line in logical_lines(text):
        lower = line.lower()
        if lower.startswith(".subckt"):
            inside = lower.split()[1] == subckt
            continue
        if lower.startswith(".ends"):
            inside = False
            continue
        if not inside or not lower.startswith("x"):
            continue
        name, nodes, model, params = parse_instance(line)
        key = device_key(nodes, model, params)
        if key is None:
            continue
        if key in devices:
            raise ValueError(f"{name} and {devices[key][0]} share model and terminals; merged fingers would be ambiguous")
        devices[key] = (name, nodes, params)
    if not devices:
        raise ValueError(f"no kit devices of subcircuit {subckt} in the schematic netlist")
    return devices


def merged_mos(name, nodes, model, fingers):
    """One instance for a group of fingers, oriented as the schematic device is."""
    drain = nodes[0]
    width = sum(spice_number(f["params"]["w"]) for f in fingers)
    count = sum(int(spice_number(f["params"].get("ng", "1"))) for f in fingers)
    area = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for finger in fingers:
        params = finger["params"]
        same = finger["nodes"][0] == drain
        for key, other in (("ad", "as"), ("pd", "ps")):
            value = spice_number(params.get(key, "0"))
            opposite = spice_number(params.get(other, "0"))
            area[key if same else other] += value
            area[other if same else key] += opposite
    length = fingers[0]["params"]["l"]
    return (f"{name} {' '.join(nodes)} {model} w={width:.6g} l={length} ng={count} "
            f"ad={area['ad']:.6g} as={area['as']:.6g} pd={area['pd']:.6g} ps={area['ps']:.6g}")


def merge(extracted_text, schematic_text, subckt):
    reference = schematic_devices(schematic_text, subckt)
    groups = OrderedDict()
    output = []
    inside = False
    for line in logical_lines(extracted_text):
        lower = line.lower()
        if lower.startswith(".subckt") and lower.split()[1] == subckt:
            inside = True
            output.append(line)
            continue
        if lower.startswith(".ends"):
            inside = False
        if inside and lower.startswith("x"):
            name, nodes, model, params = parse_instance(line)
            key = device_key(nodes, model, params)
            if key is not None and model in MOS_MODELS:
                groups.setdefault(key, []).append({"name": name, "nodes": nodes, "params": params})
                continue
            if key is not None and key in reference:
                words = line.split()
                output.append(" ".join([reference[key][0]] + words[1:]))
                continue
        if lower.startswith(".ends") and groups:
            output.extend(instances(groups, reference))
            groups = OrderedDict()
        output.append(line)
    if groups:
        raise ValueError(f"subcircuit {subckt} has no .ends")
    return "\n".join(output) + "\n"


def instances(groups, reference):
    lines = []
    dummy = 0
    for key, fingers in groups.items():
        model = key[0]
        if key in reference:
            name, nodes, params = reference[key]
            merged = merged_mos(name, nodes, model, fingers)
            drawn = sum(spice_number(f["params"]["w"]) for f in fingers)
            wanted = spice_number(params["w"])
            if abs(drawn - wanted) > 0.01 * wanted:
                raise ValueError(f"{name}: fingers add up to w={drawn:.4g}, the schematic has {wanted:.4g}")
            lines.append(merged)
            continue
        drain, gate, source, _ = fingers[0]["nodes"]
        if not drain == gate == source:
            raise ValueError(f"{fingers[0]['name']} ({' '.join(fingers[0]['nodes'])}) matches no schematic device")
        # Shorted dummies keep their terminals as drawn
        dummy += 1
        lines.append(merged_mos(f"XDUMMY{dummy}", fingers[0]["nodes"], model, fingers))
    return lines


def main(argv):
    if len(argv) != 5:
        print("usage: python3 -m hormac.pexmerge EXTRACTED SCHEMATIC SUBCKT OUTPUT", file=sys.stderr)
        return 2
    extracted, schematic, subckt, output = argv[1:]
    text = merge(Path(extracted).read_text(), Path(schematic).read_text(), subckt)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(f"* {subckt} as extracted, fingers merged by hormac.pexmerge\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
