import os
import pya

# DEVICES
# Sizes of cells/hormac_ota.sch: model, drain, gate, source, bulk, w (um), l (um), fingers, units.
# A device is drawn as units in parallel, each with w / units and fingers / units.
DEVICES = {
    # input pairs and tails
    "M1P": ("pmos", "fp", "inn", "s1", "s1", 26, 0.25, 4, 2),
    "M1N": ("pmos", "fn", "inp", "s1", "s1", 26, 0.25, 4, 2),
    "MT1": ("pmos", "s1", "pbias", "vdd", "vdd", 24, 1, 12, 2),
    "MFP": ("pmos", "ffp", "inp", "sf", "vdd", 26, 0.25, 4, 2),
    "MFN": ("pmos", "ffn", "inn", "sf", "vdd", 26, 0.25, 4, 2),
    "MTF": ("pmos", "sf", "pbias", "vdd", "vdd", 24, 1, 12, 2),
    "MFCP": ("pmos", "v2p", "ffcasc", "ffp", "ffp", 24, 0.25, 4, 1),
    "MFCN": ("pmos", "v2n", "ffcasc", "ffn", "ffn", 24, 0.25, 4, 1),
    # folded cascode and stage-1 loads
    "MSP": ("nmos", "fp", "nsink", "rsp", "vss", 21.84, 1, 24, 4),
    "MSN": ("nmos", "fn", "nsink", "rsn", "vss", 21.84, 1, 24, 4),
    "MNCP": ("nmos", "v1p", "ncasc", "fp", "vss", 15.9, 0.5, 6, 1),
    "MNCN": ("nmos", "v1n", "ncasc", "fn", "vss", 15.9, 0.5, 6, 1),
    "MPCP": ("pmos", "v1p", "pcasc", "plp", "vdd", 20, 0.5, 4, 4),
    "MPCN": ("pmos", "v1n", "pcasc", "pln", "vdd", 20, 0.5, 4, 4),
    "MPIP": ("pmos", "plp", "cm1", "vdd", "vdd", 6, 1.5, 6, 2),
    "MPIN": ("pmos", "pln", "cm1", "vdd", "vdd", 6, 1.5, 6, 2),
    # CMFB1
    "MDA1": ("nmos", "cmx", "v1p", "ddp", "vss", 1.45, 0.5, 1, 1),
    "MDA2": ("nmos", "cm1", "v1ref", "ddp", "vss", 1.45, 0.5, 1, 1),
    "MDB1": ("nmos", "cmx", "v1n", "ddn", "vss", 1.45, 0.5, 1, 1),
    "MDB2": ("nmos", "cm1", "v1ref", "ddn", "vss", 1.45, 0.5, 1, 1),
    "MDTA": ("nmos", "ddp", "ntail", "vss", "vss", 0.74, 1, 1, 1),
    "MDTB": ("nmos", "ddn", "ntail", "vss", "vss", 0.74, 1, 1, 1),
    "MPD1": ("pmos", "cm1", "cm1", "vdd", "vdd", 1, 1.5, 1, 1),
    "MPD2": ("pmos", "cmx", "cmx", "vdd", "vdd", 1, 1.5, 1, 1),
    # stage 2
    "M2P": ("nmos", "v2p", "v1p", "t2", "vss", 24.7, 0.5, 24, 4),
    "M2N": ("nmos", "v2n", "v1n", "t2", "vss", 24.7, 0.5, 24, 4),
    "MT2": ("nmos", "t2", "nf", "vss", "vss", 8.88, 1, 12, 2),
    "MPF": ("pmos", "nf", "pbias", "vdd", "vdd", 2, 1, 1, 1),
    "MCF": ("nmos", "nf", "v1ref", "df", "vss", 2.058, 0.5, 2, 1),
    "MNF": ("nmos", "df", "nf", "vss", "vss", 0.74, 1, 1, 1),
    "MT2I": ("nmos", "t2", "cm2", "vss", "vss", 8.88, 1, 12, 2),
    "MPL2P": ("pmos", "v2p", "pbias", "vdd", "vdd", 12, 1, 6, 1),
    "MPL2N": ("pmos", "v2n", "pbias", "vdd", "vdd", 12, 1, 6, 1),
    # stage 3 and CMFB2
    "M3P": ("nmos", "outp", "v2p", "vss", "vss", 3.63, 0.5, 11, 1),
    "M3N": ("nmos", "outn", "v2n", "vss", "vss", 3.63, 0.5, 11, 1),
    "MP3P": ("pmos", "outp", "cmc", "vdd", "vdd", 12.57, 1, 11, 1),
    "MP3N": ("pmos", "outn", "cmc", "vdd", "vdd", 12.57, 1, 11, 1),
    "MR3P": ("nmos", "cm2r", "v2p", "vss", "vss", 0.33, 0.5, 1, 1),
    "MR3N": ("nmos", "cm2r", "v2n", "vss", "vss", 0.33, 0.5, 1, 1),
    "MP2D": ("pmos", "cm2d", "cm2d", "vdd", "vdd", 4, 1, 1, 1),
    "MP2M": ("pmos", "cm2", "cm2d", "vdd", "vdd", 4.5, 1, 1, 1),
    "MN2D": ("nmos", "d2", "cm2", "vss", "vss", 1.48, 1, 2, 1),
    "MC2D": ("nmos", "cm2", "v1ref", "d2", "vss", 4.117, 0.5, 4, 1),
    "MRC": ("nmos", "cm2d", "ncasc", "cm2r", "vss", 5.3, 0.5, 2, 1),
    # SC CMFB switches
    "SRP1N": ("nmos", "crp", "ph1", "vcm", "vss", 0.5, 0.13, 1, 1),
    "SRP1P": ("pmos", "crp", "ph1_b", "vcm", "vdd", 0.5, 0.13, 1, 1),
    "SRN1N": ("nmos", "crn", "ph1", "vcm", "vss", 0.5, 0.13, 1, 1),
    "SRN1P": ("pmos", "crn", "ph1_b", "vcm", "vdd", 0.5, 0.13, 1, 1),
    "SRP2N": ("nmos", "crpb", "ph1", "cmref", "vss", 0.5, 0.13, 1, 1),
    "SRP2P": ("pmos", "crpb", "ph1_b", "cmref", "vdd", 0.5, 0.13, 1, 1),
    "SRN2N": ("nmos", "crnb", "ph1", "cmref", "vss", 0.5, 0.13, 1, 1),
    "SRN2P": ("pmos", "crnb", "ph1_b", "cmref", "vdd", 0.5, 0.13, 1, 1),
    "STP1N": ("nmos", "crp", "ph2", "outp", "vss", 0.5, 0.13, 1, 1),
    "STP1P": ("pmos", "crp", "ph2_b", "outp", "vdd", 0.5, 0.13, 1, 1),
    "STN1N": ("nmos", "crn", "ph2", "outn", "vss", 0.5, 0.13, 1, 1),
    "STN1P": ("pmos", "crn", "ph2_b", "outn", "vdd", 0.5, 0.13, 1, 1),
    "STP2N": ("nmos", "crpb", "ph2", "cmc", "vss", 0.5, 0.13, 1, 1),
    "STP2P": ("pmos", "crpb", "ph2_b", "cmc", "vdd", 0.5, 0.13, 1, 1),
    "STN2N": ("nmos", "crnb", "ph2", "cmc", "vss", 0.5, 0.13, 1, 1),
    "STN2P": ("pmos", "crnb", "ph2_b", "cmc", "vdd", 0.5, 0.13, 1, 1),
    # reset switches
    "SON": ("nmos", "outp", "rsta", "outn", "vss", 0.5, 0.13, 1, 1),
    "SOP": ("pmos", "outp", "rsta_b", "outn", "vdd", 0.5, 0.13, 1, 1),
    "SV1N": ("nmos", "v1p", "rsta", "v1n", "vss", 0.5, 0.13, 1, 1),
    "SV1P": ("pmos", "v1p", "rsta_b", "v1n", "vdd", 0.5, 0.13, 1, 1),
    "SV2N": ("nmos", "v2p", "rsta", "v2n", "vss", 0.5, 0.13, 1, 1),
    "SV2P": ("pmos", "v2p", "rsta_b", "v2n", "vdd", 0.5, 0.13, 1, 1),
}
RESISTORS = {  # upper end, lower end, w, l
    "RSP": ("rsp", "vss", 0.5, 6.2),
    "RSN": ("rsn", "vss", 0.5, 6.2),
    "RZP": ("outp", "zp", 0.5, 1.65),
    "RZN": ("outn", "zn", 0.5, 1.65),
}
CAPACITORS = {  # top plate, bottom plate, side
    "CM1P": ("zp", "v1n", 30.55),
    "CM1N": ("zn", "v1p", 30.55),
    "CM2P": ("v2p", "v1p", 23.09),
    "CM2N": ("v2n", "v1n", 23.09),
    "CSP": ("outp", "cmc", 8.16),
    "CSN": ("outn", "cmc", 8.16),
    "CRP": ("crp", "crpb", 8.16),
    "CRN": ("crn", "crnb", 8.16),
}

