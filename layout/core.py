# ----------------------------------------------------------------------------
# core.py    Regulator core layout from the core netlists
# ----------------------------------------------------------------------------

import math
import os
import re
import sys

import pya

# overrides, klayout -rd NAME=VALUE
NETLIST = globals().get("netlist", "circuits/core.spice")
TOP     = globals().get("top", "wealdo_core")
OUTPUT  = globals().get("output", "build/layout/wealdo_core.gds")

# The amplifier's reference input, the soft-start output: 264 kohm behind
# 10.6 pF. On the first extraction 1.9 fF from VOUT to it closed a positive
# loop around the loop bench's break at VSENSE (design notes). Its tracks and
# spine lie beside VSS, the first in every channel and the outermost spine,
# with GATE's spacing to every other net.
REFERENCE = globals().get("reference", "vref_ss")

# The amplifier's stage 1 output, which sees Rd's 150 kohm near the loop's
# crossover, so its wiring sets a pole there. Drawn with a spine, its 72 fF
# took 14 degrees of phase margin at ss, -40 C, 3.6 V, 10 mA and 200 pF.
# Its tiles sit side by side on one shelf, so it needs no spine, and its
# track runs next to VSS, low in every channel, with GATE's spacing, so that
# its risers stay short.
STAGE_ONE = globals().get("stage_one", "xea.n1")


def fail(message):
    print("core.py: " + message, file=sys.stderr)
    sys.exit(1)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
MODELS = {"sg13_hv_pmos": "pmos", "sg13_hv_nmos": "nmos", "rppd": "rppd", "cap_cmim": "cmim"}
WIRE_LOAD = "cparasitic"


def micron(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        fail(f"{where}: cannot read the size {text}")
    return round(float(match[1]) * SCALE.get(match[2], 1) * 1e6, 4)


def cards(path):
    lines = []
    for raw in open(path):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


class Subcircuit:
    def __init__(self, name, ports, path):
        self.name, self.ports, self.path, self.elements = name, ports, path, []


class Device:
    def __init__(self, name, group, kind, nets, w, l, ng):
        self.name, self.group, self.kind, self.nets = name, group, kind, nets
        self.w, self.l, self.ng = w, l, ng


def subcircuits(folder):
    found = {}
    for file in sorted(os.listdir(folder)):
        if not file.endswith(".spice"):
            continue
        path = os.path.join(folder, file)
        current = None
        for card in cards(path):
            words = card.split()
            head = words[0].lower()
            if head == ".subckt":
                ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
                current = Subcircuit(words[1].lower(), ports, path)
            elif head == ".ends" and current:
                if current.name in found:
                    fail(f"{current.name} is defined in {found[current.name].path} and {path}")
                found[current.name] = current
                current = None
            elif current and not head.startswith("."):
                current.elements.append(words)
    return found


def flatten(found, top):
    if top not in found:
        fail(f"no .subckt {top} in {os.path.dirname(NETLIST)}")
    devices = []

    def walk(part, prefix, outer, group):
        for words in part.elements:
            name = words[0].lower()
            where = f"{part.path}: {words[0]}"
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            model, nodes = nodes[-1], nodes[:-1]
            nets = [outer.get(node, prefix + node) for node in nodes]
            if model == WIRE_LOAD:
                continue
            if "m" in values and values["m"] != "1":
                fail(f"{where} has m={values['m']}; repeat the instance instead")
            if model in found:
                child = found[model]
                if len(child.ports) != len(nets):
                    fail(f"{where} has {len(nets)} nodes and {model} has {len(child.ports)} ports")
                walk(child, prefix + name + ".", dict(zip(child.ports, nets)), group or name)
                continue
            kind = MODELS.get(model)
            if not kind:
                fail(f"{where} uses {model}, which this layout cannot draw")
            count = {"pmos": 4, "nmos": 4, "rppd": 3, "cmim": 2}[kind]
            if len(nets) != count:
                fail(f"{where} has {len(nets)} nodes, {model} takes {count}")
            if kind == "rppd" and values.get("b", "0") != "0":
                fail(f"{where} is bent; draw resistors straight")
            w, l = micron(values["w"], where), micron(values["l"], where)
            devices.append(Device(prefix + name, group or "top", kind, nets, w, l, int(values.get("ng", "1"))))

    walk(found[top], "", {port: port for port in found[top].ports}, "")
    return devices


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

layout = pya.Layout()
layout.dbu = 0.001

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "pSD": (14, 0),
}
LABELS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50}

