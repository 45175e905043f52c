"""Helpers shared by the core's layout scripts: kit PCells, plain boxes, via stacks and port labels."""

import math
import sys
from pathlib import Path

import pya

LIBRARY = "SG13_dev"
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126}
GRID = 0.005


def um(value):
    """A SPICE length in metres as a PCell string in um, on the 5 nm grid."""
    microns = float(value) * 1e6
    steps = round(microns / GRID)
    if abs(steps * GRID - microns) > 1e-6:
        sys.exit(f"{microns:.4f} um is off the 5 nm grid; round it in the schematic")
    return f"{steps * GRID:.3f}u"


def read_devices(netlist):
    """Instances of a schematic netlist as {name: (nodes, model, {param: value})}."""
    path = Path(netlist)
    if not path.is_file():
        sys.exit(f"{netlist}: not found; run make netlist first")
    devices = {}
    for line in path.read_text().splitlines():
        if not line[:1].upper() == "X":
            continue
        words = line.split()
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        devices[words[0][1:].upper()] = (plain[:-1], plain[-1], params)
    if not devices:
        sys.exit(f"{netlist}: no instances")
    return devices


class Device:
    """A placed PCell and its pin boxes in the top cell's um."""

    def __init__(self, cell, trans):
        self.cell = cell
        self.trans = trans
        self.box = cell.dbbox().transformed(trans)

    def pins(self, metal, kind=2):
        """Pin boxes of one metal, ordered as drawn in the PCell (bottom to top, then left to right)."""
        layout = self.cell.layout()
        index = layout.find_layer(METALS[metal], kind)
        if index is None:
            return []
        boxes = [shape.dbbox() for shape in self.cell.each_shape(index)]
        if not boxes:
            region = pya.Region(self.cell.begin_shapes_rec(index)).merged()
            boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
        boxes.sort(key=lambda box: (round(box.center().y, 3), round(box.center().x, 3)))
        return [box.transformed(self.trans) for box in boxes]


