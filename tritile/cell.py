"""Cells and their views"""

import os
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import tech


class DrawError(ValueError):
    """A parameter or drawing that the library refuses."""


class Box(tuple):
    """A rectangle in nm, x0 < x1 and y0 < y1, on the grid."""
    __slots__ = ()

    def __new__(cls, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise DrawError(f"empty box {(x0, y0, x1, y1)}")
        if x0 % tech.GRID_NM or y0 % tech.GRID_NM or x1 % tech.GRID_NM or y1 % tech.GRID_NM:
            raise DrawError(f"box {(x0, y0, x1, y1)} is off the {tech.GRID_NM} nm grid")
        return tuple.__new__(cls, (x0, y0, x1, y1))

    def __repr__(self):
        return f"Box{tuple(self)}"

    x0 = property(lambda self: self[0])
    y0 = property(lambda self: self[1])
    x1 = property(lambda self: self[2])
    y1 = property(lambda self: self[3])

    @property
    def width(self):
        return self[2] - self[0]

    @property
    def height(self):
        return self[3] - self[1]

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self[0] - dx, self[1] - dy, self[2] + dx, self[3] + dy)

    def moved(self, dx, dy):
        return Box(self[0] + dx, self[1] + dy, self[2] + dx, self[3] + dy)

    def flipped(self):
        """Mirror image about the x axis."""
        return Box(self[0], -self[3], self[2], -self[1])

    def union(self, other):
        return Box(min(self[0], other[0]), min(self[1], other[1]), max(self[2], other[2]), max(self[3], other[3]))


@dataclass(frozen=True)
class CutArray:
    """A regular array of square cuts, nx by ny, from the lower left corner of the first."""
    x0: int
    y0: int
    size: int
    pitch_x: int
    pitch_y: int
    nx: int
    ny: int

    @property
    def box(self):
        return Box(self.x0, self.y0, self.x0 + (self.nx - 1) * self.pitch_x + self.size,
                   self.y0 + (self.ny - 1) * self.pitch_y + self.size)

    def moved(self, dx, dy):
        return CutArray(self.x0 + dx, self.y0 + dy, self.size, self.pitch_x, self.pitch_y, self.nx, self.ny)

    def flipped(self):
        """Mirror image about the x axis."""
        return CutArray(self.x0, -(self.y0 + (self.ny - 1) * self.pitch_y + self.size), self.size,
                        self.pitch_x, self.pitch_y, self.nx, self.ny)


@dataclass
class Finger:
    """One gate of one device, with the nets on its terminals."""
    kind: str
    width: int
    length: int
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass
class Pin:
    net: str
    layer: str
    box: Box


