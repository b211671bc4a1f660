"""Finger arrays from pattern strings"""

import math
import re
from dataclasses import dataclass

from . import route, tech
from .cell import Box, Cell, DrawError, Finger
from .tech import Rule

SOURCE = "S"
DUMMY = "."
BREAK_COST = 100
SD_WIDTH = 290                  # contact region between gates
BAR_TOP = -300                  # gate poly bar, below the diffusion
BAR_BOTTOM = -630
GATE_STRAP_BOTTOM = -1200
STRAP_GAP = 600                 # diffusion top to the first strap
TAP_ROW_GAP = 400               # diffusion top to the body tap row
TAP_ROW_WIDTH = 410
STRAP_SPACE = 500
STRIPE_SPACE = 280
MIN_STRAP = 1000
VIA1_PITCH = 500
VIA3_PITCH = 800
PATTERN = re.compile(r"^[A-Z]+$")


def check_length(name, value_um, minimum_um=None):
    """Convert a parameter in um to nm, refusing off-grid or small values by name."""
    if not isinstance(value_um, (int, float)) or isinstance(value_um, bool) or not math.isfinite(value_um):
        raise DrawError(f"{name} = {value_um!r} is not a length in um")
    try:
        value = tech.nm(value_um)
    except ValueError:
        raise DrawError(f"{name} = {value_um} um is off the {tech.GRID_NM} nm grid") from None
    if minimum_um is not None and value < tech.nm(minimum_um):
        raise DrawError(f"{name} = {value_um} um is under the minimum of {minimum_um} um")
    return value


def check_kind(kind):
    if kind not in tech.DEVICES:
        raise DrawError(f"kind = {kind!r} is not a device of this library ({', '.join(tech.DEVICES)})")
    return kind


def check_pattern(pattern):
    if not isinstance(pattern, str) or not PATTERN.match(pattern):
        raise DrawError(f"pattern = {pattern!r} must be one capital letter per finger")
    return pattern


@dataclass
class Region:
    key: str            # SOURCE or a device letter
    x0: int
    centre: int = 0
    stripe: int = 0


@dataclass
class Gate:
    key: str            # a device letter or DUMMY
    x0: int
    left: int           # index of the region on each side
    right: int


def assign_regions(fingers):
    """Choose source or drain for every diffusion region, breaking the diffusion where no choice works."""
    letters = sorted({key for key in fingers if key != DUMMY})
    options = [SOURCE] + letters
    best = []
    for index, key in enumerate(fingers):
        if key == DUMMY:
            pairs = [(left, right, (left != SOURCE) + (right != SOURCE)) for left in options for right in options]
        else:
            pairs = [(SOURCE, key, 0), (key, SOURCE, 0)]
        column = {}
        for left, right, cost in pairs:
            if index == 0:
                candidate = (cost, None, left, False)
            else:
                candidate = None
                for previous, (previous_cost, _, _, _) in best[-1].items():
                    joined = previous == left
                    total = previous_cost + cost + (0 if joined else BREAK_COST)
                    if candidate is None or total < candidate[0]:
                        candidate = (total, previous, left, not joined)
            if right not in column or candidate[0] < column[right][0]:
                column[right] = candidate
        best.append(column)

    # walk back
    state = min(best[-1], key=lambda key: (best[-1][key][0], options.index(key)))
    sides = []
    for index in range(len(fingers) - 1, -1, -1):
        _, previous, left, broken = best[index][state]
        sides.append((left, state, broken))
        state = previous
    sides.reverse()
    return sides


