"""Cells and their views"""

import os
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import tech


class DrawError(ValueError):
    """A parameter or drawing that the library refuses."""


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise DrawError(f"empty box {self}")
        for value in (self.x0, self.y0, self.x1, self.y1):
            if value % tech.GRID_NM:
                raise DrawError(f"box {self} is off the {tech.GRID_NM} nm grid")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))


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
    nets: dict = field(default_factory=dict)
    pins: list = field(default_factory=list)
    fingers: list = field(default_factory=list)
    tap_rows: list = field(default_factory=list)

    def add(self, layer, box, net=None):
        if layer not in tech.LAYERS:
            raise DrawError(f"unknown layer {layer}")
        self.shapes.setdefault(layer, []).append(box)
        if net is not None:
            self.nets.setdefault(net, set()).add(layer)
        return box

    def pin(self, net, layer, box):
        self.add(layer, box, net)
        self.pins.append(Pin(net, layer, box))

    def device(self, finger):
        self.fingers.append(finger)

    def place(self, child, dx=0, dy=0, nets=None):
        """Copy a child cell's drawing and devices into this cell, renaming its nets."""
        nets = nets or {}
        rename = lambda net: nets.get(net, net)
        for layer, boxes in child.shapes.items():
            for box in boxes:
                self.shapes.setdefault(layer, []).append(box.moved(dx, dy))
        for net, layers in child.nets.items():
            self.nets.setdefault(rename(net), set()).update(layers)
        self.tap_rows += [(y0 + dy, y1 + dy) for y0, y1 in child.tap_rows]
        for finger in child.fingers:
            self.fingers.append(Finger(finger.kind, finger.width, finger.length, rename(finger.drain),
                                       rename(finger.gate), rename(finger.source), rename(finger.bulk)))

    def normalise(self):
        """Move the drawing so that its bounding box starts at the origin."""
        origin = self.bbox()
        for layer, boxes in self.shapes.items():
            self.shapes[layer] = [box.moved(-origin.x0, -origin.y0) for box in boxes]
        for pin in self.pins:
            pin.box = pin.box.moved(-origin.x0, -origin.y0)

    def bbox(self):
        boxes = [box for boxes in self.shapes.values() for box in boxes]
        if not boxes:
            raise DrawError(f"cell {self.name} has no drawing")
        result = boxes[0]
        for box in boxes[1:]:
            result = result.union(box)
        return result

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
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def layout(self):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(self.name)
        for layer in sorted(self.shapes):
            number, datatype = tech.LAYERS[layer]
            index = layout.layer(number, datatype)
            region = db.Region()
            for box in self.shapes[layer]:
                region.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
            top.shapes(index).insert(region.merged())
        for pin in self.pins:
            number, _ = tech.LAYERS[pin.layer]
            box = pin.box
            top.shapes(layout.layer(number, tech.PIN_DATATYPE)).insert(db.Box(box.x0, box.y0, box.x1, box.y1))
            centre = db.Trans((box.x0 + box.x1) // 2, (box.y0 + box.y1) // 2)
            top.shapes(layout.layer(number, tech.LABEL_DATATYPE)).insert(db.Text(pin.net, centre))
        return layout

    def lef(self):
        bbox = self.bbox()
        def um(value):
            return f"{value / 1000:.3f}"
        def rect(box):
            return (f"RECT {um(box.x0 - bbox.x0)} {um(box.y0 - bbox.y0)} "
                    f"{um(box.x1 - bbox.x0)} {um(box.y1 - bbox.y0)} ;")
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
                    lines += [f"      LAYER {tech.LEF_NAMES[pin.layer]} ;", f"        {rect(pin.box)}"]
                    pinned.setdefault(pin.layer, []).append(pin.box)
            lines += ["    END", f"  END {port}"]
        lines.append("  OBS")
        for layer in tech.METALS:
            region = db.Region()
            for box in self.shapes.get(layer, []):
                region.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
            for box in pinned.get(layer, []):
                region -= db.Region(db.Box(box.x0, box.y0, box.x1, box.y1))
            if region.is_empty():
                continue
            lines.append(f"    LAYER {tech.LEF_NAMES[layer]} ;")
            for polygon in region.merged().each():
                for part in polygon.decompose_trapezoids():
                    b = part.bbox()
                    lines.append(f"      {rect(Box(b.left, b.bottom, b.right, b.top))}")
        lines += ["  END", f"END {self.name}", "", "END LIBRARY"]
        return "\n".join(lines) + "\n"

    def write(self, root):
        """Write GDS, SPICE and LEF under root, all or none."""
        self.check()
        self.normalise()
        root = Path(root)
        spice = self.spice()
        lef = self.lef()
        layout = self.layout()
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
