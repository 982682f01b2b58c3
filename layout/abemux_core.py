"""Draws abemux_core from spice/abemux_core.spice and spice/abemux_tswitch.spice with the kit's PCells."""

import argparse
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from drawing import LAYERS, PCELLS, PASSIVES, VIA, micron, read_subckt, snap, write_png

ROOT = Path(__file__).resolve().parent.parent

# Devices of the signal path, split into halves for the common centroid, in their order along the slot.
# Each replica stands next to its own switch.
SPLIT_ORDER = ["xrep1", "xs1", "xsh", "xs2", "xrep2"]

# The switch that each replica copies
REPLICA_OF = {"xrep1": "xs1", "xrep2": "xs2"}

# The series switches, whose source and drain nets get wide tracks and a strap from every column
SERIES = ["xs1", "xs2"]

# Grouping of the stack devices along a slot
GROUPS = ["sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_pmos", "sg13_hv_nmos", "rppd", "cap_cmim"]

STRAP = 0.24
DEVICE_GAP = 2.0
GROUP_GAP = 4.0
RING = 0.5
RING_MARGIN = 1.0
SLOT_GAP = 1.0
TRACK_SPACE = 1.0
TRACK_WIDTH = {"avdd": 1.0, "vss": 1.0}
SIGNAL_TRACK = 0.5
WIDE_TRACK = 2.0
RAIL = 2.0
RISER = 0.4
FLOOR_GAP = 0.6
SLIT_PITCH = 20.0
RING_OUTER = 1.2
GATE_TRACK = 0.3
HOLE = 1.0
RIDER_PITCH = 1.0
GUARD_OFFSET = 0.4
SHIELD = 0.5
SHIELD_SPACE = 0.5






# Netlists

@dataclass
class Device:
    name: str
    model: str
    nets: list
    w: float
    l: float
    ng: int = 1


def switch_devices(path):
    ports, elements = read_subckt(path, "abemux_tswitch")
    devices = []
    for name, nodes, model, params in elements:
        if model not in PCELLS:
            raise ValueError(f"{name}: model {model} has no PCell here")
        if model in PASSIVES:
            devices.append(Device(name, model, nodes[:2], micron(params["w"]), micron(params["l"])))
            continue
        bulk = "avdd" if model.endswith("pmos") else "vss"
        if nodes[3] != bulk:
            raise ValueError(f"{name}: bulk {nodes[3]}, the layout ties it to {bulk}")
        devices.append(Device(name, model, nodes[:3], micron(params["w"]), micron(params["l"]), int(params.get("ng", 1))))
    return ports, devices


def halves(device):
    first = (device.ng + 1) // 2
    if device.ng == 1:
        return [Device(device.name, device.model, device.nets, device.w / 2, device.l) for _ in range(2)]
    return [Device(device.name, device.model, device.nets, device.w * part / device.ng, device.l, part)
            for part in (first, device.ng - first)]


def slot_contents(devices):
    """The devices of the two halves of one switch cell: its stack, then its half of the signal path."""
    slots = [[], []]
    for model in GROUPS:
        for device in devices:
            if device.model == model and device.name not in SPLIT_ORDER:
                slots[1 if device.name.endswith("2") else 0].append(device)
    split = sorted((d for d in devices if d.name in SPLIT_ORDER), key=lambda d: SPLIT_ORDER.index(d.name))
    for device in split:
        for slot, half in zip(slots, halves(device)):
            slot.append(half)
    return slots


# Drawing

class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("abemux_core")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.variants = {}

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit has no PCell {name}")
            self.variants[key] = cell
        return self.variants[key]

    def boxes(self, cell, layer, trans):
        region = db.Region(cell.begin_shapes_rec(self.index[layer])).merged()
        return sorted((polygon.bbox().transformed(trans) for polygon in region.each()), key=lambda box: (box.left, box.bottom))