@dataclass
class Cell:
    name: str
    ports: list
    shapes: dict = field(default_factory=dict)
    cuts: dict = field(default_factory=dict)
    nets: dict = field(default_factory=dict)
    pins: list = field(default_factory=list)
    fingers: list = field(default_factory=list)
    tap_rows: list = field(default_factory=list)
    tap_contacts: list = field(default_factory=list)
    elements: list = field(default_factory=list)
    bounds: Box = None

    def grow_bounds(self, box):
        bounds = self.bounds
        if bounds is None:
            self.bounds = box
        elif box[0] < bounds[0] or box[1] < bounds[1] or box[2] > bounds[2] or box[3] > bounds[3]:
            self.bounds = bounds.union(box)

    def add(self, layer, box, net=None):
        if layer not in tech.LAYERS:
            raise DrawError(f"unknown layer {layer}")
        self.shapes.setdefault(layer, []).append(box)
        self.grow_bounds(box)
        if net is not None:
            self.nets.setdefault(net, set()).add(layer)
        return box

    def add_cuts(self, layer, array, net=None):
        if layer not in tech.LAYERS:
            raise DrawError(f"unknown layer {layer}")
        self.cuts.setdefault(layer, []).append(array)
        self.grow_bounds(array.box)
        if net is not None:
            self.nets.setdefault(net, set()).add(layer)
        return array

    def pin(self, net, layer, box):
        self.add(layer, box, net)
        self.pins.append(Pin(net, layer, box))

    def device(self, finger):
        self.fingers.append(finger)

    def place(self, child, dx=0, dy=0, nets=None, flip=False):
        """Copy a child cell's drawing and devices into this cell, mirrored about the x axis if flip, then
        moved, renaming its nets."""
        nets = nets or {}
        rename = lambda net: nets.get(net, net)
        if flip:
            moved = lambda item: item.flipped().moved(dx, dy)
        else:
            moved = (lambda item: item.moved(dx, dy)) if dx or dy else (lambda item: item)
        for layer, boxes in child.shapes.items():
            self.shapes.setdefault(layer, []).extend(map(moved, boxes))
        for layer, arrays in child.cuts.items():
            self.cuts.setdefault(layer, []).extend(map(moved, arrays))
        self.grow_bounds(moved(child.bbox()))
        for net, layers in child.nets.items():
            self.nets.setdefault(rename(net), set()).update(layers)
        for y0, y1 in child.tap_rows:
            band = moved(Box(0, y0, 5, y1))
            self.tap_rows.append((band.y0, band.y1))
        self.tap_contacts += [(kind, moved(box)) for kind, box in child.tap_contacts]
        for finger in child.fingers:
            self.fingers.append(Finger(finger.kind, finger.width, finger.length, rename(finger.drain),
                                       rename(finger.gate), rename(finger.source), rename(finger.bulk)))
        for model, terminals, parameters in child.elements:
            self.elements.append((model, [rename(net) for net in terminals], parameters))

    def normalise(self):
        """Move the drawing so that its bounding box starts at the origin."""
        origin = self.bbox()
        dx, dy = -origin.x0, -origin.y0
        if not dx and not dy:
            return
        for layer, boxes in self.shapes.items():
            self.shapes[layer] = [box.moved(dx, dy) for box in boxes]
        for layer, arrays in self.cuts.items():
            self.cuts[layer] = [array.moved(dx, dy) for array in arrays]
        for pin in self.pins:
            pin.box = pin.box.moved(dx, dy)
        self.tap_rows = [(y0 + dy, y1 + dy) for y0, y1 in self.tap_rows]
        self.tap_contacts = [(kind, box.moved(dx, dy)) for kind, box in self.tap_contacts]
        self.bounds = origin.moved(dx, dy)

    def bbox(self):
        if self.bounds is None:
            raise DrawError(f"cell {self.name} has no drawing")
        return self.bounds

    # checks before any view is written
    def check(self):
        pinned = {pin.net for pin in self.pins}
        for port in self.ports:
            if port not in pinned:
                raise DrawError(f"cell {self.name}: port {port} has no pin")
        for pin in self.pins:
            if pin.net not in self.ports:
                raise DrawError(f"cell {self.name}: pin {pin.net} is not a port")
        metal = {net for net, layers in self.nets.items() if layers & set(tech.METALS)}
        for model, terminals, _ in self.elements:
            for net in terminals:
                if net not in metal:
                    raise DrawError(f"cell {self.name}: net {net} of a {model} has no metal")
        for finger in self.fingers:
            for net in (finger.drain, finger.gate, finger.source, finger.bulk):
                if not net:
                    raise DrawError(f"cell {self.name}: a {finger.kind} terminal has no net")
                if net not in metal:
                    raise DrawError(f"cell {self.name}: net {net} has no metal")
        if len(set(self.ports)) != len(self.ports):
            raise DrawError(f"cell {self.name}: repeated port")

    # views
    def device_groups(self):
        """Fingers with equal terminals and size, in order of first appearance, with their count."""
        groups = {}
        for finger in self.fingers:
            key = (finger.kind, finger.width, finger.length, finger.drain, finger.gate,
                   finger.source, finger.bulk)
            groups[key] = groups.get(key, 0) + 1
        return groups

    def spice(self):
        lines = [f"* {self.name}, written by tritile from its description",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        # give mult along with m, because the kit scales mismatch by 1/sqrt(l*w*mult) and ignores m
        for index, (key, count) in enumerate(self.device_groups().items()):
            kind, width, length, drain, gate, source, bulk = key
            lines.append(f"X{index} {drain} {gate} {source} {bulk} {tech.DEVICES[kind]} "
                         f"W={width / 1000:g} L={length / 1000:g} nf=1 m={count} mult={count}")
        first = len(lines) - 2
        for index, (model, terminals, parameters) in enumerate(self.elements, first):
            lines.append(f"X{index} {' '.join(terminals)} {model} {parameters}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def regions(self):
        """The drawing of each layer, merged."""
        result = {}
        for layer, boxes in self.shapes.items():
            region = db.Region()
            for box in boxes:
                region.insert(db.Box(*box))
            result[layer] = region.merged()
        return result

    def layout(self, regions=None):
        regions = regions or self.regions()
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(self.name)
        for layer in sorted(regions):
            number, datatype = tech.LAYERS[layer]
            top.shapes(layout.layer(number, datatype)).insert(regions[layer])

        # place each cut array as one array instance of a cell that holds a single cut
        for layer in sorted(self.cuts):
            number, datatype = tech.LAYERS[layer]
            index = layout.layer(number, datatype)
            for size in sorted({array.size for array in self.cuts[layer]}):
                cut = layout.create_cell(f"{self.name}_{layer}_{size}")
                cut.shapes(index).insert(db.Box(0, 0, size, size))
                for array in self.cuts[layer]:
                    if array.size == size:
                        top.insert(db.CellInstArray(cut.cell_index(), db.Trans(array.x0, array.y0),
                                                    db.Vector(array.pitch_x, 0), db.Vector(0, array.pitch_y),
                                                    array.nx, array.ny))
        for pin in self.pins:
            number, _ = tech.LAYERS[pin.layer]
            box = pin.box
            top.shapes(layout.layer(number, tech.PIN_DATATYPE)).insert(db.Box(box.x0, box.y0, box.x1, box.y1))
            centre = db.Trans((box.x0 + box.x1) // 2, (box.y0 + box.y1) // 2)
            top.shapes(layout.layer(number, tech.LABEL_DATATYPE)).insert(db.Text(pin.net, centre))
        return layout

    def lef(self, regions=None):
        regions = regions or self.regions()
        bbox = self.bbox()
        def um(value):
            return f"{value / 1000:.3f}"
        def rect(x0, y0, x1, y1):
            return (f"RECT {(x0 - bbox.x0) / 1000:.3f} {(y0 - bbox.y0) / 1000:.3f} "
                    f"{(x1 - bbox.x0) / 1000:.3f} {(y1 - bbox.y0) / 1000:.3f} ;")
        lines = [f"# {self.name}, written by tritile from its description",
                 "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
                 f"MACRO {self.name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
                 f"  FOREIGN {self.name} 0 0 ;",
                 f"  SIZE {um(bbox.width)} BY {um(bbox.height)} ;"]
        pinned = {}
        for port in self.ports:
            lines += [f"  PIN {port}", "    DIRECTION INOUT ;", "    USE SIGNAL ;", "    PORT"]
            for pin in self.pins:
                if pin.net == port:
                    lines += [f"      LAYER {tech.LEF_NAMES[pin.layer]} ;", f"        {rect(*pin.box)}"]
                    pinned.setdefault(pin.layer, db.Region()).insert(db.Box(*pin.box))
            lines += ["    END", f"  END {port}"]
        lines.append("  OBS")
        for layer in tech.METALS:
            if layer not in regions:
                continue
            region = regions[layer] - pinned[layer] if layer in pinned else regions[layer]
            if region.is_empty():
                continue
            lines.append(f"    LAYER {tech.LEF_NAMES[layer]} ;")
            for polygon in region.merged().each():
                for part in polygon.decompose_trapezoids():
                    b = part.bbox()
                    lines.append(f"      {rect(b.left, b.bottom, b.right, b.top)}")
        lines += ["  END", f"END {self.name}", "", "END LIBRARY"]
        return "\n".join(lines) + "\n"

    def write(self, root):
        """Write GDS, SPICE and LEF under root, all or none."""
        self.check()
        self.normalise()
        root = Path(root)
        spice = self.spice()
        regions = self.regions()
        lef = self.lef(regions)
        layout = self.layout(regions)
        targets = {"gds": root / "gds" / f"{self.name}.gds",
                   "netlist": root / "netlist" / f"{self.name}.spice",
                   "lef": root / "lef" / f"{self.name}.lef"}
        staged = {}
        try:
            for view, target in targets.items():
                target.parent.mkdir(parents=True, exist_ok=True)
                handle, temporary = tempfile.mkstemp(prefix=f".{target.name}.", dir=target.parent)
                os.close(handle)
                staged[view] = temporary
                if view == "gds":
                    options = db.SaveLayoutOptions()
                    options.format = "GDS2"
                    options.gds2_write_timestamps = False
                    layout.write(temporary, options)
                else:
                    Path(temporary).write_text(spice if view == "netlist" else lef)
            for view, target in targets.items():
                os.replace(staged.pop(view), target)
        finally:
            for temporary in staged.values():
                if os.path.exists(temporary):
                    os.unlink(temporary)
        return targets
