"""Cells and their views"""

import hashlib
import os
import re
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


# Orientations of a placed cell: quarter turns counter-clockwise after an optional mirror about the x axis
ORIENTATIONS = {"R0": (0, False), "R90": (1, False), "R180": (2, False), "R270": (3, False),
                "MX": (0, True), "MXR90": (1, True), "MY": (2, True), "MYR90": (3, True)}
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


@dataclass(frozen=True)
class Transform:
    """Mirror about the x axis if asked, turn by quarter turns, then move."""
    turns: int = 0
    mirror: bool = False
    dx: int = 0
    dy: int = 0

    @classmethod
    def of(cls, orient, dx=0, dy=0):
        if orient not in ORIENTATIONS:
            raise DrawError(f"orientation {orient!r} is not one of {', '.join(ORIENTATIONS)}")
        turns, mirror = ORIENTATIONS[orient]
        return cls(turns, mirror, dx, dy)

    def point(self, x, y):
        if self.mirror:
            y = -y
        for _ in range(self.turns):
            x, y = -y, x
        return x + self.dx, y + self.dy

    def box(self, box):
        (x0, y0), (x1, y1) = self.point(box[0], box[1]), self.point(box[2], box[3])
        return Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def cuts(self, array):
        box = self.box(array.box)
        if self.turns % 2:
            return CutArray(box.x0, box.y0, array.size, array.pitch_y, array.pitch_x, array.ny, array.nx)
        return CutArray(box.x0, box.y0, array.size, array.pitch_x, array.pitch_y, array.nx, array.ny)

    def then(self, other):
        """This transform followed by other."""
        turns = other.turns + (-self.turns if other.mirror else self.turns)
        dx, dy = other.point(self.dx, self.dy)
        return Transform(turns % 4, self.mirror != other.mirror, dx, dy)

    def klayout(self):
        return db.Trans(self.turns, self.mirror, self.dx, self.dy)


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
    name: str = None