PORTS = ["inp", "inn", "outp", "outn", "vcm", "cmc", "ph1", "ph1_b", "ph2", "ph2_b", "rsta", "rsta_b", "pbias", "pcasc",
         "ncasc", "nsink", "ntail", "ffcasc", "v1ref", "cmref", "vdd", "vss"]

# FLOORPLAN
# Rows from the bottom. Each row lists its left half, the right half is its mirror image with every P device swapped for its
# N partner, and the centre is placed between them. Groups: ("inter", A, B) alternates the units of A and B symmetrically,
# ("cc", A, B, net) adds a dummy tied to net at each end, and a name alone places the next unit of that device.
MIRRORED = ["M1P M1N", "MFP MFN", "MFCP MFCN", "MSP MSN", "MNCP MNCN", "MPCP MPCN", "MPIP MPIN", "MDA1 MDB1", "MDA2 MDB2",
            "MDTA MDTB", "MPD1 MPD2", "M2P M2N", "MPL2P MPL2N", "M3P M3N", "MP3P MP3N", "MR3P MR3N", "SRP1N SRN1N",
            "SRP1P SRN1P", "SRP2N SRN2N", "SRP2P SRN2P", "STP1N STN1N", "STP1P STN1P", "STP2N STN2N", "STP2P STN2P",
            "RSP RSN", "RZP RZN", "CM1P CM1N", "CM2P CM2N", "CSP CSN", "CRP CRN"]