class Block:
    def __init__(self, name, netlist):
        self.name = name
        self.devices = read_devices(netlist)
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.placed = {}

    def params(self, name):
        """PCell parameters of a schematic instance, taken from its netlist line."""
        if name not in self.devices:
            sys.exit(f"{self.name}: no instance {name} in the schematic")
        _, model, values = self.devices[name]
        if model == "npn13G2":
            return "npn13G2", {"Nx": int(values.get("Nx", 1))}
        if model in ("rppd", "rsil"):
            return model, {"w": um(values["w"]), "l": um(values["l"]), "b": "0"}
        if model == "cap_cmim":
            return "cmim", {"w": um(values["w"]), "l": um(values["l"])}
        sys.exit(f"{self.name}: {name} is a {model}, which has no PCell here")

    def pcell(self, pcell, params):
        cell = self.layout.create_cell(pcell, LIBRARY, params)
        if cell is None:
            sys.exit(f"{pcell}: PCell not found in {LIBRARY}")
        return cell

    def place(self, name, angle=0, mirror=False, left=None, bottom=None, right=None, top=None,
              center_x=None, center_y=None):
        """Place a schematic instance so that its outline's chosen edges land at the given places."""
        pcell, params = self.params(name)
        device = self.put(pcell, params, angle, mirror, left, bottom, right, top, center_x, center_y)
        self.placed[name] = device
        return device

    def put(self, pcell, params, angle=0, mirror=False, left=None, bottom=None, right=None, top=None,
            center_x=None, center_y=None):
        cell = self.pcell(pcell, params)
        turn = pya.DCplxTrans(1.0, angle, mirror, 0.0, 0.0)
        outline = cell.dbbox().transformed(turn)
        dx = dy = 0.0
        if left is not None:
            dx = left - outline.left
        elif right is not None:
            dx = right - outline.right
        elif center_x is not None:
            dx = center_x - outline.center().x
        if bottom is not None:
            dy = bottom - outline.bottom
        elif top is not None:
            dy = top - outline.top
        elif center_y is not None:
            dy = center_y - outline.center().y
        dx, dy = snap(dx), snap(dy)
        trans = pya.DCplxTrans(1.0, angle, mirror, dx, dy)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return Device(cell, trans)

    def rect(self, metal, x1, y1, x2, y2, kind=0):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layout.layer(METALS[metal], kind)).insert(box)
        return box

    def via(self, x, y, bottom, top, columns=2, rows=2, top_columns=1, top_rows=1):
        """A kit via stack centred on (x, y), with its Via1 to Via4 and its TopVia1 arrays."""
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
                  "vt1_columns": top_columns, "vt1_rows": top_rows}
        cell = self.pcell("via_stack", params)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1.0, 0, False, snap(x), snap(y))))
        return cell.dbbox().transformed(pya.DTrans(snap(x), snap(y)))

    def via_fill(self, box, bottom, top):
        """A via stack with as many cuts on each level as fit in box, centred in it."""
        lower_top = "Metal5" if top == "TopMetal1" else top
        columns = self.most_cuts(box.width(), lambda n: {"b_layer": bottom, "t_layer": lower_top, "vn_columns": n})
        rows = self.most_cuts(box.height(), lambda n: {"b_layer": bottom, "t_layer": lower_top, "vn_rows": n},
                              height=True)
        top_columns = top_rows = 1
        if top == "TopMetal1":
            top_columns = self.most_cuts(box.width(), lambda n: {"b_layer": "Metal5", "t_layer": top,
                                                                 "vt1_columns": n})
            top_rows = self.most_cuts(box.height(), lambda n: {"b_layer": "Metal5", "t_layer": top, "vt1_rows": n},
                                      height=True)
        if bottom == lower_top:
            columns = rows = 1

        # the levels' enclosures differ, so the whole stack is checked and thinned until it fits
        def outline():
            return self.scratch.create_cell("via_stack", LIBRARY, {
                "b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
                "vt1_columns": top_columns, "vt1_rows": top_rows}).dbbox()

        while outline().width() > box.width() + 1e-6 and max(columns, top_columns) > 1:
            if columns > 1:
                columns -= 1
            if top_columns > 1 and outline().width() > box.width() + 1e-6:
                top_columns -= 1
        while outline().height() > box.height() + 1e-6 and max(rows, top_rows) > 1:
            if rows > 1:
                rows -= 1
            if top_rows > 1 and outline().height() > box.height() + 1e-6:
                top_rows -= 1
        center = box.center()
        return self.via(center.x, center.y, bottom, top, columns, rows, top_columns, top_rows)

    def most_cuts(self, span, params, height=False):
        """Largest cut count along one side whose via stack still fits in span (at least one)."""
        # trial stacks go into a scratch layout, so none is left in the block as a stray top cell
        if not hasattr(self, "scratch"):
            self.scratch = pya.Layout()
            self.scratch.technology_name = "sg13g2"
            self.scratch.dbu = self.layout.dbu
        count = 1
        while count < 200:
            cell = self.scratch.create_cell("via_stack", LIBRARY, params(count + 1))
            size = cell.dbbox().height() if height else cell.dbbox().width()
            if size > span + 1e-6:
                break
            count += 1
        return count

    def vias(self, x1, x2, y, bottom, top, pitch=2.0):
        """Via stacks spread along x from x1 to x2."""
        count = max(1, int(math.floor((x2 - x1) / pitch)) + 1)
        step = (x2 - x1) / max(1, count - 1)
        for index in range(count):
            self.via(x1 + index * step if count > 1 else (x1 + x2) / 2, y, bottom, top)

    def label(self, net, metal, x, y, size=0.5):
        """A port: text on the metal's text layer over a small box on its pin layer."""
        half = size / 2
        self.rect(metal, x - half, y - half, x + half, y + half, kind=2)
        self.text(net, metal, x, y)

    def text(self, net, metal, x, y):
        """A net name on the metal's text layer with no pin box, so that it stays an inner net.

        Magic extracts no wire resistance on an unlabelled net that joins npn13G2 terminals, so
        each inner net that a path is measured on carries its schematic name this way.
        """
        text = pya.DText(net, pya.DTrans(snap(x), snap(y)))
        self.top.shapes(self.layout.layer(METALS[metal], 25)).insert(text)

    def ptaps(self, x1, x2, y):
        """A row of substrate ties along a Metal1 VSS bar at height y."""
        cell = self.pcell("ptap1", {})
        size = cell.dbbox()
        pitch = 2.0
        count = max(1, int((x2 - x1 - size.width()) // pitch) + 1)
        for index in range(count):
            x = snap(x1 + index * pitch - size.left)
            self.top.insert(pya.DCellInstArray(cell.cell_index(),
                                               pya.DTrans(x, snap(y - size.center().y))))
        self.rect("Metal1", x1, y - 0.35, x1 + (count - 1) * pitch + size.width(), y + 0.35)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        missing = sorted(set(self.devices) - set(self.placed))
        if missing:
            sys.exit(f"{self.name}: instances not drawn: {', '.join(missing)}")
        self.layout.write(str(path))
        print(f"{path}: {self.top.dbbox().width():.1f} x {self.top.dbbox().height():.1f} um")


def snap(value):
    return round(value / GRID) * GRID


def netlist_path(cell):
    root = Path(__file__).resolve().parent.parent
    return root / "build" / "xschem" / f"{cell}.spice", root / "build" / "gds" / f"{cell}.gds"

