import argparse
import datetime
import json
import os
import subprocess
import sys

import gdstk

# SIZES
# Widths and lengths in um. fingers is the device's finger count, rows the rows of fingers
# that it is folded into. A change in circuits/ is one edit here.
M1A = dict(w=4.0, l=0.13, fingers=75, rows=3)
M1B = dict(w=1.0, l=0.13, fingers=2)
M2 = dict(w=4.0, l=0.13, fingers=24, rows=2)
REPLICA = dict(w=1.25, l=0.13, fingers=2)
MR1 = dict(w=4.0, l=0.13, fingers=2)
MR2 = dict(w=4.0, l=0.13, fingers=1)
BETA_UNIT = dict(w=4.5, l=1.0, fingers=1)
MN1_UNITS = 4
MN2_UNITS = 16
MP1 = dict(w=4.0, l=1.0, fingers=8)
MP2 = dict(w=4.0, l=1.0, fingers=8)
MPS = dict(w=0.3, l=20.0, fingers=1)
MNS = dict(w=2.0, l=1.0, fingers=1)
MST = dict(w=1.0, l=0.5, fingers=1)
MP3 = dict(w=4.0, l=1.0, fingers=24, rows=2)
MN3 = dict(w=4.5, l=1.0, fingers=50, rows=2)
MN4 = dict(w=4.5, l=1.0, fingers=4)
MP5 = dict(w=4.0, l=1.0, fingers=40, rows=2)
MP4 = dict(w=4.0, l=1.0, fingers=40, rows=2)
SWITCH_N = dict(w=0.5, l=0.13, fingers=1)
SWITCH_P = dict(w=1.0, l=0.13, fingers=1)
INVERTER_N = dict(w=0.5, l=0.13, fingers=1)
INVERTER_P = dict(w=1.0, l=0.13, fingers=1)
CLAMP_N = dict(w=1.0, l=0.13, fingers=1)
CLAMP_P = dict(w=1.0, l=0.13, fingers=1)
R_BETA = dict(w=2.0, l=32.0)
R_GATE = dict(w=0.5, l=38.0)
R_OUT = dict(w=2.0, l=1.9)
R_OFFSET = dict(w=1.0, l=21.0)
R_UNIT = dict(w=1.0, l=1.9)
DAC_UNITS = 15
C_IN = 57.7
C_DECOUPLE_VB1 = 57.7
C_DECOUPLE_VB2 = 44.7
C_COUPLE = 18.3

# The RF nets get wider tracks. Every fF on them costs noise figure, so they stay in the
# one channel between the RF devices and the capacitors.
RF_NETS = {"s", "x", "y", "out"}
RF_TRACK = 0.8
RF_SPACE = 1.0
TRACK = 0.3
SPACE = 0.35
PORTS = ["rfin", "s", "x", "y", "out", "vpd", "vdd", "vss", "code0", "code1", "code2", "code3", "en"]

GRID = 0.005
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
VIA_METALS = {"v1": ("m1", "m2"), "v2": ("m2", "m3"), "v3": ("m3", "m4"), "v4": ("m4", "m5")}

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=number, datatype=datatype))