PARTNERS = {one: other for pair in MIRRORED for one, other in [pair.split(), pair.split()[::-1]]}
ROWS = [
    {"name": "small caps", "left": ["CSP", "CRP"], "centre": []},
    {"name": "nswitches", "left": ["SRP1N", "SRP2N", "STP1N", "STP2N"], "centre": ["SV1N", "SON", "SV2N"]},
    {"name": "pswitches", "left": ["SRP1P", "SRP2P", "STP1P", "STP2P"], "centre": ["SV1P", "SOP", "SV2P"]},
    {"name": "compensation", "left": ["CM1P", "CM2P"], "centre": []},
    {"name": "stage3", "left": ["RZP", "M3P", "MR3P"], "centre": ["MN2D", "MC2D", "MRC"]},
    {"name": "stage2", "left": ["MT2", "MT2I", "MDTA", "MDA2", "MDA1"], "centre": ["MCF", "MNF", ("inter", "M2P", "M2N")]},
    {"name": "sinks", "left": ["RSP", "MNCP"], "centre": [("inter", "MSP", "MSN")]},
    {"name": "loads1", "left": ["MT1", "MTF", "MPCP", "MPCP", "MPD1"], "centre": [("inter", "MPIP", "MPIN"), "MPF"]},
    {"name": "loads2", "left": ["MP3P", "MPL2P", "MPCP", "MPCP"], "centre": ["MP2D", "MP2M"]},
    {"name": "pair", "left": [], "centre": [("cc", "M1P", "M1N", "s1")], "ring": "bottom"},
    {"name": "feedforward", "left": ["MFCP"], "centre": [("cc", "MFP", "MFN", "vdd")], "ring": "top"},
]