@dataclass
class Placed:
    """Shapes of a slot in its own coordinates, in um: boxes by layer, PCells and the straps to the tracks."""

    boxes: list = field(default_factory=list)
    cells: list = field(default_factory=list)
    straps: list = field(default_factory=list)  # (net, x, y0, y1): pad from y0 to y1 on Metal1
    devices: list = field(default_factory=list)  # (nets, left, right, top) of each device in turn
    capacitors: list = field(default_factory=list)  # (nets, left, bottom, right, top) of each Metal5 bottom plate and its island
    floors: list = field(default_factory=list)  # (net, left, right, tie positions) of each floor

    def box(self, layer, x0, y0, x1, y1):
        self.boxes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via_column(placed, layer, x, y0, y1):
    count = max(1, int((y1 - y0 - 0.1 + 0.22) // (VIA + 0.22)))
    start = (y0 + y1) / 2 - (count * VIA + (count - 1) * 0.22) / 2
    for step in range(count):
        y = start + step * (VIA + 0.22)
        placed.box(layer, x - VIA / 2, y, x + VIA / 2, y + VIA)


def draw_mos(canvas, placed, device, x0, down, wide, riders):
    """A MOS with its active's lower left corner at (x0, 0). Returns its right edge.

    Every other column is joined by a bar above the device and the rest by a bar below it, so each
    terminal leaves on one strap. A terminal that runs down to an output rail takes the lower bar.
    """
    cell = canvas.pcell(PCELLS[device.model], {"w": f"{device.w:g}u", "l": f"{device.l:g}u", "ng": str(device.ng)})
    itrans = db.Trans(round(x0 * 1000), 0)
    placed.cells.append((cell, db.DTrans(x0, 0)))
    to_um = lambda box: (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
    columns = [to_um(box) for box in canvas.boxes(cell, "metal1", itrans)]
    fingers = [to_um(box) for box in canvas.boxes(cell, "poly", itrans)]
    drain, gate, source = device.nets
    if gate in down:
        raise ValueError(f"{device.name}: its gate is an output")
    upper, lower = (drain, source) if source in down else (source, drain)

    # Source and drain columns
    bottom = columns[0][1]
    top = max(columns[0][3], bottom + 0.45)
    centres = [(left + right) / 2 for left, _, right, _ in columns]
    for number, centre in enumerate(centres):
        # One via at the end that faces the column's bar keeps the two nets' metal apart along the fingers
        end = bottom if number % 2 else top - 0.29
        if top - bottom < 0.6:
            placed.box("metal1", centre - 0.16, bottom, centre + 0.16, top)
        else:
            placed.box("metal1", centre - 0.105, end, centre + 0.105, end + 0.29)
        placed.box("via1", centre - VIA / 2, end + 0.05, centre + VIA / 2, end + 0.05 + VIA)
        if number % 2:
            placed.box("metal2", centre - STRAP / 2, bottom - 0.95, centre + STRAP / 2, end + 0.29)
        else:
            placed.box("metal2", centre - STRAP / 2, end, centre + STRAP / 2, top + 0.65)
    evens, odds = centres[0::2], centres[1::2]
    placed.box("metal2", evens[0] - STRAP / 2, top + 0.35, evens[-1] + STRAP / 2, top + 0.65)
    for x in evens if upper in wide else [(evens[0] + evens[-1]) / 2]:
        placed.straps.append((upper, x, top + 0.35, top + 0.65))
    risers = [centres[-1] + 0.6]
    if lower in down:
        placed.box("metal2", odds[0] - STRAP / 2, bottom - 0.95, odds[-1] + STRAP / 2, bottom - 0.65)
        for x in odds if lower in wide else [(odds[0] + odds[-1]) / 2]:
            placed.straps.append((lower, x, bottom - 0.95, bottom - 0.65))
    else:
        # A wide net that cannot go straight down climbs past the device on several risers
        if lower in wide:
            risers = [centres[-1] + 0.6 + 0.8 * step for step in range(min(4, len(odds)))]
        placed.box("metal2", odds[0] - STRAP / 2, bottom - 0.95, risers[-1] + STRAP / 2, bottom - 0.65)
        for x in risers:
            placed.straps.append((lower, x, bottom - 0.95, bottom - 0.65))
    riser = risers[-1]

    # Gate bar under the fingers
    edge = fingers[0][1]
    bar_left, bar_right = fingers[0][0], fingers[-1][2]
    if bar_right - bar_left < 0.3:
        bar_left, bar_right = (bar_left + bar_right) / 2 - 0.15, (bar_left + bar_right) / 2 + 0.15
    placed.box("poly", bar_left, edge - 0.32, bar_right, edge)
    count = max(1, int((bar_right - bar_left - 0.14 + 0.18) // 0.34))
    start = (bar_left + bar_right) / 2 - (count * 0.34 - 0.18) / 2
    # A rider's gate is contacted at the strap's end only, so less of its bar faces the substrate
    if gate in riders:
        count = min(count, 2)
    for step in range(count):
        placed.box("cont", start + step * 0.34, edge - 0.24, start + step * 0.34 + 0.16, edge - 0.08)
    gate_x = x0 - 0.6
    placed.box("metal1", gate_x - 0.15, edge - 0.29, start + count * 0.34 - 0.13, edge - 0.03)
    placed.box("via1", gate_x - VIA / 2, edge - 0.16 - VIA / 2, gate_x + VIA / 2, edge - 0.16 + VIA / 2)
    placed.straps.append((gate, gate_x, edge - 0.305, edge - 0.015))
    if device.model.endswith("pmos"):
        psd = to_um(canvas.boxes(cell, "psd", itrans)[0])
        placed.box("psd", psd[0], edge - 0.42, psd[2], psd[3])
    return riser + STRAP / 2


def draw_resistor(canvas, placed, device, x0):
    """An rppd lying along the slot, its first terminal on the left."""
    cell = canvas.pcell("rppd", {"w": f"{device.w:g}u", "l": f"{device.l:g}u"})
    pad = 0.43
    trans = db.DTrans(db.DTrans.R270, db.DVector(x0 + pad, device.w))
    placed.cells.append((cell, trans))
    pads = [(b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)
            for b in canvas.boxes(cell, "metal1", db.Trans(db.Trans.R270, db.Vector(round((x0 + pad) * 1000), round(device.w * 1000))))]
    for net, (left, bottom, right, top) in zip(device.nets, pads):
        centre = (left + right) / 2
        via_column(placed, "via1", centre, bottom, top)
        placed.straps.append((net, centre, bottom, top))
    return pads[-1][2]


def metal5_down(placed, x, y):
    """Vias from Metal5 down to a Metal2 pad at (x, y)."""
    for via, metal in (("via4", "metal4"), ("via3", "metal3"), ("via2", "metal2")):
        placed.box(via, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        placed.box(metal, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def draw_capacitor(canvas, placed, device, x0):
    """A MIM with its bottom plate taken out at the upper left on Metal5 and its top plate at the upper right.

    The top plate leaves on TopMetal1 to a Metal5 island clear of the bottom plate, so both terminals reach
    Metal2 straps above the capacitor.
    """
    cell = canvas.pcell("cmim", {"w": f"{device.w:g}u", "l": f"{device.l:g}u"})
    placed.cells.append((cell, db.DTrans(x0 + 0.6, 0.6)))
    plate = canvas.boxes(cell, "metal5", db.Trans(round((x0 + 0.6) * 1000), 600))[0]
    left, bottom, right, top = plate.left / 1000, plate.bottom / 1000, plate.right / 1000, plate.top / 1000
    placed.box("metal5", left, bottom, right, top)
    top_net, bottom_net = device.nets

    # Bottom plate
    x = left + 1.0
    placed.box("metal5", x - 0.4, top - 0.1, x + 0.4, top + 1.0)
    metal5_down(placed, x, top + 0.6)
    placed.straps.append((bottom_net, x, top + 0.35, top + 0.85))

    # Top plate, through TopVia1 at the island's left end and down at its right end
    x = right - 1.8
    island = top + 0.5
    placed.box("metal5", x - 1.3, island, x + 1.3, island + 1.64)
    placed.box("topmetal1", x - 1.3, top - 1.6, x + 1.3, island + 1.64)
    placed.box("topvia1", x - 0.81, island + 0.61, x - 0.39, island + 1.03)
    metal5_down(placed, x + 0.7, island + 0.82)
    placed.straps.append((top_net, x + 0.7, island + 0.57, island + 1.07))
    placed.capacitors.append((set(device.nets), left, bottom, right, island + 1.64))
    return right


def draw_ntap(canvas, placed, x0, x1, y0):
    """An ntap1 strip along a run of PMOS, strapped to avdd at its left end."""
    length = snap(x1 - x0)
    cell = canvas.pcell("ntap1", {"w": "1u", "l": f"{length:g}u"})
    placed.cells.append((cell, db.DTrans(db.DTrans.R90, db.DVector(x1, y0))))
    via_column(placed, "via1", x0 + 0.4, y0 + 0.08, y0 + 0.92)
    placed.straps.append(("avdd", x0 + 0.4, y0 + 0.08, y0 + 0.92))


def draw_slot(canvas, devices, down, wide, riders=frozenset()):
    """One half of a switch cell in a line, ring excluded. Returns the shapes and the extent of the line."""
    placed, x, model = Placed(), RING + RING_MARGIN + 1.2, None
    runs = {}
    for device in devices:
        if model is not None:
            x += GROUP_GAP if device.model != model else DEVICE_GAP
        model, start, count = device.model, x, len(placed.straps)
        shapes, instances = len(placed.boxes), len(placed.cells)
        if model == "rppd":
            x = snap(draw_resistor(canvas, placed, device, snap(x)))
        elif model == "cap_cmim":
            x = snap(draw_capacitor(canvas, placed, device, snap(x)))
        else:
            x = snap(draw_mos(canvas, placed, device, snap(x), down, wide, riders))
        extent = [(x0, y0, x1, y1) for _, x0, y0, x1, y1 in placed.boxes[shapes:]]
        extent += [(b.left, b.bottom, b.right, b.top) for b in (cell.dbbox().transformed(trans) for cell, trans in placed.cells[instances:])]
        placed.devices.append((set(device.nets), min(e[0] for e in extent), max(e[2] for e in extent), max(e[3] for e in extent)))
        top = max(pad_top for _, _, _, pad_top in placed.straps[count:])
        run = runs.setdefault(model, [start, x, top])
        run[1:] = [x, max(run[2], top)]

    # Wells over each run of PMOS, one oxide over all thick-oxide runs
    thick = []
    for model, (start, end, top) in runs.items():
        if model.endswith("pmos"):
            draw_ntap(canvas, placed, start - 1.6, end + 0.4, top + 1.0)
            placed.box("nwell", start - 2.4, -0.7, end + 1.1, top + 2.7)
            thick.append((start - 3.0, end + 1.7, top + 3.3))
        elif model.startswith("sg13_hv"):
            thick.append((start - 1.2, end + 1.2, top + 1.0))
    if thick:
        placed.box("tgo", min(t[0] for t in thick), -1.2, max(t[1] for t in thick), max(t[2] for t in thick))
    return placed, snap(max(box[3] for box in placed.boxes) + RING_MARGIN + RING + 0.5)


def draw_floors(placed, ride, ceiling):
    """Metal1 floors under the straps of the gate and replica nets, between the devices and the ring.

    Each run of devices that carry riders of one plate net gets a floor of that net, tied by vias to the
    net's straps that cross it, or to a strap of its own where none does. Without a floor those straps see
    the substrate over their whole length.
    """
    runs = []
    for device in placed.devices:
        plates = {ride[net] for net in device[0] if net in ride}
        plate = plates.pop() if len(plates) == 1 else None
        if plate and runs and runs[-1][0] == plate and runs[-1][1][-1] is placed.devices[placed.devices.index(device) - 1]:
            runs[-1][1].append(device)
        elif plate:
            runs.append((plate, [device]))
    # Only what is drawn on Metal1 and below bounds a floor, so a floor runs on under a MIM capacitor
    low = {"activ", "poly", "cont", "metal1", "via1", "nwell", "psd"}
    shapes = [(x0, x1, y1) for layer, x0, _, x1, y1 in placed.boxes if layer in low]
    shapes += [(b.left, b.right, b.top) for b in (cell.dbbox().transformed(trans) for cell, trans in placed.cells
                                                  if cell.name.split("$")[0] != "cmim")]
    floor = lambda x0, x1: max([0.0] + [top for left, right, top in shapes if left < x1 + FLOOR_GAP and right > x0 - FLOOR_GAP]) + FLOOR_GAP

    for net, run in runs:
        capacitors = [cap for cap in placed.capacitors if any(device[0] == cap[0] for device in run)]
        margin = lambda device: RING_OUTER + 0.3 if any(cap[0] == device[0] for cap in capacitors) else FLOOR_GAP
        left, right = run[0][1] - margin(run[0]), run[-1][2] + margin(run[-1])
        bottoms = [(device[1] - margin(device), device[2] + margin(device), floor(device[1], device[2])) for device in run]
        bottoms += [(first[2], second[1], floor(first[2], second[1])) for first, second in zip(run, run[1:])]
        straps = [x for _, x, _, _ in placed.straps] + [x for cap in capacitors for x in (cap[1] - 0.9, cap[3] + 0.9)]
        crossing = [x for strap_net, x, _, _ in placed.straps if strap_net == net and left < x < right]
        if not crossing:
            free = [left + 0.05 * step for step in range(round((right - left) / 0.05))]
            free = [x for x in free if all(abs(x - other) > 0.6 for other in straps) and left + 0.3 < x < right - 0.3]
            if not free:
                continue
            crossing = [free[0]]
            placed.straps.append((net, free[0], ceiling - 0.5, ceiling - 0.2))
        # Slits keep every part of a floor under 30 um across, joined by a bridge along the ceiling
        slits, x = [], left + SLIT_PITCH
        while x < right - 5.0:
            x = min((spot for spot in (x + 0.05 * step * sign for step in range(200) for sign in (1, -1))
                     if all(abs(spot - other) > 0.7 for other in straps)), key=lambda spot: abs(spot - x))
            slits.append(x)
            x += SLIT_PITCH
        edges = [left - 1.0] + [edge for slit in slits for edge in (slit - 0.3, slit + 0.3)] + [right + 1.0]
        for x0, x1, bottom in bottoms:
            for start, end in zip(edges[0::2], edges[1::2]):
                if ceiling - bottom > 1.0 and min(x1, end) > max(x0, start):
                    placed.box("metal1", max(x0, start), bottom, min(x1, end), ceiling)
        for slit in slits:
            placed.box("metal1", slit - 0.3, ceiling - 1.0, slit + 0.3, ceiling)
        for x in crossing:
            placed.box("via1", x - VIA / 2, ceiling - 0.45, x + VIA / 2, ceiling - 0.45 + VIA)
        placed.floors.append((net, left, right, crossing))

        # Rings of the floor's net around each capacitor in the run take the fringe of its plates, one on
        # TopMetal1 at that layer's spacing and one on Metal5 below it, joined by TopVia1 on either side.
        # They stay open towards the output rails, which they would otherwise couple to the input.
        for _, x0, y0, x1, y1 in capacitors:
            top_plate = (x0 + 0.67, y0 + 0.67, x1 - 0.5, y1)
            inner = [edge + 1.64 * side for edge, side in zip(top_plate, (-1, -1, 1, 1))]
            outer = [edge + 1.64 * side for edge, side in zip(inner, (-1, -1, 1, 1))]
            for layer, (left, _, right, top) in (("metal5", (x0 - 0.6, y0 - 0.6, x1 + 0.6, y1 + 0.6)), ("topmetal1", inner)):
                for box in ((outer[0], top, outer[2], outer[3]), (outer[0], y0, left, outer[3]), (right, y0, outer[2], outer[3])):
                    placed.box(layer, *box)
            for x in ((outer[0] + inner[0]) / 2, (outer[2] + inner[2]) / 2):
                placed.box("topvia1", x - 0.21, (y0 + y1) / 2 - 0.21, x + 0.21, (y0 + y1) / 2 + 0.21)
            for x in (x0 - 0.9, x1 + 0.9):
                y = (y0 + y1) / 2 + 2.0
                for via, metal in (("via4", "metal4"), ("via3", "metal3"), ("via2", "metal2"), ("via1", None)):
                    placed.box(via, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
                    if metal:
                        placed.box(metal, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def draw_ring(placed, x0, y0, x1, y1):
    """Substrate ring of a slot, tied to vss at both upper corners."""
    sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1), (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]
    for left, bottom, right, top in sides:
        for layer in ("activ", "substrate", "metal1"):
            placed.box(layer, left, bottom, right, top)
        placed.box("psd", left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
    for left, bottom, right, top in sides:
        horizontal = right - left > top - bottom
        length = (right - left if horizontal else top - bottom) - 2 * RING - 0.4
        count = int((length + 0.18) // 0.36)
        for step in range(count):
            offset = (right - left if horizontal else top - bottom) / 2 - (count * 0.36 - 0.2) / 2 + step * 0.36
            if horizontal:
                placed.box("cont", left + offset, bottom + 0.17, left + offset + 0.16, bottom + 0.33)
            else:
                placed.box("cont", left + 0.17, bottom + offset, left + 0.33, bottom + offset + 0.16)
    for x in (x0 + RING / 2, x1 - RING / 2):
        placed.box("via1", x - VIA / 2, y1 - RING / 2 - VIA / 2, x + VIA / 2, y1 - RING / 2 + VIA / 2)
        placed.straps.append(("vss", x, y1 - RING, y1))


# Core

def core_rows(core_path, switch_ports):
    """Each path's two cells, p first, with their nets named at the core's level."""
    ports, instances = read_subckt(core_path, "abemux_core")
    outputs = [nodes[switch_ports.index("out")] for _, nodes, _, _ in instances]
    first_output = next(port for port in ports if port in outputs)
    rows = {}
    for name, nodes, model, _ in instances:
        if model != "abemux_tswitch":
            raise ValueError(f"{core_path}: {name} is no abemux_tswitch")
        binding = dict(zip(switch_ports, nodes))
        rows.setdefault(binding["src_off"], []).append((name, binding))
    for cells in rows.values():
        cells.sort(key=lambda cell: cell[1]["out"] != first_output)
    return ports, list(rows.values())


def net_namer(name, binding):
    return lambda net: binding.get(net, f"{name}.{net}")


class Row:
    """One path in row-local coordinates: devices from y = 0 upward, tracks above them, the outputs below."""

    def __init__(self, canvas, cells, devices, shared, down, ride):
        self.boxes, self.cells, self.straps, self.edges, self.wide, self.floors = [], [], [], [], set(), []
        slots = []
        for name, binding in cells:
            rename = net_namer(name, binding)
            self.wide |= {rename(d.nets[end]) for d in devices if d.name in SERIES for end in (0, 2)}
            for half in slot_contents(devices):
                named = [Device(d.name, d.model, [rename(n) for n in d.nets], d.w, d.l, d.ng) for d in half]
                slots.append(draw_slot(canvas, named, down, self.wide, {rename(net) for net in ride}))
        p_a, p_b, n_a, n_b = slots
        widths = [max(p_a[1], p_b[1]), max(n_a[1], n_b[1])]
        # The n cell's halves sit between the p cell's, so that each path's two sides share one centroid
        order = [(p_a, widths[0], False, 0), (n_a, widths[1], False, 1), (n_b, widths[1], True, 1), (p_b, widths[0], True, 0)]
        bottom = min(min(b[2] for b in s[0].boxes) for s in slots) - RING_MARGIN - RING
        top = max(max(b[4] for b in s[0].boxes) for s in slots) + RING_MARGIN + RING
        for number, (placed, _) in enumerate(slots):
            rename = net_namer(*cells[number // 2])
            draw_floors(placed, {rename(net): rename(plate) for net, plate in ride.items()}, top - RING - FLOOR_GAP)
        x, self.parts = 0.0, {}
        for (placed, _), width, mirrored, cell in order:
            draw_ring(placed, 0, bottom, width, top)
            low, high = self.parts.get(cells[cell][0], (x, x + width))
            self.parts[cells[cell][0]] = (min(low, x), max(high, x + width))
            flip = (lambda u, w=width, o=x: o + w - u) if mirrored else (lambda u, o=x: o + u)
            for layer, x0, y0, x1, y1 in placed.boxes:
                self.boxes.append((layer, min(flip(x0), flip(x1)), y0, max(flip(x0), flip(x1)), y1))
            for cell, trans in placed.cells:
                mirror = db.DTrans(db.DTrans.M90, db.DVector(x + width, 0)) if mirrored else db.DTrans(db.DVector(x, 0))
                self.cells.append((cell, mirror * trans))
            self.straps += [(net, flip(cx), y0, y1) for net, cx, y0, y1 in placed.straps]
            self.floors += [(net, min(flip(left), flip(right)), max(flip(left), flip(right)), [flip(x) for x in ties])
                            for net, left, right, ties in placed.floors]
            x += width + SLOT_GAP
            self.edges.append(x - SLOT_GAP / 2)
        self.width, self.bottom, self.ring_top = x - SLOT_GAP, bottom, top
        self.names = [name for name, _ in cells]
        self.rename = {name: net_namer(name, binding) for name, binding in cells}
        self.shared = shared

    def assign_tracks(self, inputs, outputs, row_ports, signal_order, ride):
        """Levels of tracks above the devices, from the devices out.

        Each cell's gate and replica nets come first. They ride on Metal4 over a Metal3 plate of the node
        their switch's source sits on (the input for the first switch, the midpoint for the second), so
        what they see below and beside them moves with them, and the plates carry those nodes across the
        cell. A vss shield on Metal3 and Metal4 follows each plate and keeps an input off the midpoints.
        The nets inside one half of the cell follow and share levels where they do not overlap. Then come
        the row's own ports and the nets shared by both rows.
        """
        spans = {}
        for net, x, _, _ in self.straps:
            if net not in outputs:
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x), max(high, x))
        owner = lambda net: next(name for name in self.names if net.startswith(name + ".") or net == self.rename[name]("in"))
        # A net that joins the two halves of a cell is drawn as long as the longest of its kind, so the p and
        # n cells see the same wire, but never beyond its own cell's part of the row, where the other cell's
        # straps rise
        joining = [net for net, (low, high) in spans.items()
                   if net not in {*inputs, *row_ports, *self.shared} and any(low < edge < high for edge in self.edges)]
        longest = {}
        for net in joining:
            kind = net.split(".")[-1]
            longest[kind] = max(longest.get(kind, 0.0), spans[net][1] - spans[net][0])
        for net in joining:
            centre, half = sum(spans[net]) / 2, longest[net.split(".")[-1]] / 2
            part = self.parts[owner(net)]
            spans[net] = (max(part[0], centre - half), min(part[1], centre + half))

        # Each input runs out to the nearer edge of the row, where its pin is. An input whose way there
        # passes another cell's part stays over its own cell and leaves on a Metal2 riser to a track
        # outside every other level, so that it never runs under the other cell's gate straps.
        self.exits = {}
        for net in inputs:
            if net in spans:
                low, high = spans[net]
                left = low < self.width - high
                way = (0.0, low) if left else (high, self.width)
                others = [self.parts[name] for name in self.names if name != owner(net)]
                if all(part[1] <= way[0] or part[0] >= way[1] for part in others):
                    spans[net] = (0.0, high) if left else (low, self.width)
                else:
                    self.exits[net] = (low, 0.0) if left else (high, self.width)
        grouped = {self.rename[name](net) for name in self.names for net in (*ride, *ride.values())}
        local = sorted((net for net in spans if net not in {*inputs, *row_ports, *self.shared, *joining, *grouped}),
                       key=lambda net: spans[net][0])

        # Plates and the tracks riding on them, cell by cell, next to the devices so that the riders' straps
        # stay short. Each plate carries a Metal4 guard of its own net on either side of its riders, because
        # a plate alone leaves most of a Metal4 edge's fringe on the substrate. Cells that lie apart along the
        # row share levels. A cell whose part lies inside another's takes the levels nearest the devices, so
        # that its straps end below the outer cell's plates, and a vss shield closes its levels off.
        self.tracks, self.plates, self.guards, self.shields, self.upper = {}, [], [], [], set()
        rank = lambda net: signal_order.index(net) if net in signal_order else len(signal_order)
        base, bands, reaches = self.ring_top + 1.0, [], {}
        for name in self.names:
            rename = self.rename[name]
            own = [rename(net) for net in (*ride, *ride.values()) if rename(net) in spans]
            own += [net for net in joining if net.startswith(name + ".")]
            reaches[name] = (min(spans[net][0] for net in own) - 1.0, max(spans[net][1] for net in own) + 1.0)
        for name in sorted(self.names, key=lambda name: reaches[name][1] - reaches[name][0]):
            rename, reach = self.rename[name], reaches[name]
            start = base
            for low, high, y0, y1 in bands:
                if low - 2.0 < reach[1] and reach[0] < high + 2.0:
                    start = max(start, y1)
                    self.shields.append((y1 + SHIELD / 2, low, high))
            y = start + SHIELD + SHIELD_SPACE if start > base else start
            for plate in dict.fromkeys(ride.values()):
                riders = sorted((net for net in ride if ride[net] == plate), key=rank)
                # A plate reaches as far as its riders, so no rider runs on over the bare substrate
                low = min(spans[net][0] for net in (rename(plate), *map(rename, riders)))
                high = max(spans[net][1] for net in (rename(plate), *map(rename, riders)))
                bottom, y = y, y + GUARD_OFFSET
                self.tracks[rename(plate)] = (y, GATE_TRACK, low, high)
                self.guards.append((rename(plate), y, low - 0.5, high + 0.5))
                for net in riders:
                    y += RIDER_PITCH
                    self.tracks[rename(net)] = (y, GATE_TRACK, spans[rename(net)][0] - 0.5, spans[rename(net)][1] + 0.5)
                    self.upper.add(rename(net))
                y += RIDER_PITCH
                self.guards.append((rename(plate), y, low - 0.5, high + 0.5))
                y += GUARD_OFFSET
                self.plates.append((rename(plate), bottom, y, low - 0.5, high + 0.5, name))
                self.shields.append((y + SHIELD_SPACE + SHIELD / 2, *reach))
                y += 2 * SHIELD_SPACE + SHIELD
            for net in sorted((n for n in joining if n.startswith(name + ".") and n not in self.tracks), key=lambda n: rank(n.split(".")[-1])):
                width = WIDE_TRACK if net in self.wide else SIGNAL_TRACK
                self.tracks[net] = (y + width / 2, width, spans[net][0] - 0.5, spans[net][1] + 0.5)
                self.upper.add(net)
                y += width + TRACK_SPACE
            levels = []
            for net in (net for net in local if net.startswith(name + ".")):
                for level in levels:
                    if all(spans[other][1] + 2.0 < spans[net][0] for other in level):
                        level.append(net)
                        break
                else:
                    levels.append([net])
            for level in levels:
                width = max(TRACK_WIDTH.get(net, SIGNAL_TRACK) for net in level)
                for net in level:
                    low, high = spans[net]
                    self.tracks[net] = (y + width / 2, width, low - 0.5, high + 0.5)
                y += width + TRACK_SPACE
            bands.append((*reach, start, y))
        y = max([base] + [band[3] for band in bands])
        stray = [net for net in local if net not in self.tracks]
        if stray:
            raise ValueError(f"nets of no cell: {', '.join(stray)}")

        for net in [*sorted(n for n in spans if n in row_ports), *sorted(n for n in spans if n in self.shared)]:
            width = TRACK_WIDTH.get(net, SIGNAL_TRACK)
            self.tracks[net] = (y + width / 2, width, -0.5, self.width + 0.5)
            y += width + TRACK_SPACE
        for net, (x, edge) in sorted(self.exits.items()):
            self.exits[net] = (x, self.tracks[net][0], y + SIGNAL_TRACK / 2, edge)
            y += SIGNAL_TRACK + TRACK_SPACE
        self.top = y - TRACK_SPACE


def draw_core(core_path, switch_path):
    canvas = Canvas()
    switch_ports, devices = switch_devices(switch_path)
    ports, rows = core_rows(core_path, switch_ports)
    outputs = [cell[1]["out"] for row in rows for cell in row]
    inputs = {cell[1]["in"] for row in rows for cell in row}
    per_row = [{cell[1][p] for cell in row for p in switch_ports} - set(outputs) - inputs for row in rows]
    shared = set.intersection(*per_row)
    split = sorted((d for d in devices if d.name in SPLIT_ORDER), key=lambda d: SPLIT_ORDER.index(d.name))
    signal_order = list(dict.fromkeys(net for d in split for net in (d.nets[1], *d.nets[::2]) if net not in switch_ports))
    # A replica's gate rides on its switch's plate, so a replica strapped elsewhere keeps the same drawing
    sources = {d.name: d.nets[2] for d in split}
    ride = {d.nets[1]: sources[REPLICA_OF.get(d.name, d.name)] for d in split if d.nets[1] not in switch_ports}
    rails = {net: (1 - 2 * index) * 2.0 for index, net in enumerate(dict.fromkeys(outputs))}
    risers = {net: -2.0 - index * (RISER + 0.8) for index, net in enumerate(sorted(shared))}
    top = canvas.top
    def drawn(layer, x0, y0, x1, y1):
        left, bottom = snap(min(x0, x1)), snap(min(y0, y1))
        top.shapes(canvas.index[layer]).insert(db.DBox(left, bottom, left + snap(abs(x1 - x0)), bottom + snap(abs(y1 - y0))))

    def region(x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        return db.Region(box.to_itype(canvas.layout.dbu))

    def via_up(x, y, metal4):
        drawn("via2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        if metal4:
            drawn("metal3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
            drawn("via3", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    label = lambda text, x, y: top.shapes(canvas.index["metal3_label"]).insert(db.DText(text, snap(x), snap(y)))
    ends = {}

    for number, cells in enumerate(rows):
        row = Row(canvas, cells, devices, shared, set(outputs), ride)
        row.assign_tracks(inputs, set(outputs), per_row[number] - shared, signal_order, ride)
        shield = cells[0][1]["vss"]
        sign = 1 if number == 0 else -1
        offset = 2.0 + RAIL / 2 + 1.5 - row.bottom
        place = lambda y: sign * (y + offset)
        for layer, x0, y0, x1, y1 in row.boxes:
            drawn(layer, x0, place(y0), x1, place(y1))
        for cell, trans in row.cells:
            flip = db.DTrans(db.DTrans.M0, db.DVector(0, 0)) if sign < 0 else db.DTrans()
            top.insert(db.DCellInstArray(cell.cell_index(), flip * db.DTrans(db.DVector(0, offset)) * trans))

        # Straps from the pads up to the tracks or down to the output rails
        holes = {}
        for net, x, y0, y1 in row.straps:
            if net in rails:
                end = rails[net] * sign - offset
                drawn("metal2", x - STRAP / 2, place(y1), x + STRAP / 2, place(end - 0.145))
                drawn("via2", x - VIA / 2, place(end - VIA / 2), x + VIA / 2, place(end + VIA / 2))
                continue
            y, width, _, _ = row.tracks[net]
            drawn("metal2", x - STRAP / 2, place(y0), x + STRAP / 2, place(y + 0.145))
            via_up(x, place(y), net in row.upper)
            if net in row.upper:
                holes.setdefault(net, []).append((x, y))

        # Tracks, with shared nets run out to their risers on the left. The nets riding on the plates run
        # on Metal4, and each plate is cut open around their vias.
        for net, (y, width, low, high) in row.tracks.items():
            if net in shared:
                low = risers[net] - RISER / 2 - 0.1
                ends.setdefault(net, []).append(place(y))
                drawn("via3", risers[net] - VIA / 2, place(y) - VIA / 2, risers[net] + VIA / 2, place(y) + VIA / 2)
            if net not in {plate[0] for plate in row.plates}:
                drawn("metal4" if net in row.upper else "metal3", low, place(y - width / 2), high, place(y + width / 2))
            if net in ports and net not in row.exits and (net not in shared or number == 0):
                label(net, high - 0.3 if high >= row.width and low > 0.0 else low + 0.3, place(y))
        for net, bottom, plate_top, low, high, _ in row.plates:
            plate = region(low, place(bottom), high, place(plate_top))
            for x, y in (point for points in holes.values() for point in points):
                if bottom < y < plate_top:
                    plate -= region(x - HOLE / 2, place(y) - HOLE / 2, x + HOLE / 2, place(y) + HOLE / 2)
            top.shapes(canvas.index["metal3"]).insert(plate)
        # The straps of a cell whose plates lie further out cross the lower cells' plates over floors of their own
        for net, left, right, ties in row.floors:
            first = min(plate[1] for plate in row.plates if plate[5] == next(owner for plate_net, *_, owner in row.plates if plate_net == net))
            if first - row.ring_top - 2 * FLOOR_GAP > 1.0:
                drawn("metal1", left, place(row.ring_top + FLOOR_GAP), right, place(first - FLOOR_GAP))
                for x in ties:
                    y = (row.ring_top + first) / 2
                    drawn("via1", x - VIA / 2, place(y) - VIA / 2, x + VIA / 2, place(y) + VIA / 2)
        # Shields, opened where the straps of an outer cell's riders pass under them
        for y, left, right in dict.fromkeys(row.shields):
            line = region(left, place(y - SHIELD / 2), right, place(y + SHIELD / 2))
            vias = [x for strap_net, x, _, _ in row.straps if strap_net == shield and left + 0.5 < x < right - 0.5]
            if not vias:
                raise ValueError(f"no {shield} strap reaches the shield at {y:.2f} um")
            for x, rider_y in (point for points in holes.values() for point in points):
                if rider_y > y and all(abs(x - other) > 1.2 for other in vias):
                    line -= region(x - 0.5, place(y - SHIELD), x + 0.5, place(y + SHIELD))
            for layer in ("metal3", "metal4"):
                top.shapes(canvas.index[layer]).insert(line)
            for x in vias:
                via_up(x, place(y), True)
        # Inputs that leave over the other cell, on Metal2 under its plates
        for net, (x, plate_y, y, edge) in row.exits.items():
            drawn("metal2", x - STRAP / 2, place(plate_y), x + STRAP / 2, place(y + 0.145))
            via_up(x, place(y), False)
            outward = 1 if edge > x else -1
            drawn("metal3", x - 0.4 * outward, place(y - SIGNAL_TRACK / 2), edge + 0.5 * outward, place(y + SIGNAL_TRACK / 2))
            label(net, edge - 0.3 * outward, place(y))
        for net, y, low, high in row.guards:
            drawn("metal4", low, place(y) - GATE_TRACK / 2, high, place(y) + GATE_TRACK / 2)
            vias = [x for strap_net, x, _, _ in row.straps if strap_net == net]
            for x in vias or [low + 1.0, high - 1.0]:
                drawn("via3", x - VIA / 2, place(y) - VIA / 2, x + VIA / 2, place(y) + VIA / 2)
        core_width = row.width

    for net, x in risers.items():
        drawn("metal4", x - RISER / 2, min(ends[net]) - 0.3, x + RISER / 2, max(ends[net]) + 0.3)
    for net, y in rails.items():
        drawn("metal3", -0.5, y - RAIL / 2, core_width + 0.5, y + RAIL / 2)
        label(net, 0.0, y)
    return canvas




def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build/gds/abemux_core.gds"))
    parser.add_argument("--png", default=str(ROOT / "doc/abemux_core_layout.png"))
    args = parser.parse_args()
    canvas = draw_core(ROOT / "spice/abemux_core.spice", ROOT / "spice/abemux_tswitch.spice")
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(args.gds)
    box = canvas.top.dbbox()
    print(f"{args.gds}: {box.width():.1f} x {box.height():.1f} um")
    if args.png:
        write_png(args.gds, args.png, box)


if __name__ == "__main__":
    main()