VIA    = 0.19     # Via1 to Via3
WIRE   = 0.3      # pins, stubs and thin tracks
THIN   = 0.26     # thin channel tracks and spines
POWER  = 1.0      # supply tracks and spines
GAP    = 2.0      # Activ to Activ between units of a row
SPACE  = 3.0      # between tiles of a shelf
SHELF  = 320.0    # shelf width before a new shelf starts

# The kit allows at most 5625 um2 of MIM in one device (MIM.g), so larger
# units are drawn as equal pieces in parallel, which LVS merges back.
MIM_AREA = 5625.0
LARGE    = 6400.0   # unit area of the capacitors drawn above the amplifier


def snap(value):
    return round(value / 0.005) * 0.005


def layer(name):
    return layout.layer(*LAYERS[name])


def rect(cell, name, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.shapes(layer(name)).insert(pya.DBox(x0, y0, x1, y1))


def square(cell, name, x, y, side):
    x, y = snap(x), snap(y)
    rect(cell, name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def label(cell, metal, text, x, y):
    number = LABELS[metal]
    cell.shapes(layout.layer(number, 25)).insert(pya.DText(text, snap(x), snap(y)))
    cell.shapes(layout.layer(number, 2)).insert(pya.DBox(snap(x) - 0.1, snap(y) - 0.1, snap(x) + 0.1, snap(y) + 0.1))


PCELLS = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in PCELLS:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            fail(f"the kit's library SG13_dev has no PCell {name}")
        # A PCell that raises inside the kit's code still returns an empty cell.
        if cell.bbox().empty():
            fail(f"PCell {name} {params} drew nothing")
        PCELLS[key] = cell
    return PCELLS[key]


def place(parent, child, x, y, angle=0):
    parent.insert(pya.DCellInstArray(child.cell_index(), pya.DCplxTrans(1, angle, False, snap(x), snap(y))))


def boxes(cell, name):
    region = pya.Region(cell.begin_shapes_rec(layer(name))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda b: (b.left, b.bottom))


def extent(cell, name):
    box = pya.Region(cell.begin_shapes_rec(layer(name))).bbox().to_dtype(layout.dbu)
    return None if box.empty() else box


def size(value):
    return f"{round(value, 3):g}u"


def via_column(y0, y1, pitch=0.41):
    count = max(1, int((y1 - y0 - VIA) // pitch) + 1)
    start = (y0 + y1) / 2 - (count - 1) * pitch / 2
    return [start + k * pitch for k in range(count)]


def via_grid(cell, name, x0, y0, x1, y1, pitch=1.0):
    columns = max(1, int((x1 - x0 - 0.4) // pitch) + 1)
    rows = max(1, int((y1 - y0 - 0.4) // pitch) + 1)
    for i in range(columns):
        for j in range(rows):
            square(cell, name, (x0 + x1) / 2 + (i - (columns - 1) / 2) * pitch,
                   (y0 + y1) / 2 + (j - (rows - 1) / 2) * pitch, VIA)


NAMES = {}


def new_cell(stem):
    NAMES[stem] = NAMES.get(stem, 0) + 1
    return layout.create_cell(f"{TOP}_{stem}{NAMES[stem]}")


class Tile:
    def __init__(self, cell, pins, labels=(), rank=0):
        self.cell, self.pins, self.labels, self.rank = cell, pins, list(labels), rank

    def finish(self):
        box = self.cell.dbbox()
        self.left, self.bottom = box.left, box.bottom
        self.width, self.height = box.width(), box.height()
        for net, x, y in self.pins:
            rect(self.cell, "Metal2", x - WIRE / 2, y, x + WIRE / 2, box.top)
        self.pins = [(net, x - box.left) for net, x, _ in self.pins]
        return self


# ----------------------------------------------------------------------------
# MOS rows
# ----------------------------------------------------------------------------
# Each unit gets a poly gate bar on top, a Metal2 drain strap across the
# middle and a Metal1 source bar below. Pins leave on Metal2 at the top.

def gate_bar(cell, fingers, top, height=0.4, rows=1):
    x0, x1 = fingers[0].left, fingers[-1].right
    for finger in fingers:
        rect(cell, "GatPoly", finger.left, top, finger.right, top + 0.4)
    rect(cell, "GatPoly", x0, top + 0.30, x1, top + 0.30 + height)
    count = max(1, int((x1 - x0 - 0.14 - 0.16) // 0.34) + 1)
    for row in range(rows):
        y = top + 0.50 + row * 0.4
        for k in range(count):
            square(cell, "Cont", (x0 + x1) / 2 + (k - (count - 1) / 2) * 0.34, y, 0.16)
    return x0, x1


def strip_vias(cell, strip, y0, y1):
    x = strip.center().x
    ys = via_column(y0, y1)
    rect(cell, "Metal1", x - 0.14, ys[0] - 0.145, x + 0.14, ys[-1] + 0.145)
    for y in ys:
        square(cell, "Via1", x, y, VIA)
    return ys[0] - 0.145, ys[-1] + 0.145


def mos_unit(cell, x, kind, width, length, fingers, nets, body, pins):
    drain, gate, source, _ = nets
    device = pcell("pmosHV" if kind == "pmos" else "nmosHV", w=size(width), l=size(length), ng=str(fingers))
    place(cell, device, x, 0)
    moved = pya.DTrans(snap(x), 0)
    strips = [moved * box for box in boxes(device, "Metal1")]
    poly = [moved * box for box in boxes(device, "GatPoly")]
    active = moved * extent(device, "Activ")
    height = active.height()

    # gate
    gate_bar(cell, poly, height)
    rect(cell, "Metal1", poly[0].left, height + 0.37, active.right + 0.9, height + 0.63)
    square(cell, "Via1", active.right + 0.6, height + 0.5, VIA)
    pins.append((gate, active.right + 0.6, height + 0.5 - 0.15))

    # drain strap
    strap = min(2.0, max(0.3, 0.3 * height))
    drains = strips[1::2]
    for strip in drains:
        low, high = strip_vias(cell, strip, height / 2 - strap / 2, height / 2 + strap / 2)
    rect(cell, "Metal2", drains[0].center().x - 0.15, low, drains[-1].center().x + 0.15, high)
    pins.append((drain, drains[0].center().x, high))

    # source bar
    sources = strips[0::2]
    for strip in sources:
        rect(cell, "Metal1", strip.left, -0.5, strip.right, 0.0)
    rect(cell, "Metal1", active.left - 0.9, -0.9, sources[-1].right, -0.5)
    if source == body:
        rect(cell, "Metal1", active.left - 0.9, -1.5, active.left - 0.5, -0.5)
    else:
        square(cell, "Via1", active.left - 0.6, -0.7, VIA)
        pins.append((source, active.left - 0.6, -0.85))
    return active


def mos_row(units, kind, body, rank):
    cell = new_cell("row")
    pins = []
    x = 0.0
    for device, width, fingers in units:
        active = mos_unit(cell, x, kind, width, device.l, fingers, device.nets, body, pins)
        x = active.right + GAP
        top = active.top
    right = x - GAP

    # substrate or well tie
    tie = pcell("ntap1" if kind == "pmos" else "ptap1", w=size(right + 2.5), l="1u")
    place(cell, tie, -2.2, -2.4)
    square(cell, "Via1", -1.5, -1.9, VIA)
    pins.append((body, -1.5, -2.05))

    # one well and one thick-oxide area over the row
    oxide = extent(cell, "ThickGateOx")
    rect(cell, "ThickGateOx", oxide.left, oxide.bottom, oxide.right, top + 1.1)
    if kind == "pmos":
        well = extent(cell, "NWell")
        rect(cell, "NWell", well.left, well.bottom, well.right, top + 1.1)
    return Tile(cell, pins, rank=rank).finish()


def split(device):
    if device.ng >= 2:
        return device.ng, device.w / device.ng
    if device.w / 2 >= 1.0:
        return 2, device.w / 2
    return 1, device.w


def centroid(devices):
    count, unit = split(devices[0])
    order = []
    for k in range(count):
        order += devices if k % 2 == 0 else devices[::-1]
    return [(device, unit, 1) for device in order]


def matched_sets(devices):
    groups = {}
    for device in devices:
        key = (device.group, device.kind, device.w, device.l, device.ng, device.nets[3])
        groups.setdefault(key, []).append(device)
    found = []
    for members in groups.values():
        remaining = list(members)
        while remaining:
            cluster = [remaining.pop(0)]
            grown = True
            while grown:
                grown = False
                for other in list(remaining):
                    if any(other.nets[1] == one.nets[1] or other.nets[2] == one.nets[2] for one in cluster):
                        cluster.append(other)
                        remaining.remove(other)
                        grown = True
            found.append(cluster)
    return found


# ----------------------------------------------------------------------------
# Resistor banks
# ----------------------------------------------------------------------------
# Units lie horizontally, one above the other, in the order A B B A of the
# two halves of the string, with a shorted dummy at each end.

def resistor_bank(units, substrate, rank):
    cell = new_cell("bank")
    width, length = units[0].w, units[0].l
    half = len(units) // 2
    first, second = units[:half], units[half:]
    order = []
    for k in range(max(len(first), len(second))):
        pair = [part[k] for part in (first, second) if k < len(part)]
        order += pair if k % 2 == 0 else pair[::-1]
    rows = [None] + order + [None]

    pitch = width + 1.0
    resistor = pcell("rppd", w=size(width), l=size(length), b="0")
    pins = []
    for i, device in enumerate(rows):
        bottom = i * pitch
        place(cell, resistor, length, bottom, 90)
        middle = bottom + width / 2
        left, right = (substrate, substrate) if device is None else device.nets[:2]
        for net, end, x in ((left, -0.2, -0.43 - 0.6 * (i + 1)), (right, length + 0.2, length + 0.43 + 0.6 * (i + 1))):
            rect(cell, "Metal1", min(end, x - 0.145), middle - 0.145, max(end, x + 0.145), middle + 0.145)
            square(cell, "Via1", x, middle, VIA)
            pins.append((net, x, middle - 0.145))
    return Tile(cell, pins, rank=rank).finish()


# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

def capacitor_plates(cell, device, x, y):
    place(cell, pcell("cmim", w=size(device.w), l=size(device.l)), x, y)
    return pya.DBox(x, y, x + device.w, y + device.l)


def capacitor(device, rank):
    cell = new_cell("cap")
    mim = capacitor_plates(cell, device, 0, 0)
    plus, minus = device.nets
    pins = []

    # top plate up through a stack to Metal2
    rect(cell, "TopMetal1", mim.left + 1.0, mim.top - 1.0, mim.left + 3.0, mim.top + 4.0)
    place(cell, pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2),
          mim.left + 2.0, mim.top + 3.0)
    pins.append((plus, mim.left + 2.0, mim.top + 3.0))

    # bottom plate
    rect(cell, "Metal5", mim.right - 3.0, mim.top, mim.right - 1.5, mim.top + 3.6)
    place(cell, pcell("via_stack", b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2),
          mim.right - 2.25, mim.top + 3.0)
    pins.append((minus, mim.right - 2.25, mim.top + 3.0))
    return Tile(cell, pins, rank=rank).finish()


# ----------------------------------------------------------------------------
# Pass array and Miller capacitor
# ----------------------------------------------------------------------------
# One row of equal fingers: the array's two halves with the sense fingers
# between them. Sources share the VBAT strap below the middle of the fingers,
# drains the VOUT strap above it, and the gate bar runs along the top, under
# the Miller units. GATE and the sense drains leave through the gap between
# the units.

def pass_macro(array, senses, millers, supply, output, gate):
    cell = new_cell("pass")
    finger = array.w / array.ng
    near = array.ng // 2
    parts = [(array, near), *[(sense, sense.ng) for sense in senses], (array, array.ng - near)]

    x = 0.0
    rows = []
    for device, fingers in parts:
        pc = pcell("pmosHV", w=size(finger * fingers), l=size(device.l), ng=str(fingers))
        place(cell, pc, x, 0)
        moved = pya.DTrans(snap(x), 0)
        rows.append((device, [moved * b for b in boxes(pc, "Metal1")], [moved * b for b in boxes(pc, "GatPoly")]))
        x = (moved * extent(pc, "Activ")).right + 0.6
    left, right = 0.0, x - 0.6
    poly = [box for _, _, fingers in rows for box in fingers]

    low_top = 0.45 * finger
    high_bottom = 0.55 * finger
    high_top = finger - 0.3

    # sources to VBAT, drains to VOUT or the sense lines
    sense_lines = []
    strap_parts = []
    for device, strips, _ in rows:
        for strip in strips[0::2]:
            strip_vias(cell, strip, 0.3, low_top)
        drains = strips[1::2]
        for strip in drains:
            strip_vias(cell, strip, high_bottom, high_top)
        if device is array:
            strap_parts.append((drains[0].center().x - 0.15, drains[-1].center().x + 0.15))
        else:
            line = drains[0].center().x
            rect(cell, "Metal2", line - 0.15, high_bottom, drains[-1].center().x + 0.15, high_top)
            sense_lines.append((device.nets[0], line))

    # well tie and supply strap
    tie = pcell("ntap1", w=size(right - left + 4.0), l="1u")
    place(cell, tie, left - 3.0, -2.4)
    outer = left - 2.5
    rect(cell, "Metal2", outer - 0.5, -2.6, right, low_top)
    rect(cell, "Metal3", left, -2.6, right, low_top)
    via_grid(cell, "Via2", left, -2.6, right, low_top)
    for k in range(int((right - left + 1.0) // 1.0)):
        square(cell, "Via1", left - 1.5 + k * 1.0, -1.9, VIA)

    # output strap, joined over the sense fingers on Metal3
    for x0, x1 in strap_parts:
        rect(cell, "Metal2", x0, high_bottom, x1, high_top)
        via_grid(cell, "Via2", x0, high_bottom, x1, high_top)

    # gate bar
    gate_bar(cell, poly, finger, height=0.8, rows=2)
    rect(cell, "Metal1", left, finger + 0.37, right, finger + 1.03)

    # Miller units beside the gap
    lines = [net for net, _ in sense_lines] + [gate]
    middle = sense_lines[0][1] if sense_lines else (left + right) / 2
    gap = 3.0 + 0.6 * len(lines)
    base = finger + 5.0
    units = []
    count = len(millers)
    x_left = middle - gap / 2 - 0.6
    x_right = middle + gap / 2 + 0.6
    for k, device in enumerate(millers):
        if device.nets[0] != gate:
            fail(f"{device.name}: the Miller unit's top plate (first node) must be on the gate net")
        if k < (count + 1) // 2:
            x_left -= device.w
            units.append(capacitor_plates(cell, device, x_left, base))
            x_left -= 3.0
        else:
            units.append(capacitor_plates(cell, device, x_right, base))
            x_right += device.w + 3.0
    span = (min([left] + [m.left for m in units]), max([right] + [m.right for m in units]))
    rect(cell, "Metal3", span[0], high_bottom, span[1], high_top)

    for mim in units:
        inner = mim.right - 2.0 if mim.right < middle else mim.left + 2.0
        rect(cell, "TopMetal1", inner - 1.0, base - 3.4, inner + 1.0, base + 1.0)
        place(cell, pcell("via_stack", b_layer="Metal1", t_layer="TopMetal1", vn_columns=2, vn_rows=2), inner, base - 2.5)
        rect(cell, "Metal1", inner - 0.35, finger + 0.37, inner + 0.35, base - 2.5)
        rect(cell, "Metal1", min(inner - 0.35, left), finger + 0.37, max(inner + 0.35, right), finger + 1.03)
        riser = mim.center().x
        rect(cell, "Metal5", riser - 0.6, base - 2.9, riser + 0.6, base)
        place(cell, pcell("via_stack", b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2), riser, base - 2.5)
        rect(cell, "Metal3", riser - 0.35, high_top - 0.5, riser + 0.35, base - 2.5)

    # pins
    pins = []
    for net, line in sense_lines:
        pins.append((net, line, high_top))
    gate_x = middle + 0.6 * len(sense_lines) + 0.3
    square(cell, "Via1", gate_x, finger + 0.7, VIA)
    pins.append((gate, gate_x, finger + 0.55))
    first = min(units, key=lambda m: m.left)
    rect(cell, "Metal5", first.left + 1.0, first.top, first.left + 2.5, first.top + 3.6)
    place(cell, pcell("via_stack", b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2),
          first.left + 1.75, first.top + 3.0)
    pins.append((output, first.left + 1.75, first.top + 3.0))
    supply_x = min(span[0], outer) - 1.0
    rect(cell, "Metal2", supply_x - 0.15, -2.6, outer, -1.0)
    pins.append((supply, supply_x, -1.0))

    # one well, implant and thick-oxide area over the row and its tie
    implant = extent(cell, "pSD")
    rect(cell, "pSD", implant.left, implant.bottom, implant.right, implant.top)
    oxide = extent(cell, "ThickGateOx")
    rect(cell, "ThickGateOx", oxide.left, oxide.bottom, oxide.right, finger + 1.4)
    well = extent(cell, "NWell")
    rect(cell, "NWell", well.left, well.bottom, well.right, finger + 1.4)

    labels = [(supply, "Metal3", (left + right) / 2, low_top / 2 - 1.0),
              (output, "Metal3", (left + right) / 2, (high_bottom + high_top) / 2)]
    return Tile(cell, pins, labels).finish()


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

def build():
    found = subcircuits(os.path.dirname(NETLIST) or ".")
    top = TOP.lower()
    ports = [port for port in found[top].ports] if top in found else []
    spelled = {}
    for card in cards(NETLIST):
        words = card.split()
        if words[0].lower() == ".subckt" and words[1].lower() == top:
            spelled = {word.lower(): word for word in words[2:] if "=" not in word}
    devices = []
    for d in flatten(found, top):
        pieces = math.ceil(d.w * d.l / MIM_AREA) if d.kind == "cmim" else 1
        for k in range(pieces):
            piece = Device(f"{d.name}.{k}", d.group, d.kind, d.nets, d.w, snap(d.l / pieces), 1) if pieces > 1 else d
            piece.whole = d.w * d.l
            devices.append(piece)

    # roles
    pmos = [d for d in devices if d.kind == "pmos"]
    if not pmos:
        fail("the core has no PMOS pass device")
    main = max(pmos, key=lambda d: d.w)
    output, gate, supply = main.nets[0], main.nets[1], main.nets[2]
    finger = main.w / main.ng
    senses = [d for d in pmos if d is not main and d.nets[1] == gate and d.nets[2] == supply
              and d.l == main.l and abs(d.w / d.ng - finger) < 1e-6]
    millers = [d for d in devices if d.kind == "cmim" and set(d.nets) == {gate, output}]
    substrates = {d.nets[3] for d in devices if d.kind == "nmos"} | {d.nets[2] for d in devices if d.kind == "rppd"}
    if len(substrates) > 1:
        fail(f"every NMOS body and resistor body must be one net, found {sorted(substrates)}")
    substrate = substrates.pop() if substrates else None
    rest = [d for d in devices if d is not main and d not in senses and d not in millers]

    groups = []
    for d in devices:
        if d.group not in groups:
            groups.append(d.group)
    large = [d for d in rest if d.kind == "cmim" and d.whole >= LARGE]
    owners = {d.group for d in large}
    order = [g for g in groups if g in owners] + [g for g in groups if g not in owners]
    rank = {g: k for k, g in enumerate(order)}

    # tiles
    macro = pass_macro(main, senses, millers, supply, output, gate)
    small = [capacitor(d, rank[d.group]) for d in rest if d.kind == "cmim" and d not in large]
    middle = []
    for cluster in matched_sets([d for d in rest if d.kind in ("pmos", "nmos")]):
        kind, body = cluster[0].kind, cluster[0].nets[3]
        if len(cluster) > 1:
            middle.append(mos_row(centroid(cluster), kind, body, rank[cluster[0].group]))
        else:
            one = cluster[0]
            middle.append(mos_row([(one, one.w, one.ng)], kind, body, rank[one.group]))
    banks = {}
    for d in rest:
        if d.kind == "rppd":
            banks.setdefault((d.group, d.w, d.l), []).append(d)
    for (group, _, _), units in banks.items():
        middle.append(resistor_bank(units, substrate, rank[group]))
    # GATE users first, so GATE stays within the first two channels, then the
    # rest of the amplifier under its doublet capacitors
    middle.sort(key=lambda tile: (all(net != gate for net, _ in tile.pins), tile.rank))
    near = [tile for tile in middle if tile.rank == 0 or any(net == gate for net, _ in tile.pins)]
    far = [tile for tile in middle if tile not in near]
    upper = [capacitor(d, rank[d.group]) for d in large]

    # stage 1 output's tiles in one run after the other GATE users, its own
    # GATE users first, then by where the net leaves each tile, right side
    # first, so that the pins face each other
    def reach(tile):
        xs = [x for net, x in tile.pins if net == STAGE_ONE]
        return sum(xs) / len(xs) / tile.width

    stage = [tile for tile in middle if any(net == STAGE_ONE for net, _ in tile.pins)]
    if not stage:
        fail(f"the stage 1 output {STAGE_ONE} connects to no transistor or resistor of the drawn core")
    stage.sort(key=lambda tile: (all(net != gate for net, _ in tile.pins), -reach(tile)))
    users = [tile for tile in near if tile not in stage and any(net == gate for net, _ in tile.pins)]
    near = users + stage + [tile for tile in near if tile not in stage and tile not in users]
    far = [tile for tile in far if tile not in stage]

    # shelves
    # A tile that does not fit ends the shelf where the fewest nets cross to
    # the tiles still to come, counting only nets that no port or earlier
    # shelf already spines, once the shelf is half full and never inside the
    # stage 1 run. A subcircuit then splits where it shares least, so its
    # inner nets need no spine.
    def nets_of(tiles):
        return {net for tile in tiles for net, _ in tile.pins}

    def inside_run(queue, k):
        return any(tile in stage for tile in queue[:k]) and any(tile in stage for tile in queue[k:])

    # with no capacitors drawn above the amplifier, the far tiles fill the
    # near block's last shelf
    blocks = [[macro] + small, near, upper, far] if upper else [[macro] + small, near + far]
    shelves = []
    for block in blocks:
        queue = list(block)
        while queue:
            count, width = 1, queue[0].width + SPACE
            while count < len(queue) and width + queue[count].width <= SHELF:
                width += queue[count].width + SPACE
                count += 1
            if count < len(queue):
                spined_already = set(ports) | nets_of(tile for shelf in shelves for tile in shelf)
                breaks = [k for k in range(1, count + 1) if not inside_run(queue, k)
                          and sum(tile.width + SPACE for tile in queue[:k]) >= SHELF / 2] or [count]
                count = min(breaks, key=lambda k: (len(nets_of(queue[:k]) & nets_of(queue[k:]) - spined_already), -k))
            shelves.append(queue[:count])
            queue = queue[count:]

    wide = {supply, substrate}
    where = {}
    for index, shelf in enumerate(shelves):
        for tile in shelf:
            for net, _ in tile.pins:
                where.setdefault(net, set()).add(index)
    spined = sorted(set(ports) | {net for net, found_in in where.items() if len(found_in) > 1},
                    key=lambda net: (net not in ports, net))
    # GATE gets the spine nearest the tiles and extra space on every side,
    # because its wiring capacitance adds to the load-step error. The
    # reference and the stage 1 output get the same space, and the reference
    # VSS beside it (REFERENCE and STAGE_ONE above).
    def spacing(one, other):
        if {gate, REFERENCE, STAGE_ONE} & {one, other}:
            return 1.2
        return 0.6 if one in wide or other in wide else 0.34

    if REFERENCE not in where:
        fail(f"the reference net {REFERENCE} connects to nothing in the drawn core")

    def order(net):
        ranks = {REFERENCE: 0, substrate: 1, STAGE_ONE: 1.5, gate: 3}
        return ranks.get(net, 2 if net in wide else 4)

    # reference outermost, VSS beside it, GATE nearest the tiles, the rest as sorted above
    spined.sort(key=lambda net: (min(order(net), 2), net == gate))
    spine_x, x = {}, 1.0
    for k, net in enumerate(spined):
        if net not in where:
            fail(f"port {net} connects to nothing in the drawn core")
        span = POWER if net in wide else THIN
        spine_x[net] = x + span / 2
        x += span + spacing(net, spined[k + 1] if k + 1 < len(spined) else None)
    origin = x + 2.0

    top_cell = layout.create_cell(TOP)
    tracks = {}
    y = 0.0
    for index, shelf in enumerate(shelves):
        x = origin
        pins = []
        for tile in shelf:
            top_cell.insert(pya.DCellInstArray(tile.cell.cell_index(),
                                               pya.DTrans(snap(x - tile.left), snap(y - tile.bottom))))
            for net, pin_x in tile.pins:
                pins.append((net, snap(x + pin_x), y + tile.height))
            for net, metal, label_x, label_y in tile.labels:
                label(top_cell, metal, spelled.get(net, net), x - tile.left + label_x, y - tile.bottom + label_y)
            x += tile.width + SPACE
        shelf_top = y + max(tile.height for tile in shelf)

        # channel
        nets = sorted({net for net, _, _ in pins}, key=lambda net: (order(net), net))
        level = shelf_top + 1.2
        centre = {}
        for k, net in enumerate(nets):
            span = POWER if net in wide else THIN
            centre[net] = level + span / 2
            level += span + spacing(net, nets[k + 1] if k + 1 < len(nets) else None)
        for net in nets:
            span = POWER if net in wide else THIN
            xs = [pin_x for n, pin_x, _ in pins if n == net] + ([spine_x[net]] if net in spine_x else [])
            rect(top_cell, "Metal3", min(xs) - 0.3, centre[net] - span / 2, max(xs) + 0.3, centre[net] + span / 2)
            if net in spine_x:
                square(top_cell, "Via3", spine_x[net], centre[net], VIA)
                tracks.setdefault(net, []).append(centre[net])
        for net, pin_x, pin_y in pins:
            rect(top_cell, "Metal2", pin_x - WIRE / 2, pin_y - 0.01, pin_x + WIRE / 2, centre[net] + 0.13)
            square(top_cell, "Via2", pin_x, centre[net], VIA)
        y = level + 1.5

    # spines and port labels
    labelled = {net for tile in shelves[0] for net, *_ in tile.labels}
    for net in spined:
        span = POWER if net in wide else THIN
        low, high = min(tracks[net]), max(tracks[net])
        rect(top_cell, "Metal4", spine_x[net] - span / 2, low - 0.3, spine_x[net] + span / 2, high + 0.3)
        if net in ports and net not in labelled:
            label(top_cell, "Metal4", spelled.get(net, net), spine_x[net], low)

    for cell in list(layout.each_cell()):
        if cell.cell_index() != top_cell.cell_index() and cell.is_top():
            cell.delete()

    box = top_cell.dbbox()
    os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
    layout.write(OUTPUT)
    print(f"{TOP}: {len(devices)} devices, {len(shelves)} shelves, "
          f"{box.width():.1f} x {box.height():.1f} um = {box.width() * box.height():.0f} um2 -> {OUTPUT}")


build()