# RULES AND PITCHES (um)
GRID = 0.005
TRACK = 0.3  # Metal2 risers and drops, Metal3 tracks
TRACK_PITCH = 0.8
RISER_PITCH = 0.8
UNIT_GAP = 1.0
WELL_GAP = 6.0
CHANNEL_MARGIN = 1.2

L_ACTIV, L_POLY, L_CONT, L_M1, L_V1, L_M2, L_V2, L_M3 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
L_V3, L_M4, L_V4, L_M5, L_TV1, L_TM1 = (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)
L_NWELL, L_PSD, L_M3_TEXT = (31, 0), (14, 0), (30, 25)

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("hormac_ota")
wires = {}  # net: {layer: Region}, for the short check


def nm(value):
    return int(round(value / GRID)) * int(round(GRID * 1000))


def box(layer, x1, y1, x2, y2, net=None):
    shape = pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    top.shapes(layout.layer(*layer)).insert(shape)
    if net:
        wires.setdefault(net, {}).setdefault(layer, pya.Region()).insert(shape)


def square(layer, x, y, side, net=None):
    box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2, net)


def pcell(name, params, x, y, flip):
    variant = layout.create_cell(name, "SG13_dev", params)
    frame = variant.bbox()
    # A flipped unit is mirrored about its own activ span so that it keeps its place in the row
    if flip:
        top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans(pya.Trans.M90, nm(x), nm(y))))
    else:
        top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans(nm(x), nm(y))))
    return variant


def shapes_of(cell, layer):
    index = layout.find_layer(*layer)
    return sorted((shape.bbox() for shape in cell.shapes(index).each()), key=lambda b: (b.left, b.bottom)) if index is not None else []


# UNITS
class Unit:
    """One placed PCell with its straps; pins are (net, x, y, direction) in row coordinates before the row's offset."""

    def __init__(self, name, width):
        self.name, self.width, self.pins = name, width, []


def mos_unit(name, model, drain, gate, source, w, l, fingers):
    """Returns a Unit whose draw(x, y, flip) places the PCell with source, drain and gate straps."""
    unit_w = round(w, 4)
    params = {"w": f"{unit_w:g}u", "l": f"{l:g}u", "ng": str(fingers)}
    variant = layout.create_cell(model, "SG13_dev", params)
    columns = [b for b in shapes_of(variant, L_M1)]
    columns = sorted({(b.left, b.right, b.top) for b in columns})
    activ = max(shapes_of(variant, L_ACTIV), key=lambda b: b.area())
    span, finger_w = activ.width() / 1000, activ.height() / 1000
    unit = Unit(name, span + 0.73)
    unit.model, unit.finger_w, unit.variant = model, finger_w, variant
    unit.columns = [(left / 1000, right / 1000) for left, right, _ in columns]
    unit.poly = [(b.left / 1000, b.right / 1000) for b in shapes_of(variant, L_POLY) if b.height() > activ.height()]
    unit.nets = (drain, gate, source)
    return unit


