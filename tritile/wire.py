"""Wires and via stacks"""

import math
from dataclasses import dataclass, field

import klayout.db as db

from . import route, tech
from .cell import Box, DrawError, Pin
from .route import check_metal, um
from .tech import Rule

BENDS = ("hv", "vh")


@dataclass
class Drawn:
    """Boxes drawn per layer, cuts placed per via and the box at each end of a wire."""
    net: str
    boxes: dict = field(default_factory=dict)
    cuts: dict = field(default_factory=dict)
    ends: list = field(default_factory=list)

    def add(self, cell, layer, box):
        cell.add(layer, box, self.net)
        self.boxes.setdefault(layer, []).append(box)

    def take(self, other):
        for layer, boxes in other.boxes.items():
            self.boxes.setdefault(layer, []).extend(boxes)
        for cut, count in other.cuts.items():
            self.cuts[cut] = self.cuts.get(cut, 0) + count


def between(first, second):
    """Metals from the lower of two to the upper, both included."""
    lower, upper = sorted((route.STACK.index(first), route.STACK.index(second)))
    return route.STACK[lower:upper + 1]


def snap(value):
    return value // tech.GRID_NM * tech.GRID_NM


def centre(box):
    return snap((box.x0 + box.x1) // 2), snap((box.y0 + box.y1) // 2)


def square(x, y, side):
    x0, y0 = snap(x - side // 2), snap(y - side // 2)
    return Box(x0, y0, x0 + side, y0 + side)


def inside(box, outer):
    return outer.x0 <= box.x0 and outer.y0 <= box.y0 and box.x1 <= outer.x1 and box.y1 <= outer.y1


def check_current(current, net):
    if current is None:
        return
    if not isinstance(current, (int, float)) or isinstance(current, bool) or not math.isfinite(current) \
            or current < 0:
        raise DrawError(f"net {net}: current = {current!r} is not a current in mA")


def check_width(layer, width, net):
    if not isinstance(width, int) or isinstance(width, bool) or width % tech.GRID_NM:
        raise DrawError(f"net {net}: width = {width!r} is not a length in nm on the {tech.GRID_NM} nm grid")
    if width < Rule.metal_width[layer]:
        raise DrawError(f"net {net}: width {um(width)} um on {layer} under the minimum of "
                        f"{um(Rule.metal_width[layer])} um ({Rule.metal_width_rule[layer]})")


def check_stack(box, bottom, top, net, current=None):
    """Refuse a via stack that does not fit its box, leaves a metal between under its minimum area or
    carries more than its cuts' rating; return its metals and the cuts of each via."""
    check_metal(bottom, net)
    check_metal(top, net)
    if not isinstance(box, Box):
        raise DrawError(f"net {net}: {box!r} is not a box")
    if bottom == top:
        raise DrawError(f"net {net}: a via stack needs two metals, and both ends are on {bottom}")
    lower, upper = sorted((bottom, top), key=route.STACK.index)
    layers, areas = route.stack_areas(box, lower, upper, net)

    # check each via's current
    counts = {}
    for via, area in areas.items():
        counts[via] = route.fits(via, area)
        rating = counts[via] * tech.CUT_CURRENT_MA[via]
        if current is not None and current > rating + 1e-9:
            raise DrawError(f"net {net}: {current:g} mA over the {rating:g} mA that {counts[via]} {via} cuts carry "
                            f"({tech.CUT_CURRENT_MA[via]:g} mA each) in a box of {um(box.width)} x "
                            f"{um(box.height)} um")

    # Only the metals between the ends stand alone; the end metals join what the stack connects.
    for layer in layers[1:-1]:
        if box.width * box.height < Rule.metal_area[layer]:
            raise DrawError(f"net {net}: a box of {um(box.width)} x {um(box.height)} um on {layer} is under its "
                            f"minimum area of {Rule.metal_area[layer] / 1e6:g} um2 ({Rule.metal_area_rule[layer]})")
    return layers, counts


def via(cell, box, bottom, top, net, current=None):
    """Fill a box with a via stack between metals bottom and top, in either order, with the box drawn on
    every metal from one to the other; with a current in mA, refuse cuts that do not carry it. The end
    metals are not held to their minimum area, because each joins the metal that the stack lands on."""
    check_current(current, net)
    layers, _ = check_stack(box, bottom, top, net, current)
    drawn = Drawn(net)
    drawn.cuts = route.stack(cell, box, layers[0], layers[-1], net)
    drawn.boxes = {layer: [box] for layer in layers}
    return drawn


def end_box(pin, layer, width, net):
    """Box at the centre of a pin where a wire lands: the wire's own width, or enough for the via stack
    down or up to the pin and for the minimum area of every metal between, inside the pin."""
    side = width
    layers = between(pin.layer, layer)
    for lower, upper in zip(layers, layers[1:]):
        side = max(side, route.landing(route.VIA_BETWEEN[(lower, upper)]))
    for middle in layers[1:-1]:
        side = max(side, math.isqrt(Rule.metal_area[middle] - 1) + 1)
    side = tech.up(side)
    x, y = centre(pin.box)
    box = square(x, y, side).union(square(x, y, width))
    if not inside(box, pin.box):
        raise DrawError(f"net {net}: a landing of {um(box.width)} x {um(box.height)} um at the centre of the "
                        f"{pin.layer} pin of {um(pin.box.width)} x {um(pin.box.height)} um does not fit inside it")
    return box


def wire(cell, start, end, layer, width, net=None, current=None, bend="hv"):
    """Draw a wire of width nm on metal layer from the centre of pin start to the centre of pin end, with
    one turn (bend "hv" runs along x first, "vh" along y first) and a via stack at each end from the pin's
    metal; with a current in mA, refuse a wire or a via that does not carry it. Return what was drawn.
    The path is not checked against other metal, so the caller chooses a clear layer and bend."""
    for name, pin in (("start", start), ("end", end)):
        if not isinstance(pin, Pin):
            raise DrawError(f"{name} = {pin!r} is not a pin")
    if net is None:
        if start.net != end.net:
            raise DrawError(f"start pin on net {start.net} and end pin on net {end.net}: a wire joins one net")
        net = start.net
    check_metal(layer, net)
    check_metal(start.layer, net)
    check_metal(end.layer, net)
    if bend not in BENDS:
        raise DrawError(f"net {net}: bend = {bend!r} is not one of {', '.join(BENDS)}")
    check_width(layer, width, net)
    check_current(current, net)

    # check the width against the current density
    if current is not None:
        if layer not in tech.CURRENT_DENSITY_MA_PER_UM:
            raise DrawError(f"net {net}: {layer} has no current density rating for {current:g} mA")
        density = tech.CURRENT_DENSITY_MA_PER_UM[layer]
        capacity = density * width / 1000
        if current > capacity + 1e-9:
            raise DrawError(f"net {net}: {current:g} mA over the {capacity:g} mA that {um(width)} um of {layer} "
                            f"carries ({density:g} mA/um)")

    # check the ends and their via stacks before anything is drawn
    ends, stacks = [], []
    for pin in (start, end):
        box = end_box(pin, layer, width, net)
        ends.append(box)
        if pin.layer != layer:
            check_stack(box, pin.layer, layer, net, current)
            stacks.append((box, pin.layer))

    # join the ends through the corner, each leg the union of the squares at its ends
    (x0, y0), (x1, y1) = centre(start.box), centre(end.box)
    first, last = square(x0, y0, width), square(x1, y1, width)
    corner = square(x1, y0, width) if bend == "hv" else square(x0, y1, width)
    legs = [leg for leg in (first.union(corner), corner.union(last)) if leg != corner] or [corner]

    # check the wire's metal, with any pin on it, against the minimum area
    region = db.Region()
    for box in legs + ends + [pin.box for pin in (start, end) if pin.layer == layer]:
        region.insert(db.Box(*box))
    area = region.merged().area()
    if area < Rule.metal_area[layer]:
        raise DrawError(f"net {net}: {area / 1e6:g} um2 of {layer} is under its minimum area of "
                        f"{Rule.metal_area[layer] / 1e6:g} um2 ({Rule.metal_area_rule[layer]})")

    # draw the stacks, then the legs
    drawn = Drawn(net, ends=ends)
    for box, pin_layer in stacks:
        drawn.take(via(cell, box, pin_layer, layer, net, current))
    for leg in legs:
        drawn.add(cell, layer, leg)
    return drawn
