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


def cuts(cell, cut, area, pitch=None, net=None):
    """Fill an area with cuts of one kind; return how many were placed."""
    size, space = CUTS[cut]
    pitch = pitch or size + space
    if pitch < size + space:
        raise DrawError(f"{cut} pitch {pitch} under the rule")
    x, nx = positions(area.x0, area.x1, size, pitch)
    y, ny = positions(area.y0, area.y1, size, pitch)
    if not nx or not ny:
        return 0
    cell.add_cuts(cut, CutArray(x, y, size, pitch, pitch, nx, ny), net)
    return nx * ny


def stack(cell, box, bottom, top, net, pitch=None):
    """Draw a box on every metal from bottom to top, joined by vias between each pair."""
    layers = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for layer in layers:
        cell.add(layer, box, net)
    for lower, upper in zip(layers, layers[1:]):
        via = VIA_BETWEEN[(lower, upper)]
        inset = tech.up(max(Rule.via_enclosure.get(via, (Rule.met1_over_mcon, 0))))
        area = box.grow(-inset)
        if area.width < CUTS[via][0] or area.height < CUTS[via][0]:
            raise DrawError(f"{net}: box too small for {via}")
        if not cuts(cell, via, area, pitch.get(via) if isinstance(pitch, dict) else pitch, net):
            raise DrawError(f"{net}: no {via} fits")