def draw_mos(unit, x0, y0, flip):
    """Draw a MOS unit with its activ's lower left (or lower right when flipped) at (x0, y0)."""
    span = unit.width - 0.73
    wf = unit.finger_w

    def X(x):
        return x0 + (unit.width - x if flip else x)

    def rect(layer, x1, y1, x2, y2, net=None):
        box(layer, X(x1), y0 + y1, X(x2), y0 + y2, net)

    if flip:
        top.insert(pya.CellInstArray(unit.variant.cell_index(), pya.Trans(pya.Trans.M90, nm(x0 + unit.width), nm(y0))))
    else:
        top.insert(pya.CellInstArray(unit.variant.cell_index(), pya.Trans(nm(x0), nm(y0))))
    drain, gate, source = unit.nets
    first, last = unit.columns[0][0], unit.columns[-1][1]

    # source strap below, drain strap above
    for index, (left, right) in enumerate(unit.columns):
        if index % 2 == 0:
            rect(L_M1, left, -0.6, right, wf)
        else:
            rect(L_M1, left, 0, right, wf + 0.92)
    rect(L_M1, first, -0.6, last, -0.3, source)
    rect(L_M1, first, wf + 0.62, last, wf + 0.92, drain)

    # gate poly strap and its contact beyond the activ
    rect(L_POLY, unit.poly[0][0], wf + 0.11, span + 0.45, wf + 0.41)
    rect(L_CONT, span + 0.2, wf + 0.18, span + 0.36, wf + 0.34)
    rect(L_M1, span + 0.13, wf + 0.11, span + 0.73, wf + 0.41, gate)
    if unit.model == "pmos":
        rect(L_PSD, -0.18, -0.3, span + 0.8, wf + 0.6)

    pins = [(source, 0.25, -0.45, -1), (drain, span - 0.25, wf + 0.77, 1), (gate, span + 0.54, wf + 0.26, 1)]
    return [(net, X(x), y0 + y, direction) for net, x, y, direction in pins]


def resistor_unit(name):
    upper, lower, w, l = RESISTORS[name]
    variant = layout.create_cell("rppd", "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "b": "0"})
    unit = Unit(name, w)
    unit.variant, unit.length, unit.nets = variant, l, (upper, lower)
    return unit


def draw_resistor(unit, x0, y0, flip):
    top.insert(pya.CellInstArray(unit.variant.cell_index(), pya.Trans(nm(x0), nm(y0))))
    upper, lower = unit.nets
    centre = x0 + unit.width / 2
    return [(lower, centre, y0 - 0.28, -1), (upper, centre, y0 + unit.length + 0.28, 1)]


def capacitor_unit(name):
    upper, lower, side = CAPACITORS[name]
    variant = layout.create_cell("cmim", "SG13_dev", {"w": f"{side:g}u", "l": f"{side:g}u"})
    unit = Unit(name, side + 1.2)
    unit.variant, unit.side, unit.nets = variant, side, (upper, lower)
    return unit


def draw_capacitor(unit, x0, y0, flip):
    side = unit.side
    top.insert(pya.CellInstArray(unit.variant.cell_index(), pya.Trans(nm(x0 + 0.6), nm(y0))))
    upper, lower = unit.nets

    def X(x):
        return x0 + (unit.width - x if flip else x)

    # bottom plate: a Metal5 tab up to a via stack
    bottom_x = X(2.0)
    box(L_M5, bottom_x - 0.5, y0 + side, bottom_x + 0.5, y0 + side + 2.0)
    stack(bottom_x, y0 + side + 1.5, 5, lower)

    # top plate: a TopMetal1 tab across the plate's edge to its own Metal5 island
    top_x = X(side - 1.6)
    box(L_TM1, top_x - 1.0, y0 + side - 1.5, top_x + 1.0, y0 + side + 4.5)
    box(L_TV1, top_x - 0.21, y0 + side + 3.4, top_x + 0.21, y0 + side + 3.82)
    box(L_M5, top_x - 0.6, y0 + side + 3.0, top_x + 0.6, y0 + side + 4.2)
    stack(top_x, y0 + side + 3.61, 5, upper)
    return [(lower, bottom_x, y0 + side + 1.5, 2), (upper, top_x, y0 + side + 3.61, 2)]


def stack(x, y, level, net):
    """Vias from Metal(level) down to Metal2 at (x, y), with landing pads."""
    cuts = {5: L_V4, 4: L_V3, 3: L_V2}
    metals = {4: L_M4, 3: L_M3}
    for upper in range(level, 2, -1):
        square(cuts[upper], x, y, 0.19)
        if upper - 1 in metals:
            box(metals[upper - 1], x - 0.3, y - 0.3, x + 0.3, y + 0.3, net)


def tap_strip(kind, x1, x2, y, net):
    """A ptap1 or ntap1 strip 1 um high, with its lower left at (x1, y)."""
    length = round(x2 - x1, 2)
    variant = layout.create_cell(kind, "SG13_dev", {"w": f"{length:g}u", "l": "1u"})
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans(nm(x1), nm(y))))
    box(L_M1, x1 + 0.08, y + 0.18, x2 - 0.08, y + 0.82, net)