@dataclass
class Instance:
    """A cell placed in another, its ports joined to the parent's nets."""
    name: str
    cell: "Cell"
    transform: Transform
    nets: dict

    @property
    def pins(self):
        """The placed cell's pins, moved and turned as placed, each named INSTANCE.PORT and on its parent net."""
        return [Pin(self.nets[pin.net], pin.layer, self.transform.box(pin.box), f"{self.name}.{pin.net}")
                for pin in self.cell.pins]

    def pin(self, port, layer=None):
        """The largest pin of a port, on a layer if given."""
        found = [pin for pin in self.pins if pin.name == f"{self.name}.{port}" and layer in (None, pin.layer)]
        if not found:
            raise DrawError(f"instance {self.name} of {self.cell.name} has no pin {port}"
                            f"{f' on {layer}' if layer else ''}")
        return max(found, key=lambda pin: pin.box.width * pin.box.height)

    def bbox(self):
        return self.transform.box(self.cell.bbox())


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
    instances: list = field(default_factory=list)
    uses: dict = field(default_factory=dict)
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

    def use(self, port, use):
        """Mark a port as a supply (POWER or GROUND) for the LEF view."""
        if use not in ("POWER", "GROUND", "SIGNAL"):
            raise DrawError(f"cell {self.name}: use {use!r} of {port} is not POWER, GROUND or SIGNAL")
        self.uses[port] = use

    def paste(self, child, dx=0, dy=0, orient="R0", nets=None, pins=False):
        """Copy a child's drawing and devices into this cell, turned as orient and then moved, renaming its
        nets; with pins, its pins too. The child does not stay a cell of its own."""
        nets = nets or {}
        rename = lambda net: nets.get(net, net)
        transform = Transform.of(orient, dx, dy)
        if child.tap_rows and transform.turns % 2:
            raise DrawError(f"cell {child.name}: its tap rows run along x and cannot be turned")
        if child.instances:
            raise DrawError(f"cell {child.name} holds instances; place it instead of pasting it")
        for layer, boxes in child.shapes.items():
            self.shapes.setdefault(layer, []).extend(map(transform.box, boxes))
        for layer, arrays in child.cuts.items():
            self.cuts.setdefault(layer, []).extend(map(transform.cuts, arrays))
        self.grow_bounds(transform.box(child.bbox()))
        for net, layers in child.nets.items():
            self.nets.setdefault(rename(net), set()).update(layers)
        for y0, y1 in child.tap_rows:
            band = transform.box(Box(0, y0, 5, y1))
            self.tap_rows.append((band.y0, band.y1))
        self.tap_contacts += [(kind, transform.box(box)) for kind, box in child.tap_contacts]
        for finger in child.fingers:
            self.fingers.append(Finger(finger.kind, finger.width, finger.length, rename(finger.drain),
                                       rename(finger.gate), rename(finger.source), rename(finger.bulk)))
        for model, terminals, parameters in child.elements:
            self.elements.append((model, [rename(net) for net in terminals], parameters))
        if pins:
            self.pins += [Pin(rename(pin.net), pin.layer, transform.box(pin.box)) for pin in child.pins]

    def place(self, child, name, at=(0, 0), orient="R0", nets=None):
        """Place a child as an instance that stays a cell of its own, turned as orient, with the lower left
        corner of its bounding box at the point at, and every port joined to the parent net that nets names.
        Return the instance, whose pins wiring can start from."""
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise DrawError(f"cell {self.name}: instance name {name!r} must be a letter then letters, digits or _")
        if any(instance.name == name for instance in self.instances):
            raise DrawError(f"cell {self.name}: instance {name} placed twice")
        if child is self:
            raise DrawError(f"cell {self.name} cannot hold itself")
        child.check()
        nets = port_nets(f"cell {self.name}", name, child, nets or {})
        if (not isinstance(at, (tuple, list)) or len(at) != 2
                or any(not isinstance(value, int) or isinstance(value, bool) or value % tech.GRID_NM for value in at)):
            raise DrawError(f"cell {self.name}: instance {name} at {at!r} is not a point in nm on the "
                            f"{tech.GRID_NM} nm grid")
        turned = Transform.of(orient).box(child.bbox())
        transform = Transform.of(orient, at[0] - turned.x0, at[1] - turned.y0)
        instance = Instance(name, child, transform, nets)
        self.instances.append(instance)
        self.grow_bounds(instance.bbox())
        for pin in child.pins:
            self.nets.setdefault(nets[pin.net], set()).add(pin.layer)
        return instance

    def instance(self, name):
        for instance in self.instances:
            if instance.name == name:
                return instance
        raise DrawError(f"cell {self.name} has no instance {name}")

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

    def hierarchy(self):
        """This cell and every cell below it, children before parents, each name once."""
        return hierarchy([self])

    def digest(self):
        """A fingerprint of everything the views hold, in the cell's own frame."""
        dx, dy = self.origin()
        content = [self.name, list(self.ports), sorted(self.uses.items())]
        content.append(sorted((layer, sorted(tuple(box.moved(dx, dy)) for box in boxes))
                              for layer, boxes in self.shapes.items()))
        content.append(sorted((layer, sorted(tuple(vars(array.moved(dx, dy)).values()) for array in arrays))
                              for layer, arrays in self.cuts.items()))
        content.append(sorted((pin.net, pin.layer, tuple(pin.box.moved(dx, dy))) for pin in self.pins))
        content.append(self.spice_lines())
        content.append([(instance.name, instance.cell.digest(), self.gds_transform(instance))
                        for instance in self.instances])
        return hashlib.sha1(repr(content).encode()).hexdigest()

    def origin(self):
        """The move that puts the lower left corner of the bounding box at the origin in every view."""
        box = self.bbox()
        return -box.x0, -box.y0

    def gds_transform(self, instance):
        """An instance's transform between the two cells' views, each moved to its origin."""
        child_dx, child_dy = instance.cell.origin()
        dx, dy = self.origin()
        return Transform(0, False, -child_dx, -child_dy).then(instance.transform).then(Transform(0, False, dx, dy))

    def flat_shapes(self, layers):
        """Boxes of the given layers in this cell and every instance below it, in this cell's frame."""
        result = {layer: list(self.shapes.get(layer, [])) for layer in layers}
        for instance in self.instances:
            for layer, boxes in instance.cell.flat_shapes(layers).items():
                result[layer] += map(instance.transform.box, boxes)
        return result

    # views
    def device_groups(self):
        """Fingers with equal terminals and size, in order of first appearance, with their count."""
        groups = {}
        for finger in self.fingers:
            key = (finger.kind, finger.width, finger.length, finger.drain, finger.gate,
                   finger.source, finger.bulk)
            groups[key] = groups.get(key, 0) + 1
        return groups

    def spice_lines(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        # give mult along with m, because the kit scales mismatch by 1/sqrt(l*w*mult) and ignores m
        for index, (key, count) in enumerate(self.device_groups().items()):
            kind, width, length, drain, gate, source, bulk = key
            lines.append(f"X{index} {drain} {gate} {source} {bulk} {tech.DEVICES[kind]} "
                         f"W={width / 1000:g} L={length / 1000:g} nf=1 m={count} mult={count}")
        first = len(lines) - 1
        for index, (model, terminals, parameters) in enumerate(self.elements, first):
            lines.append(f"X{index} {' '.join(terminals)} {model} {parameters}")
        for instance in self.instances:
            nets = " ".join(instance.nets[port] for port in instance.cell.ports)
            lines.append(f"X{instance.name} {nets} {instance.cell.name}")
        lines.append(f".ends {self.name}")
        return lines

    def spice(self):
        """The cell's subcircuit, after those of the cells it holds."""
        lines = [f"* {self.name}, written by tritile from its description"]
        for cell in self.hierarchy()[:-1]:
            lines += cell.spice_lines() + [""]
        lines += self.spice_lines()
        return "\n".join(lines) + "\n"

    def regions(self, layers=None, flat=False):
        """The drawing of each layer, merged, in the cell's own frame; with flat, the instances' too."""
        dx, dy = self.origin()
        shapes = self.flat_shapes(layers or tech.LAYERS) if flat else self.shapes
        result = {}
        for layer, boxes in shapes.items():
            if layers is not None and layer not in layers or not boxes:
                continue
            region = db.Region()
            for box in boxes:
                region.insert(db.Box(*box.moved(dx, dy)))
            result[layer] = region.merged()
        return result

    def layout(self):
        """The cell as a GDS layout, each placed cell a cell of its own."""
        layout = db.Layout()
        layout.dbu = 0.001
        made = {}
        for cell in self.hierarchy():
            made[cell.name] = cell.draw_into(layout, made)
        return layout

    def draw_into(self, layout, made):
        def create(name):
            # KLayout renames a cell whose name is taken, which would part a label from its cell
            created = layout.create_cell(name)
            if created.name != name:
                raise DrawError(f"cell name {name} is both a cell and the cut cell of another")
            return created

        top = create(self.name)
        dx, dy = self.origin()
        regions = self.regions()
        for layer in sorted(regions):
            number, datatype = tech.LAYERS[layer]
            top.shapes(layout.layer(number, datatype)).insert(regions[layer])

        # place each cut array as one array instance of a cell that holds a single cut
        for layer in sorted(self.cuts):
            number, datatype = tech.LAYERS[layer]
            index = layout.layer(number, datatype)
            for size in sorted({array.size for array in self.cuts[layer]}):
                cut = create(f"{self.name}_{layer}_{size}")
                cut.shapes(index).insert(db.Box(0, 0, size, size))
                for array in self.cuts[layer]:
                    if array.size == size:
                        array = array.moved(dx, dy)
                        top.insert(db.CellInstArray(cut.cell_index(), db.Trans(array.x0, array.y0),
                                                    db.Vector(array.pitch_x, 0), db.Vector(0, array.pitch_y),
                                                    array.nx, array.ny))
        for instance in self.instances:
            child = made[instance.cell.name]
            top.insert(db.CellInstArray(child.cell_index(), self.gds_transform(instance).klayout()))
        for pin in self.pins:
            number, _ = tech.LAYERS[pin.layer]
            box = pin.box.moved(dx, dy)
            top.shapes(layout.layer(number, tech.PIN_DATATYPE)).insert(db.Box(box.x0, box.y0, box.x1, box.y1))
            centre = db.Trans((box.x0 + box.x1) // 2, (box.y0 + box.y1) // 2)
            top.shapes(layout.layer(number, tech.LABEL_DATATYPE)).insert(db.Text(pin.net, centre))
        return top

    def lef(self):
        """Abstract view: pins on their metal, every other metal of the cell and its instances as obstruction."""
        regions = self.regions(tech.METALS, flat=True)
        bbox = self.bbox()
        dx, dy = self.origin()
        def um(value):
            return f"{value / 1000:.3f}"
        def rect(x0, y0, x1, y1):
            return f"RECT {um(x0)} {um(y0)} {um(x1)} {um(y1)} ;"
        lines = [f"# {self.name}, written by tritile from its description",
                 "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
                 f"MACRO {self.name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
                 f"  FOREIGN {self.name} 0 0 ;",
                 f"  SIZE {um(bbox.width)} BY {um(bbox.height)} ;"]
        pinned = {}
        for port in self.ports:
            lines += [f"  PIN {port}", "    DIRECTION INOUT ;", f"    USE {self.uses.get(port, 'SIGNAL')} ;",
                      "    PORT"]
            for pin in self.pins:
                if pin.net == port:
                    box = pin.box.moved(dx, dy)
                    lines += [f"      LAYER {tech.LEF_NAMES[pin.layer]} ;", f"        {rect(*box)}"]
                    pinned.setdefault(pin.layer, db.Region()).insert(db.Box(*box))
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
        """Write GDS, SPICE and LEF under root, all or none. The cell itself is left as drawn."""
        for cell in self.hierarchy():
            cell.check()
        root = Path(root)
        spice, lef, layout = self.spice(), self.lef(), self.layout()
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        return write_files({"gds": (root / "gds" / f"{self.name}.gds", lambda path: layout.write(path, options)),
                            "netlist": (root / "netlist" / f"{self.name}.spice", spice),
                            "lef": (root / "lef" / f"{self.name}.lef", lef)})


def write_files(views):
    """Write each view, a text or a function that writes a path, to a temporary file beside its target, and
    rename them onto their targets only once all are written, so that a failed view leaves every target as it
    was and no temporary file behind. Return the targets by view."""
    staged = {}
    try:
        for view, (target, content) in views.items():
            target.parent.mkdir(parents=True, exist_ok=True)
            handle, temporary = tempfile.mkstemp(prefix=f".{target.name}.", dir=target.parent)
            os.close(handle)
            staged[view] = temporary
            if callable(content):
                content(temporary)
            else:
                Path(temporary).write_text(content)
        for view, (target, _) in views.items():
            os.replace(staged[view], target)
            del staged[view]
    finally:
        for temporary in staged.values():
            if os.path.exists(temporary):
                os.unlink(temporary)
    return {view: target for view, (target, _) in views.items()}


def hierarchy(roots):
    """Every cell of the roots and below them, children before parents, each name once. Two different
    drawings under one name are refused by name, and so are names that differ only in case, which SPICE
    reads as one."""
    found = {}

    def visit(cell, path):
        if cell.name in path:
            raise DrawError(f"cell {cell.name} holds itself through {' > '.join(path)}")
        for instance in cell.instances:
            visit(instance.cell, path + [cell.name])
        known = found.get(cell.name.lower())
        if known is None:
            found[cell.name.lower()] = cell
        elif known is not cell and (known.name != cell.name or known.digest() != cell.digest()):
            raise DrawError(f"two different cells are named {cell.name}"
                            f"{'' if known.name == cell.name else f' and {known.name}'}; a GDS or netlist "
                            "would merge them")

    for root in roots:
        visit(root, [])
    return list(found.values())


def port_nets(owner, name, cell, nets):
    """The nets of an instance in its cell's port order; refuse a port left without a net, a port that
    the cell lacks and a net that is no name."""
    if not isinstance(nets, dict):
        raise DrawError(f"{owner}: instance {name} of {cell.name} needs a net for each port, not {nets!r}")
    missing = [port for port in cell.ports if port not in nets]
    if missing:
        raise DrawError(f"{owner}: instance {name} of {cell.name} leaves ports {missing} without a net")
    unknown = [str(port) for port in nets if port not in cell.ports]
    if unknown:
        raise DrawError(f"{owner}: instance {name} of {cell.name} has no ports {unknown}")
    for port, net in nets.items():
        if not isinstance(net, str) or not NAME.fullmatch(net):
            raise DrawError(f"{owner}: net {net!r} of {name}.{port} is not a net name")
    return {port: nets[port] for port in cell.ports}
