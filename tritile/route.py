"""Straps, via stacks and pins"""

from . import tech
from .cell import CutArray, DrawError
from .tech import Rule

# size and spacing of each cut layer
CUTS = {
    "licon": (Rule.licon, Rule.licon_space),
    "mcon": (Rule.mcon, Rule.mcon_space),
    "via1": (Rule.via["via1"], Rule.via_space["via1"]),
    "via2": (Rule.via["via2"], Rule.via_space["via2"]),
    "via3": (Rule.via["via3"], Rule.via_space["via3"]),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
VIA_BETWEEN = {("li", "met1"): "mcon", ("met1", "met2"): "via1",
               ("met2", "met3"): "via2", ("met3", "met4"): "via3"}


def positions(start, stop, size, pitch):
    """Lower edge of the first of a centred run of cuts in [start, stop] at the given pitch, and their count."""
    count = (stop - start - size) // pitch + 1
    if count < 1:
        return start, 0
    used = (count - 1) * pitch + size
    return start + ((stop - start - used) // 2 // tech.GRID_NM) * tech.GRID_NM, count


def um(value_nm):
    return f"{value_nm / 1000:g}"


def grid(cut, area, pitch=None):
    """Size, pitch, first corner and counts of the cuts of one kind that fill an area."""
    if cut not in CUTS:
        raise DrawError(f"{cut!r} is not a cut layer ({', '.join(CUTS)})")
    size, space = CUTS[cut]
    pitch = pitch or size + space
    if pitch < size + space:
        raise DrawError(f"{cut} pitch {pitch} under the rule")
    x, nx = positions(area.x0, area.x1, size, pitch)
    y, ny = positions(area.y0, area.y1, size, pitch)
    return size, pitch, x, y, nx, ny


def fits(cut, area, pitch=None):
    """Number of cuts of one kind that fit in an area, which may be none."""
    _, _, _, _, nx, ny = grid(cut, area, pitch)
    return nx * ny


def cuts(cell, cut, area, pitch=None, net=None):
    """Fill an area with cuts of one kind and return how many were placed; refuse an area that holds none."""
    size, pitch, x, y, nx, ny = grid(cut, area, pitch)
    if not nx or not ny:
        raise DrawError(f"net {net}: no {cut} fits in {um(area.width)} x {um(area.height)} um "
                        f"(one cut is {um(size)} um)")
    cell.add_cuts(cut, CutArray(x, y, size, pitch, pitch, nx, ny), net)
    return nx * ny


def inset(via):
    """Edge of a via box to its first cut: the larger of the two metals' enclosures."""
    return tech.up(max(Rule.via_enclosure.get(via, (Rule.met1_over_mcon, 0))))


def landing(via):
    """Side of the smallest box that holds one via and its enclosures."""
    return CUTS[via][0] + 2 * inset(via)


def check_metal(layer, net):
    if layer not in STACK:
        raise DrawError(f"net {net}: {layer!r} is not a metal ({', '.join(STACK)})")
    return layer


def stack_areas(box, bottom, top, net):
    """Metals of a stack from bottom up to top, and the area of each via in a box; refuse a via that does
    not fit."""
    check_metal(bottom, net)
    check_metal(top, net)
    layers = STACK[STACK.index(bottom):STACK.index(top) + 1]
    if len(layers) < 2:
        raise DrawError(f"net {net}: no via stack from {bottom} up to {top}")
    areas = {}
    for lower, upper in zip(layers, layers[1:]):
        via = VIA_BETWEEN[(lower, upper)]
        if min(box.width, box.height) < landing(via):
            raise DrawError(f"net {net}: no {via} fits in a box of {um(box.width)} x {um(box.height)} um "
                            f"(one cut and its enclosure take {um(landing(via))} um)")
        areas[via] = box.grow(-inset(via))
    return layers, areas


def stack(cell, box, bottom, top, net, pitch=None):
    """Draw a box on every metal from bottom to top, joined by vias between each pair; return the count of
    each via. Every via is checked before anything is drawn."""
    layers, areas = stack_areas(box, bottom, top, net)
    for layer in layers:
        cell.add(layer, box, net)
    return {via: cuts(cell, via, area, pitch.get(via) if isinstance(pitch, dict) else pitch, net)
            for via, area in areas.items()}