# PLACEMENT
def partner(name):
    return PARTNERS.get(name, name)


taken = {}


def next_unit(name):
    """The next unit of a device, as a drawable."""
    index = taken.get(name, 0)
    taken[name] = index + 1
    if name in RESISTORS:
        return resistor_unit(name)
    if name in CAPACITORS:
        return capacitor_unit(name)
    if name.startswith("dummy:"):
        _, like, net = name.split(":")
        model, _, _, _, bulk, w, l, fingers, units = DEVICES[like]
        unit = mos_unit(name, model, net, net, net, w / units, l, fingers // units)
        unit.bulk = net
        return unit
    model, drain, gate, source, bulk, w, l, fingers, units = DEVICES[name]
    assert index < units, f"{name} has only {units} units"
    unit = mos_unit(f"{name}.{index}", model, drain, gate, source, w / units, l, fingers // units)
    unit.bulk = bulk
    return unit


def expand(item):
    if isinstance(item, str):
        return [item]
    kind, first, second, *rest = item
    units = DEVICES[first][-1]
    half = [first if index % 2 == 0 else second for index in range(units)]
    if kind == "inter":
        return half + half[::-1]
    pattern = [first if index % 4 in (0, 3) else second for index in range(2 * units)]
    dummy = f"dummy:{first}:{rest[0]}"
    return [dummy] + pattern + [dummy]


def row_units(row):
    left = [name for item in row["left"] for name in expand(item)]
    centre = [name for item in row["centre"] for name in expand(item)]
    right = [partner(name) for name in left][::-1]
    placed = [(name, False) for name in left] + [(name, False) for name in centre] + [(name, True) for name in right]
    return [(next_unit(name), flip) for name, flip in placed]


def well_of(unit):
    return getattr(unit, "bulk", None) if hasattr(unit, "columns") else None


rows = [row_units(row) for row in ROWS]
for name, entry in DEVICES.items():
    assert taken.get(name, 0) == entry[-1], f"{name}: {taken.get(name, 0)} of {entry[-1]} units placed"
for name in [*RESISTORS, *CAPACITORS]:
    assert taken.get(name) == 1, f"{name} is not placed"


def draw_row(row, units, y0):
    """Places a row centred on x = 0 with its activ bottom at y0. Returns pins and the row's top."""
    gaps = []
    for before, after in zip(units, units[1:]):
        kinds = {getattr(before[0], "model", None), getattr(after[0], "model", None)}
        same_well = well_of(before[0]) == well_of(after[0]) or kinds == {"nmos"}
        gaps.append(UNIT_GAP if same_well and None not in kinds else WELL_GAP)
    total = sum(unit.width for unit, _ in units) + sum(gaps)
    x, pins, tops, wells = -total / 2, [], [y0], []
    for (unit, flip), gap in zip(units, gaps + [0]):
        if hasattr(unit, "columns"):
            pins += draw_mos(unit, x, y0, flip)
            tops.append(y0 + unit.finger_w + 0.92)
            if not wells or wells[-1][0] != (unit.model, unit.bulk):
                wells.append([(unit.model, unit.bulk), x, x + unit.width, unit.finger_w])
            wells[-1][2], wells[-1][3] = x + unit.width, max(wells[-1][3], unit.finger_w)
        elif hasattr(unit, "side"):
            pins += draw_capacitor(unit, x, y0, flip)
            tops.append(y0 + unit.side + 4.5)
        else:
            pins += draw_resistor(unit, x, y0, flip)
            tops.append(y0 + unit.length + 0.43)
        x += unit.width + gap

    # taps and wells
    for (model, bulk), x1, x2, height in wells:
        x1, x2 = x1 - 1.4, x2 + 1.4
        if model == "pmos":
            tap_strip("ntap1", x1, x2, y0 - 2.4, bulk)
            box(L_NWELL, x1 - 0.4, y0 - 2.8, x2 + 0.4, y0 + height + 0.5)
        else:
            tap_strip("ptap1", x1, x2, y0 - 2.4, "vss")
        pins += [(bulk if model == "pmos" else "vss", x1 + 0.6, y0 - 1.9, -1)]
        pins += [(bulk if model == "pmos" else "vss", x2 - 0.6, y0 - 1.9, -1)]
    return pins, max(tops), -total / 2, total / 2


# ROWS AND CHANNELS
# Every pin drops on Metal2 to a Metal3 track of its net in the channel above or below its row; nets that reach more than
# one channel climb on Metal2 risers beside the rows.
def row_heights():
    heights = []
    for row, units in zip(ROWS, rows):
        tallest = 0.0
        for unit, _ in units:
            if hasattr(unit, "columns"):
                tallest = max(tallest, unit.finger_w + 0.92)
            elif hasattr(unit, "side"):
                tallest = max(tallest, unit.side + 4.5)
            else:
                tallest = max(tallest, unit.length + 0.43)
        heights.append(tallest)
    return heights


def row_nets(units):
    up, down = set(), set()
    for unit, _ in units:
        if hasattr(unit, "columns"):
            drain, gate, source = unit.nets
            up |= {drain, gate}
            down.add(source)
            down.add(unit.bulk if unit.model == "pmos" else "vss")
        elif hasattr(unit, "side"):
            up |= set(unit.nets)
        else:
            up.add(unit.nets[0])
            down.add(unit.nets[1])
    return up, down


heights = row_heights()
nets_of = [row_nets(units) for units in rows]
nets_of[[row.get("ring") for row in ROWS].index("bottom")][1].add("vss")
channels = []  # for each channel above row i: ordered nets
for index in range(len(ROWS)):
    from_below = nets_of[index][0]
    from_above = nets_of[index + 1][1] if index + 1 < len(ROWS) else set()
    both = sorted(from_below & from_above)
    channels.append(sorted(from_below - from_above) + both + sorted(from_above - from_below))

RING = 2.6  # guard ring strip and its spacing
row_y, y = [], 0.0
for index, row in enumerate(ROWS):
    if index:
        y += 2.8 + (RING if row.get("ring") == "bottom" else 0)
    row_y.append(y)
    y += heights[index] + (RING if row.get("ring") == "top" else 0)
    track_base = y + CHANNEL_MARGIN
    y = track_base + len(channels[index]) * TRACK_PITCH + CHANNEL_MARGIN
track_y = {}
for index, row in enumerate(ROWS):
    top_of_row = row_y[index] + heights[index] + (RING if row.get("ring") == "top" else 0)
    for order, net in enumerate(channels[index]):
        track_y[(index, net)] = top_of_row + CHANNEL_MARGIN + TRACK_PITCH * (order + 0.5)

all_pins, extents = [], []
for index, (row, units) in enumerate(zip(ROWS, rows)):
    pins, _, left, right = draw_row(row, units, row_y[index])
    extents.append((left, right))
    for net, x, y, direction in pins:
        channel = index if direction > 0 else index - 1
        all_pins.append((net, x, y, channel, abs(direction) == 1))

# GUARD RING around the input pairs
ring_rows = [index for index, row in enumerate(ROWS) if row.get("ring")]
ring_left = min(extents[index][0] for index in ring_rows) - 4.0
ring_right = max(extents[index][1] for index in ring_rows) + 4.0
ring_bottom = row_y[ring_rows[0]] - 2.8 - RING + 0.4
ring_top = row_y[ring_rows[-1]] + heights[ring_rows[-1]] + RING - 1.4
for x1, y1, x2, y2 in [(ring_left, ring_bottom, ring_right, ring_bottom + 1), (ring_left, ring_top, ring_right, ring_top + 1)]:
    tap_strip("ptap1", x1, x2, y1, "vss")
for x1 in (ring_left, ring_right - 1):
    variant = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": f"{round(ring_top - ring_bottom - 1, 2):g}u"})
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans(nm(x1), nm(ring_bottom + 1))))
    box(L_M1, x1 + 0.08, ring_bottom + 0.5, x1 + 0.92, ring_top + 0.5, "vss")