def via(cell, kind, x, y, pad=0.29):
    lower, upper = VIA_METALS[kind]
    rect(cell, kind, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, lower, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    rect(cell, upper, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def contacts(cell, x0, y0, x1, y1):
    # Contacts of 0.16 um at a pitch of 0.36 um along the longer side of a tap strip.
    horizontal = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = max(1, int((length - 0.14 - 0.16) / 0.36) + 1)
    start = (length - (count - 1) * 0.36) / 2
    for index in range(count):
        position = start + index * 0.36
        if horizontal:
            cx, cy = x0 + position, (y0 + y1) / 2
        else:
            cx, cy = (x0 + x1) / 2, y0 + position
        rect(cell, "cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)


def tap(cell, kind, x0, y0, x1, y1):
    rect(cell, "activ", x0, y0, x1, y1)
    rect(cell, "m1", x0, y0, x1, y1)
    contacts(cell, x0, y0, x1, y1)
    if kind == "p":
        rect(cell, "psd", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    else:
        rect(cell, "nwell", x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)


# DEVICE CELLS
pcell_requests = {}
pcell_cells = {}


def um(value):
    return f"{value:g}u"


def pcell(kind, **parameters):
    name = kind + "_" + "_".join(f"{key}{str(value).replace('.', 'p')}" for key, value in sorted(parameters.items()))
    pcell_requests[name] = (kind, {key: (um(value) if key in ("w", "l") else str(value))
                                   for key, value in parameters.items()})
    return name


def make_pcells(folder):
    requests = os.path.join(folder, "requests.json")
    os.makedirs(folder, exist_ok=True)
    with open(requests, "w") as stream:
        json.dump([[name, kind, parameters] for name, (kind, parameters) in pcell_requests.items()], stream)
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise SystemExit("PYTHON_EXE must name the Python that holds KLayout's module")
    # The kit's PCell library writes and deletes a preprocessed module under a fixed name in the
    # temporary folder, so two builds at once (the faults of a sign-off run) remove each other's
    # file. Each build gets a temporary folder of its own.
    scratch = os.path.join(folder, "tmp")
    os.makedirs(scratch, exist_ok=True)
    subprocess.run([python, os.path.join(ROOT, "layout", "pcells.py"), requests, folder], check=True,
                   env={**os.environ, "TMPDIR": os.path.abspath(scratch)})
    for name in pcell_requests:
        library = gdstk.read_gds(os.path.join(folder, name + ".gds"))
        cell = [c for c in library.cells if c.name == name][0]
        # Drop the kit's text and heat markers, which no check reads.
        cell.filter([(63, 0), (51, 0), (52, 0)], remove=True)
        pcell_cells[name] = cell


def mos_geometry(name):
    if name not in pcell_cells:
        # First pass, which only collects the device cells that the floorplan asks for.
        kind, parameters = pcell_requests[name]
        fingers, length = int(parameters["ng"]), float(parameters["l"][:-1])
        pitch = length + 0.38
        strips = [(0.07 + k * pitch, 0, 0.23 + k * pitch, 1) for k in range(fingers + 1)]
        gates = [(0.34 + k * pitch, 0, 0.34 + length + k * pitch, 1) for k in range(fingers)]
        return strips, gates, 0.3 + fingers * pitch
    cell = pcell_cells[name]
    def boxes(layer):
        found = set()
        for polygon in cell.polygons:
            if (polygon.layer, polygon.datatype) == layer:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
        return sorted(found)
    strips = [b for b in boxes((8, 0))]
    gates = [b for b in boxes((5, 0))]
    active = max(boxes((1, 0)), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    return strips, gates, active[2]


# MODULES
# A module is a cell with ports (net, x, y) on Metal2, where a straight stub leaves for
# the channel above the row ("up") or below it ("down").
class Module:
    count = 0

    def __init__(self, name):
        Module.count += 1
        self.cell = gdstk.Cell(f"{name}_{Module.count}")
        self.ports = []
        self.box = None


def mos(name, kind, size, d, g, s):
    w, l = size["w"], size["l"]
    rows = size.get("rows", 1)
    per_row = [size["fingers"] // rows + (1 if index < size["fingers"] % rows else 0) for index in range(rows)]
    tap_net = "vss" if kind == "n" else "vdd"
    module = Module(name)
    cell = module.cell
    pitch = w + 2.18
    top = (rows - 1) * pitch + w + 0.95
    right = 0.0
    gate_x = None
    gate_pads = []
    d_bars = []
    for row, fingers in enumerate(per_row):
        y = row * pitch
        device = pcell("nmos" if kind == "n" else "pmos", w=round(w * fingers, 4), l=l, ng=fingers)
        strips, gates, width = mos_geometry(device)
        # In the first pass the device cell is not made yet, and its name stands in for it.
        cell.add(gdstk.Reference(pcell_cells.get(device, device), (0, y)))
        right = max(right, width)
        sources = strips[0::2]
        drains = strips[1::2]
        for x0, _, x1, _ in sources:
            rect(cell, "m1", x0, y - 0.5, x1, y)
        rect(cell, "m1", -0.5, y - 0.5, sources[-1][2], y - 0.22)
        for x0, _, x1, _ in drains:
            via(cell, "v1", (x0 + x1) / 2, y + w / 2, pad=0.31)
        d_bars.append((drains[0][0] - 0.08, y + w / 2))
        rect(cell, "m2", drains[0][0] - 0.08, y + w / 2 - 0.15, width + 0.65, y + w / 2 + 0.15)
        rect(cell, "poly", gates[0][0] - 0.1, y + w + 0.15, gates[-1][2] + 0.1, y + w + 0.58)
        centres = [(x0 + x1) / 2 for x0, _, x1, _ in gates]
        for centre in centres:
            rect(cell, "cont", centre - 0.08, y + w + 0.32, centre + 0.08, y + w + 0.48)
        rect(cell, "m1", centres[0] - 0.2, y + w + 0.27, centres[-1] + 0.2, y + w + 0.53)
        gate_x = centres[len(centres) // 2] if gate_x is None else gate_x
        via(cell, "v1", gate_x, y + w + 0.40)
        gate_pads.append(y + w + 0.40)
        tap(cell, "p" if kind == "n" else "n", 0.0, y - 1.35, width + 1.4, y - 0.75)
    if rows > 1:
        for pad in gate_pads:
            via(cell, "v2", gate_x, pad, pad=0.4)
        rect(cell, "m3", gate_x - 0.15, gate_pads[0] - 0.145, gate_x + 0.15, gate_pads[-1] + 0.145)
    rect(cell, "m1", -0.5, -0.5, -0.2, top + 0.145)
    rect(cell, "m1", right + 1.1, -1.35, right + 1.4, top + 0.145)
    rect(cell, "m2", right + 0.35, d_bars[0][1] - 0.15, right + 0.65, top + 0.145)
    via(cell, "v1", -0.35, top)
    via(cell, "v1", right + 1.25, top)
    if kind == "p":
        rect(cell, "nwell", -0.5, -1.65, right + 1.75, (rows - 1) * pitch + w + 0.7)
    module.ports = [(s, -0.35, top), (tap_net, right + 1.25, top), (g, gate_x, gate_pads[-1]), (d, right + 0.5, top)]
    module.box = [-0.8, -1.65, right + 2.0, top + 0.2]
    return module


def ring(module, kind, net, gap, width, solid_well=False):
    cell = module.cell
    x0, y0, x1, y1 = module.box
    x0, y0, x1, y1 = x0 - gap - width, y0 - gap - width, x1 + gap + width, y1 + gap + width
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]
    for side in sides:
        rect(cell, "activ", *side)
        rect(cell, "m1", *side)
        contacts(cell, *side)
    if kind == "p":
        rect(cell, "psd", x0 - 0.1, y0 - 0.1, x1 + 0.1, y0 + width + 0.1)
        rect(cell, "psd", x0 - 0.1, y1 - width - 0.1, x1 + 0.1, y1 + 0.1)
        rect(cell, "psd", x0 - 0.1, y0, x0 + width + 0.1, y1)
        rect(cell, "psd", x1 - width - 0.1, y0, x1 + 0.1, y1)
    elif solid_well:
        rect(cell, "nwell", x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)
    else:
        for sx0, sy0, sx1, sy1 in sides:
            rect(cell, "nwell", sx0 - 0.3, sy0 - 0.3, sx1 + 0.3, sy1 + 0.3)
    via(cell, "v1", x0 + width / 2, y1 - width / 2)
    module.ports.append((net, x0 + width / 2, y1 - width / 2))
    margin = 0.3 if kind == "n" else 0.1
    module.box = [x0 - margin, y0 - margin, x1 + margin, y1 + margin]
    return module


def resistor(name, size, top_net, bottom_net):
    w, l = size["w"], size["l"]
    module = Module(name)
    cell = module.cell
    device = pcell("rppd", w=w, l=l, b=0)
    cell.add(gdstk.Reference(pcell_cells.get(device, device), (0, 0)))
    via(cell, "v1", w / 2, l + 0.28)
    rect(cell, "m1", w - 0.1, -0.43, w + 0.65, -0.13)
    rect(cell, "m1", w + 0.35, -0.43, w + 0.65, l + 0.9)
    via(cell, "v1", w + 0.5, l + 0.75)
    module.ports = [(top_net, w / 2, l + 0.28), (bottom_net, w + 0.5, l + 0.75)]
    module.box = [-0.4, -0.7, w + 0.95, l + 1.1]
    return module


def capacitor(name, side, top_net, bottom_net, top_x, bottom_x):
    # Ports hang below the plate: the bottom plate on a Metal5 tab, the top plate on a
    # TopMetal1 tab down to a Metal5 island, each stacked to Metal2.
    module = Module(name)
    cell = module.cell
    device = pcell("cmim", w=side, l=side)
    cell.add(gdstk.Reference(pcell_cells.get(device, device), (0, 0)))
    rect(cell, "m5", bottom_x - 0.4, -2.0, bottom_x + 0.4, -0.5)
    rect(cell, "tm1", top_x - 0.9, -3.7, top_x + 0.9, 1.0)
    rect(cell, "m5", top_x - 0.55, -3.55, top_x + 0.55, -2.45)
    rect(cell, "tv1", top_x - 0.21, -3.21, top_x + 0.21, -2.79)
    for x, y in ((bottom_x, -1.6), (top_x, -3.0)):
        via(cell, "v4", x, y, pad=0.4)
        via(cell, "v3", x, y, pad=0.4)
        via(cell, "v2", x, y, pad=0.4)
    module.ports = [(bottom_net, bottom_x, -1.6), (top_net, top_x, -3.0)]
    module.box = [-0.6, -3.9, side + 0.6, side + 0.6]
    return module


# FLOORPLAN
def trim_gates():
    taps = [tap_name(index) for index in range(DAC_UNITS + 1)]
    gates = []
    for index in range(8):
        gates.append((f"g1a{index}", "vss" if index == 0 else taps[2 * index], f"a{index}", "code0b", "code0"))
        gates.append((f"g1b{index}", taps[2 * index + 1], f"a{index}", "code0", "code0b"))
    for index in range(4):
        gates.append((f"g2a{index}", f"a{2 * index}", f"b{index}", "code1b", "code1"))
        gates.append((f"g2b{index}", f"a{2 * index + 1}", f"b{index}", "code1", "code1b"))
    for index in range(2):
        gates.append((f"g3a{index}", f"b{2 * index}", f"c{index}", "code2b", "code2"))
        gates.append((f"g3b{index}", f"b{2 * index + 1}", f"c{index}", "code2", "code2b"))
    gates.append(("g4a", "c0", "vpd", "code3b", "code3"))
    gates.append(("g4b", "c1", "vpd", "code3", "code3b"))
    return gates


def tap_name(index):
    return "idac" if index == DAC_UNITS else f"t{index}"


def build_rows():
    switches = []
    for name, a, b, on, off in trim_gates():
        switches.append(mos(name + "n", "n", SWITCH_N, a, on, b))
        switches.append(mos(name + "p", "p", SWITCH_P, a, off, b))
    inverters = []
    for bit in range(4):
        inverters.append(mos(f"inv{bit}n", "n", INVERTER_N, f"code{bit}b", f"code{bit}", "vss"))
        inverters.append(mos(f"inv{bit}p", "p", INVERTER_P, f"code{bit}b", f"code{bit}", "vdd"))

    string = [resistor("rdummy", R_UNIT, "vss", "vss"), resistor("roffset", R_OFFSET, "t0", "replica")]
    for index in range(1, DAC_UNITS + 1):
        string.append(resistor(f"r{index}", R_UNIT, tap_name(index), tap_name(index - 1)))
    string.append(resistor("rdummy", R_UNIT, "vss", "vss"))

    # MN1 (A) and MN2 (B) share one centroid, with a dummy at each end.
    pattern = "BBABBBBABB" + "BBABBBBABB"
    assert pattern.count("A") == MN1_UNITS and pattern.count("B") == MN2_UNITS
    beta = [mos("beta_dummy", "n", BETA_UNIT, "vss", "vss", "vss")]
    for unit in pattern:
        beta.append(mos("mn1", "n", BETA_UNIT, "ngate", "ngate", "vss") if unit == "A"
                    else mos("mn2", "n", BETA_UNIT, "pgate", "ngate", "tail"))
    beta.append(mos("beta_dummy", "n", BETA_UNIT, "vss", "vss", "vss"))

    # The clamps of vb2 and vb1 sit beside MN3 and MP3, which drive those lines, and not beside
    # MR2 and MR1, so that the RF row and its channel keep their capacitance.
    bias_n = [mos("mn3", "n", MN3, "vb2", "ngate", "vss"), mos("clamp_vb2", "p", CLAMP_P, "vb2", "en", "vdd"),
              mos("mn4", "n", MN4, "idac_gate", "ngate", "vss"),
              mos("mns", "n", MNS, "sense", "ngate", "vss"), mos("mst", "n", MST, "pgate", "sense", "ngate"),
              mos("clamp_sense", "n", CLAMP_N, "sense", "powerdown", "vss"),
              mos("clamp_ngate", "n", CLAMP_N, "ngate", "powerdown", "vss"),
              resistor("rbeta", R_BETA, "tail", "vss")]
    bias_p = [mos("mp1", "p", MP1, "pgate", "pgate", "vdd"), mos("mp2", "p", MP2, "ngate", "pgate", "vdd"),
              mos("clamp_pgate", "p", CLAMP_P, "pgate", "en", "vdd"),
              mos("mps", "p", MPS, "sense", "powerdown", "vdd"),
              mos("inverter_n", "n", INVERTER_N, "powerdown", "en", "vss"),
              mos("inverter_p", "p", INVERTER_P, "powerdown", "en", "vdd"),
              mos("mp3", "p", MP3, "vb1", "pgate", "vdd"), mos("clamp_vb1", "n", CLAMP_N, "vb1", "powerdown", "vss"),
              mos("mp5", "p", MP5, "idac_gate", "idac_gate", "vdd"),
              mos("clamp_idac", "p", CLAMP_P, "idac_gate", "en", "vdd"),
              mos("mp4", "p", MP4, "idac", "idac_gate", "vdd")]

    # RF ROW
    m1a = ring(ring(mos("m1a", "n", M1A, "x", "vb1", "s"), "p", "vss", 0.5, 0.6), "n", "vdd", 1.0, 0.6)
    m2 = ring(ring(mos("m2", "p", M2, "out", "vb2", "y"), "n", "vdd", 0.5, 0.6, solid_well=True),
              "p", "vss", 1.0, 0.6)
    rf = [resistor("rgate", R_GATE, "gate", "vpd"),
          mos("pd_dummy", "n", REPLICA, "vss", "vss", "vss"),
          mos("m1b", "n", M1B, "x", "gate", "vss"),
          mos("replica", "n", REPLICA, "replica", "replica", "vss"),
          mos("pd_dummy", "n", REPLICA, "vss", "vss", "vss"),
          mos("mr1", "n", MR1, "vb1", "vb1", "vss"), m1a, m2,
          mos("mr2", "p", MR2, "vb2", "vb2", "vdd"),
          resistor("rout", R_OUT, "out", "vss")]
    clamp_vpd = mos("clamp_vpd", "n", CLAMP_N, "vpd", "powerdown", "vss")
    return [switches[:32], switches[32:] + [clamp_vpd] + inverters, string + bias_n, beta, bias_p, rf]


def width_of(modules, gap):
    return sum(m.box[2] - m.box[0] for m in modules) + gap * (len(modules) - 1)


def place(top, modules, x, line, direction, gap=0.6):
    stubs = []
    for module in modules:
        dx = x - module.box[0]
        dy = line - (module.box[3] if direction == "up" else module.box[1])
        top.add(gdstk.Reference(module.cell, (snap(dx), snap(dy))))
        for net, px, py in module.ports:
            stubs.append((net, snap(px + dx), snap(py + dy), direction))
        x = dx + module.box[2] + gap
    return stubs


def channel_height(stubs):
    nets = sorted({stub[0] for stub in stubs})
    return 1.0 + sum((RF_TRACK + 2 * RF_SPACE) if net in RF_NETS else (TRACK + SPACE) for net in nets)


def channel(top, stubs, bottom):
    nets = []
    for stub in sorted(stubs, key=lambda s: s[1]):
        if stub[0] not in nets:
            nets.append(stub[0])
    tracks = {}
    y = bottom + 0.6
    for net in nets:
        rf = net in RF_NETS
        y += RF_SPACE - SPACE if rf else 0.0
        width = RF_TRACK if rf else TRACK
        tracks[net] = [y + width / 2, width, min(s[1] for s in stubs if s[0] == net) - 0.3,
                       max(s[1] for s in stubs if s[0] == net) + 0.3]
        y += width + (RF_SPACE if rf else SPACE)
    for net, x, start, direction in stubs:
        level = tracks[net][0]
        rect(top, "m2", x - 0.15, min(start, level) - 0.145, x + 0.15, max(start, level) + 0.145)
        via(top, "v2", x, level)
    spans = [(net, x, min(start, tracks[net][0]), max(start, tracks[net][0])) for net, x, start, _ in stubs]
    for index, (net, x, low, high) in enumerate(spans):
        for other, ox, olow, ohigh in spans[index + 1:]:
            if other != net and abs(ox - x) < 0.66 and olow < high + 0.5 and low < ohigh + 0.5:
                raise SystemExit(f"stubs of {net} and {other} collide near x = {x:.2f}, y = {low:.2f}")
    return tracks


def free_x(stubs, wanted, low, high):
    taken = [x for _, x, _, _ in stubs]
    for step in range(400):
        for candidate in (wanted + 0.1 * step, wanted - 0.1 * step):
            if low <= candidate <= high and all(abs(candidate - x) > 1.2 for x in taken):
                return snap(candidate)
    raise SystemExit(f"no room for a capacitor port near x = {wanted:.2f}")


def build(out):
    build_rows()
    for side in (C_IN, C_DECOUPLE_VB1, C_DECOUPLE_VB2, C_COUPLE):
        pcell("cmim", w=side, l=side)
    make_pcells(os.path.join(os.path.dirname(out), "pcells"))
    rows = build_rows()
    library = gdstk.Library("noolin", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("noolin_core")

    gap = 2.0
    cap_sides = [C_DECOUPLE_VB1, C_DECOUPLE_VB2, C_COUPLE, C_IN]
    cap_width = sum(side + 1.2 for side in cap_sides) + gap * 3
    channels = []
    line = 0.0
    for index, modules in enumerate(rows):
        height = max(m.box[3] - m.box[1] for m in modules)
        line += height
        x = cap_width - width_of(modules, 0.6) if index == len(rows) - 1 else 0.0
        stubs = place(top, modules, x, line, "up")
        if index == len(rows) - 1:
            rf_stubs = stubs
            break
        tracks = channel(top, stubs, line + 0.5)
        line += 0.5 + channel_height(stubs) + 0.5
        channels.append(tracks)

    # CAPACITORS
    bottom = line + 0.5 + channel_height(rf_stubs + [("rfin", 0, 0, "down")]) + 0.5
    by_net = {}
    for net, x, _, _ in rf_stubs:
        by_net.setdefault(net, []).append(x)
    caps = []
    left = 0.6
    for side, top_net, bottom_net, wanted_top, wanted_bottom in (
            (C_DECOUPLE_VB1, "vb1", "vss", None, None), (C_DECOUPLE_VB2, "vb2", "vss", None, None),
            (C_COUPLE, "x", "gate", min(by_net["x"]), max(by_net["gate"])),
            (C_IN, "rfin", "s", None, min(by_net["s"]))):
        wanted_top = left + side - 6.0 if wanted_top is None else wanted_top
        wanted_bottom = left + side - 3.0 if wanted_bottom is None else wanted_bottom
        x_top = free_x(rf_stubs, wanted_top, left + 1.5, left + side - 1.5)
        x_bottom = free_x(rf_stubs + [("", x_top, 0, ""), ("", x_top + 1.3, 0, ""), ("", x_top - 1.3, 0, "")],
                          wanted_bottom, left + 1.5, left + side - 1.5)
        caps.append(capacitor("cap", side, top_net, bottom_net, x_top - left, x_bottom - left))
        left += side + 1.2 + gap
    cap_stubs = place(top, caps, 0.0, bottom, "down", gap=gap)
    channels.append(channel(top, rf_stubs + cap_stubs, line + 0.5))

    # SPINES AND PINS
    right = max(t[3] for tracks in channels for t in tracks.values()) + 1.0
    right = max(right, cap_width + 1.0)
    spanning = {}
    for index, tracks in enumerate(channels):
        for net in tracks:
            spanning.setdefault(net, []).append(index)
    spines = [net for net in sorted(spanning) if len(spanning[net]) > 1]
    spine_x = {net: -2.0 - 0.8 * index for index, net in enumerate(spines)}
    for net in spines:
        levels = [channels[index][net][0] for index in spanning[net]]
        rect(top, "m4", spine_x[net] - 0.2, min(levels) - 0.2, spine_x[net] + 0.2, max(levels) + 0.2)
        for index in spanning[net]:
            channels[index][net][2] = spine_x[net] - 0.3
            via(top, "v3", spine_x[net], channels[index][net][0], pad=0.4)
    for net in PORTS:
        if net not in spanning:
            raise SystemExit(f"port {net} has no wire")
        # The RF ports leave from the RF channel, every other port from the lowest channel
        # that holds it, away from the RF tracks.
        track = channels[spanning[net][-1 if net in RF_NETS or net == "rfin" else 0]][net]
        track[3] = right
        rect(top, "m3", right - 1.0, track[0] - track[1] / 2, right, track[0] + track[1] / 2)
        number, _ = LAYERS["m3"]
        top.add(gdstk.rectangle((snap(right - 1.0), snap(track[0] - track[1] / 2)),
                                (snap(right), snap(track[0] + track[1] / 2)), layer=number, datatype=2))
        top.add(gdstk.Label(net, (snap(right - 0.5), snap(track[0])), layer=number, texttype=25))
    for tracks in channels:
        for net, (level, width, x0, x1) in tracks.items():
            rect(top, "m3", x0, level - width / 2, x1, level + width / 2)

    library.add(top, *top.dependencies(True))
    # A fixed timestamp keeps the GDS the same from build to build.
    library.write_gds(out, timestamp=datetime.datetime(2000, 1, 1))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"noolin_core {x1 - x0:.1f} um by {y1 - y0:.1f} um, {len(pcell_requests)} device cells")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "gds", "noolin_core.gds"))
    arguments = parser.parse_args()
    os.makedirs(os.path.dirname(arguments.out), exist_ok=True)
    build(arguments.out)
