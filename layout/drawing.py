"""Drawing steps shared by the block scripts: the kit's devices and cells, via stacks, labels and pictures."""

import os
import re
import sys
import tempfile
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
KLAYOUT_PYTHON = KIT / "libs.tech/klayout/python"
sys.path += [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api/source/python")]
sys.modules["pya"] = db

# The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder and deletes
# them once imported, so two drawings at once can delete each other's. Each import gets a folder of its own.
with tempfile.TemporaryDirectory(prefix="abemux_pycells_") as folder:
    tempfile.tempdir = folder
    import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev
tempfile.tempdir = None

STANDARD_CELLS = KIT / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "nwell": (31, 0), "substrate": (40, 0), "tgo": (44, 0), "metal3_label": (30, 25),
}
PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV",
          "rppd": "rppd", "cap_cmim": "cmim"}
PASSIVES = {"rppd", "cap_cmim"}

# Metals from the bottom, each with the via that leads up from it and its label layer
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIA_ABOVE = {"metal1": "via1", "metal2": "via2", "metal3": "via3", "metal4": "via4"}
LABEL_LAYERS = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25), "metal5": (67, 25)}

VIA = 0.19
VIA_SPACE = 0.22


def snap(value):
    return round(value / 0.005) * 0.005


def micron(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    match = re.fullmatch(r"([\d.eE+-]+)([unm]?)", text)
    if not match:
        raise ValueError(f"size {text!r} is not in um")
    return float(match[1]) * scale.get(match[2], 1e6)


def read_subckt(path, name):
    """Ports and elements (name, nodes, model, parameters) of one subcircuit of a hand-written netlist."""
    lines, inside, ports, elements = [], False, None, []
    for raw in Path(path).read_text().splitlines():
        raw = raw.split(";")[0].strip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw and not raw.startswith("*"):
            lines.append(raw)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            inside, ports = True, words[2:]
        elif inside and words[0].lower() == ".ends":
            return ports, elements
        elif inside:
            if words[0][0].lower() != "x":
                raise ValueError(f"{path}: {words[0]} is no device the layout draws")
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            elements.append((words[0].lower(), nodes[:-1], nodes[-1], params))
    raise ValueError(f"{path} has no .subckt {name}")


class Drawing:
    """A top cell in um, with the kit's PCells and standard cells placed into it."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*number) for layer, number in LAYERS.items()}
        self.variants = {}
        self.library = None

    def layer(self, name):
        if name not in self.index:
            self.index[name] = self.layout.layer(*LABEL_LAYERS[name.removesuffix("_label")]) \
                if name.endswith("_label") else None
            if self.index[name] is None:
                raise KeyError(f"no layer {name}")
        return self.index[name]

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit has no PCell {name}")
            self.variants[key] = cell
        return self.variants[key]

    def standard_cell(self, name):
        """A cell of the kit's standard cell library, copied in once."""
        if self.layout.has_cell(name):
            return self.layout.cell(name)
        if self.library is None:
            self.library = db.Layout()
            self.library.read(str(STANDARD_CELLS))
        source = self.library.cell(name)
        if source is None:
            raise RuntimeError(f"the kit has no standard cell {name}")
        target = self.layout.create_cell(name)
        target.copy_tree(source)
        return target

    def place(self, cell, x, y, rotation=0, mirror=False):
        """An instance at (x, y) um, turned by a multiple of 90 degrees and mirrored about the x axis first."""
        trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return trans

    def device(self, model, x, y, rotation=0, mirror=False, **sizes):
        """A kit device by its model name, sizes as numbers in um (ng, b as counts)."""
        params = {key: (f"{value:g}u" if key in ("w", "l") else str(value)) for key, value in sizes.items()}
        cell = self.pcell(PCELLS.get(model, model), params)
        return cell, self.place(cell, x, y, rotation, mirror)

    def shapes_of(self, cell, layer, trans):
        """Merged shapes of a placed cell on one layer, as boxes in um, left to right."""
        region = db.Region(cell.begin_shapes_rec(self.layer(layer))).merged()
        boxes = [polygon.bbox().to_dtype(self.layout.dbu).transformed(trans) for polygon in region.each()]
        return sorted(boxes, key=lambda box: (round(box.left, 3), round(box.bottom, 3)))

    def box(self, layer, x0, y0, x1, y1):
        left, bottom = snap(min(x0, x1)), snap(min(y0, y1))
        shape = db.DBox(left, bottom, left + snap(abs(x1 - x0)), bottom + snap(abs(y1 - y0)))
        self.top.shapes(self.layer(layer)).insert(shape)

    def via_stack(self, x, y, lower, upper, columns=1, rows=1):
        """Vias from one metal up to another, centred on (x, y), with a landing on every metal between."""
        first, last = METALS.index(lower), METALS.index(upper)
        pitch = VIA + VIA_SPACE
        half_x = (columns * pitch - VIA_SPACE) / 2
        half_y = (rows * pitch - VIA_SPACE) / 2
        # An enclosure of 0.05 um on every side covers each via rule from Metal1 to Metal5, and a landing at
        # least 0.39 um square meets the metals' minimum area.
        land_x, land_y = max(half_x + 0.05, 0.195), max(half_y + 0.05, 0.195)
        for metal in METALS[first:last + 1]:
            self.box(metal, x - land_x, y - land_y, x + land_x, y + land_y)
        for metal in METALS[first:last]:
            for column in range(columns):
                for row in range(rows):
                    left = x - half_x + column * pitch
                    bottom = y - half_y + row * pitch
                    self.box(VIA_ABOVE[metal], left, bottom, left + VIA, bottom + VIA)

    def label(self, net, metal, x, y):
        """A pin's label on its metal, in the top cell."""
        self.top.shapes(self.layer(metal + "_label")).insert(db.DText(net, snap(x), snap(y)))

    def write(self, gds):
        Path(gds).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(gds))
        return self.top.dbbox()


def write_png(gds, png, box, width=1200):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(str(png), width, round(width * (box.height() + 4) / (box.width() + 4)))