all_pins.append(("vss", ring_left + 0.5, ring_bottom + 0.5, ring_rows[0] - 1, True))

# DROPS from pins to tracks
reach = {}
for net, x, y, channel, on_metal1 in all_pins:
    ty = track_y[(channel, net)]
    if on_metal1:
        square(L_V1, x, y, 0.19)
    box(L_M2, x - TRACK / 2, min(y, ty) - 0.15, x + TRACK / 2, max(y, ty) + 0.15, net)
    square(L_V2, x, ty, 0.19)
    reach.setdefault((channel, net), []).append(x)

# RISERS for nets in more than one channel, on the side where most of their pins are
left_edge = min(left for left, _ in extents) - 4.0
right_edge = max(right for _, right in extents) + 4.0
risers = {"left": 0, "right": 0}
channels_of = {}
for (channel, net), xs in reach.items():
    channels_of.setdefault(net, []).append(channel)
for net in sorted(channels_of, key=lambda n: (n in ("vdd", "vss"), n)):
    chans = sorted(channels_of[net])
    if len(chans) < 2:
        continue
    xs = [x for channel in chans for x in reach[(channel, net)]]
    side = "left" if sum(xs) / len(xs) < 0 else "right"
    offset = RISER_PITCH * risers[side]
    risers[side] += 1
    rx = left_edge - offset if side == "left" else right_edge + offset
    low, high = track_y[(chans[0], net)], track_y[(chans[-1], net)]
    box(L_M2, rx - TRACK / 2, low - 0.15, rx + TRACK / 2, high + 0.15, net)
    for channel in chans:
        square(L_V2, rx, track_y[(channel, net)], 0.19)
        reach[(channel, net)].append(rx)

# TRACKS
for (channel, net), xs in reach.items():
    ty = track_y[(channel, net)]
    box(L_M3, min(xs) - 0.15, ty - TRACK / 2, max(xs) + 0.15, ty + TRACK / 2, net)

# PORT LABELS on Metal3
for port in PORTS:
    channel, xs = min(((channel, xs) for (channel, net), xs in reach.items() if net == port), key=lambda item: item[0])
    top.shapes(layout.layer(*L_M3_TEXT)).insert(pya.Text(port, pya.Trans(nm(sorted(xs)[len(xs) // 2]), nm(track_y[(channel, port)]))))

# SHORT CHECK between nets on the routing metals
for layer in (L_M1, L_M2, L_M3):
    grown = {net: layers[layer].merged() for net, layers in wires.items() if layer in layers}
    names = sorted(grown)
    for one_index, one in enumerate(names):
        near = grown[one].sized(nm(0.2) // 2)
        for other in names[one_index + 1:]:
            touching = near & grown[other]
            assert touching.is_empty(), f"{one} and {other} come too close on {layer} at {touching.bbox()}"

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/hormac_ota.gds")
print(f"hormac_ota {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