def draw_row(cell, kind, width, length, fingers, nets, gate, source, bulk, currents=None):
    """Draw one row of fingers with its straps; return the box of everything drawn."""
    sides = assign_regions(fingers)
    regions, gates = [], []
    x = 0
    for index, (key, (left, right, broken)) in enumerate(zip(fingers, sides)):
        if index == 0 or broken:
            if broken:
                x += Rule.mv_diff_space
            regions.append(Region(left, x))
            x += SD_WIDTH
        gates.append(Gate(key, x, len(regions) - 1, len(regions)))
        x += length
        regions.append(Region(right, x))
        x += SD_WIDTH
    islands = []
    for index, region in enumerate(regions):
        if index == 0 or region.x0 != regions[index - 1].x0 + SD_WIDTH + length:
            islands.append([region.x0, region.x0 + SD_WIDTH])
        else:
            islands[-1][1] = region.x0 + SD_WIDTH

    # stripe widths
    pitch = SD_WIDTH + length
    default_stripe = (pitch - STRIPE_SPACE) // 10 * 10
    for index, region in enumerate(regions):
        region.centre = region.x0 + SD_WIDTH // 2
        room = [default_stripe]
        if index:
            room.append(region.centre - regions[index - 1].centre - STRIPE_SPACE)
        if index + 1 < len(regions):
            room.append(regions[index + 1].x0 + SD_WIDTH // 2 - region.centre - STRIPE_SPACE)
        region.stripe = min(room) // 10 * 10
        if region.stripe < 260:
            raise DrawError("stripe width under 0.26 um: the row is too tight for via1")

    # currents and strap heights
    letters = sorted({key for key in fingers if key != DUMMY})
    currents = currents or {}
    for letter in letters:
        if letter not in nets:
            raise DrawError(f"pattern letter {letter} has no drain net")
    counts = {letter: fingers.count(letter) for letter in letters}
    total = sum(currents.get(letter, 0.0) for letter in letters)
    strap_current = {SOURCE: total, **{letter: currents.get(letter, 0.0) for letter in letters}}
    heights = {}
    for key, current in strap_current.items():
        density = tech.CURRENT_DENSITY_MA_PER_UM["met3"] + tech.CURRENT_DENSITY_MA_PER_UM["met4"]
        heights[key] = max(MIN_STRAP, tech.up(math.ceil(current / density * 1000)))

    # per-stripe current against the current-density rule
    stripe_density = tech.CURRENT_DENSITY_MA_PER_UM["met1"] + tech.CURRENT_DENSITY_MA_PER_UM["met2"]
    for index, region in enumerate(regions):
        load = 0.0
        for gate_ in gates:
            if gate_.key != DUMMY and index in (gate_.left, gate_.right):
                if region.key in (SOURCE, gate_.key):
                    load += currents.get(gate_.key, 0.0) / counts[gate_.key]
        capacity = stripe_density * region.stripe / 1000
        if load > capacity + 1e-9:
            raise DrawError(f"stripe current {load:.3f} mA over {capacity:.3f} mA: finger width too large "
                            "for the current-density rule")

    # diffusion and implants
    implant = "psdm" if kind == "pfet" else "nsdm"
    for x0, x1 in islands:
        island = Box(x0, 0, x1, width)
        cell.add("diff", island)
        cell.add(implant, island.grow(Rule.implant_over_diff))
        if kind == "nfet":
            cell.add("hvntm", island.grow(Rule.hvntm_over_ndiff))

    # gates
    poly_top = width + Rule.poly_over_gate
    licon_y0 = BAR_BOTTOM + Rule.poly_over_licon
    licon_box = lambda centre: Box(centre - Rule.licon // 2, licon_y0, centre + Rule.licon // 2, licon_y0 + Rule.licon)
    active = [gate_ for gate_ in gates if gate_.key != DUMMY]
    if not active:
        raise DrawError("fingers = 0: the pattern has no active finger")
    for gate_ in gates:
        cell.add("poly", Box(gate_.x0, BAR_BOTTOM, gate_.x0 + length, poly_top))
        centre = gate_.x0 + length // 2
        net = gate if gate_.key != DUMMY else source
        cell.add("licon", licon_box(centre), net)
        left, right = (source if regions[side].key == SOURCE else nets[regions[side].key]
                       for side in (gate_.left, gate_.right))
        if left == source:
            left, right = right, left
        cell.device(Finger(kind, width, length, left, net, right, bulk))
    first, last = active[0], active[-1]
    bar = Box(first.x0, BAR_BOTTOM, last.x0 + length, BAR_TOP)
    cell.add("poly", bar)
    cell.add("npc", Box(gates[0].x0 + length // 2 - Rule.licon // 2 - Rule.npc_over_licon,
                        licon_y0 - Rule.npc_over_licon,
                        gates[-1].x0 + length // 2 + Rule.licon // 2 + Rule.npc_over_licon,
                        licon_y0 + Rule.licon + Rule.npc_over_licon))
    first_centre, last_centre = first.x0 + length // 2, last.x0 + length // 2
    cell.add("li", Box(first_centre - Rule.licon // 2, BAR_BOTTOM, last_centre + Rule.licon // 2, BAR_TOP), gate)
    route.cuts(cell, "mcon", Box(first_centre - Rule.licon // 2, licon_y0, last_centre + Rule.licon // 2,
                                 licon_y0 + Rule.licon), net=gate)
    strap = Box(first_centre - 255, GATE_STRAP_BOTTOM, last_centre + 255, BAR_TOP)
    route.stack(cell, strap, "met1", "met3", gate, pitch={"via1": VIA1_PITCH, "via2": 400})
    cell.pin(gate, "met3", strap)

    # body tap row above the fingers, joined to the guard ring later
    cell.tap_rows.append((width + TAP_ROW_GAP, width + TAP_ROW_GAP + TAP_ROW_WIDTH))

    # straps above the row, source first
    order = [SOURCE] + sorted(letters, key=lambda letter: (counts[letter], letter))
    strap_boxes = {}
    y = width + STRAP_GAP
    row_x0 = regions[0].centre - regions[0].stripe // 2
    row_x1 = regions[-1].centre + regions[-1].stripe // 2
    for key in order:
        box = Box(row_x0, y, row_x1, y + heights[key])
        strap_boxes[key] = box
        net = source if key == SOURCE else nets[key]
        route.stack(cell, box, "met3", "met4", net, pitch={"via3": VIA3_PITCH})
        cell.pin(net, "met4", box)
        y = box.y1 + STRAP_SPACE

    # source and drain stripes
    for index, region in enumerate(regions):
        net = source if region.key == SOURCE else nets[region.key]
        centre, half = region.centre, region.stripe // 2
        contacts = Box(centre - Rule.licon // 2, Rule.diff_over_licon, centre + Rule.licon // 2,
                       width - Rule.diff_over_licon)
        count = route.cuts(cell, "licon", contacts, net=net)
        if not count:
            raise DrawError(f"width = {width / 1000} um leaves no room for a contact")
        li_box = contacts.grow(0, Rule.li_over_licon)
        dummy_side = [gate_ for gate_ in gates if gate_.key == DUMMY and index in (gate_.left, gate_.right)]
        if dummy_side and region.key == SOURCE:
            li_box = Box(li_box.x0, BAR_BOTTOM, li_box.x1, li_box.y1)
        cell.add("li", li_box, net)
        route.cuts(cell, "mcon", contacts, net=net)
        top = strap_boxes[region.key].y1
        stripe = Box(centre - half, contacts.y0 - Rule.li_over_licon - Rule.met1_over_mcon, centre + half, top)
        cell.add("met1", stripe, net)
        cell.add("met2", stripe, net)
        route.cuts(cell, "via1", Box(centre - 75, stripe.y0 + 85, centre + 75, top - 85), pitch=VIA1_PITCH, net=net)
        strap = strap_boxes[region.key]
        route.cuts(cell, "via2", Box(centre - 100, strap.y0 + 100, centre + 100, strap.y1 - 100), pitch=400, net=net)

    # dummy gates tied to the source
    for gate_ in gates:
        if gate_.key != DUMMY:
            continue
        sides = [index for index in (gate_.left, gate_.right) if regions[index].key == SOURCE]
        if not sides:
            raise DrawError("a dummy finger has no source region beside it")
        centre = gate_.x0 + length // 2
        region = regions[sides[0]]
        x0, x1 = sorted((centre, region.centre))
        cell.add("li", Box(x0 - Rule.licon // 2, BAR_BOTTOM, x1 + Rule.licon // 2, BAR_TOP), source)

    return cell.bbox()
