"""Finger arrays from pattern strings"""

import math
import re
from dataclasses import dataclass

from . import mos, route, tech
from .cell import Box, DrawError, Finger
from .tech import Rule

SOURCE = "S"
DUMMY = "."

# A break costs far more than a drain beside a dummy, so the diffusion breaks only where sharing fails.
BREAK_COST = 100
SD_WIDTH = Rule.licon + 2 * max(Rule.licon_to_gate, Rule.diff_over_licon)
GATE_STRAP_BOTTOM = -1200
GATE_STRAP_HALF = 255
STRAP_GAP = 600                 # diffusion top to the first strap
STRAP_SPACE = 500
TAP_ROW_GAP = 400               # diffusion top to the body tap row
TAP_ROW_WIDTH = 410
STRIPE_SPACE = 280
MIN_STRIPE = 260
MIN_STRAP = 1000
STRIPE_VIA_INSET = 85
STRAP_VIA_INSET = 100
VIA1_PITCH = 500
VIA2_PITCH = 400
VIA3_PITCH = 800
PATTERN = re.compile(r"^[A-Z]+$")


def check_length(name, value_um):
    """Convert a parameter in um to nm, refusing a value that is not a length on the grid by name."""
    if not isinstance(value_um, (int, float)) or isinstance(value_um, bool) or not math.isfinite(value_um):
        raise DrawError(f"{name} = {value_um!r} is not a length in um")
    try:
        return tech.nm(value_um)
    except ValueError:
        raise DrawError(f"{name} = {value_um} um is off the {tech.GRID_NM} nm grid") from None


def check_size(kind, width_um, length_um):
    """Refuse a finger that the kit's model does not cover, by name; return width and length in nm."""
    model = tech.DEVICES[check_kind(kind)]
    sizes = []
    for name, value_um, (low, high) in (("width", width_um, tech.MODEL_WIDTH),
                                         ("length", length_um, tech.MODEL_LENGTH)):
        value = check_length(name, value_um)
        if not low <= value <= high:
            raise DrawError(f"{name} = {value_um} um is outside the {low / 1000:g} to {high / 1000:g} um "
                            f"that the kit's {model} model covers")
        sizes.append(value)
    return tuple(sizes)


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
    centre: int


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
    letters = sorted({key for key in fingers if key != DUMMY})
    if not letters:
        raise DrawError("fingers = 0: the pattern has no active finger")
    for letter in letters:
        if letter not in nets:
            raise DrawError(f"pattern letter {letter} has no drain net")
    net_of = lambda key: source if key == SOURCE else nets[key]

    # one stripe width for the row, and breaks wide enough that stripes keep it
    stripe_width = (SD_WIDTH + length - STRIPE_SPACE) // 10 * 10
    if stripe_width < MIN_STRIPE:
        raise DrawError(f"stripe width under {MIN_STRIPE / 1000} um: the row is too tight for via1")
    gap = max(Rule.mv_diff_space, stripe_width + STRIPE_SPACE - SD_WIDTH)

    # place regions and gates along x
    sides = assign_regions(fingers)
    regions, gates, islands = [], [], []
    x = 0
    for index, (key, (left, right, broken)) in enumerate(zip(fingers, sides)):
        if index == 0 or broken:
            x += gap if broken else 0
            islands.append([x, x])
            regions.append(Region(left, x, x + SD_WIDTH // 2))
            x += SD_WIDTH
        gates.append(Gate(key, x, len(regions) - 1, len(regions)))
        x += length
        regions.append(Region(right, x, x + SD_WIDTH // 2))
        x += SD_WIDTH
        islands[-1][1] = x

    # strap heights from the current-density rule
    currents = currents or {}
    counts = {letter: fingers.count(letter) for letter in letters}
    strap_current = {SOURCE: sum(currents.get(letter, 0.0) for letter in letters),
                     **{letter: currents.get(letter, 0.0) for letter in letters}}
    strap_density = tech.CURRENT_DENSITY_MA_PER_UM["met3"] + tech.CURRENT_DENSITY_MA_PER_UM["met4"]
    heights = {key: max(MIN_STRAP, tech.up(math.ceil(current / strap_density * 1000)))
               for key, current in strap_current.items()}

    # per-stripe current against the current-density rule
    stripe_density = tech.CURRENT_DENSITY_MA_PER_UM["met1"] + tech.CURRENT_DENSITY_MA_PER_UM["met2"]
    loads = [0.0] * len(regions)
    for gate_ in gates:
        if gate_.key != DUMMY:
            for side in (gate_.left, gate_.right):
                loads[side] += currents.get(gate_.key, 0.0) / counts[gate_.key]
    capacity = stripe_density * stripe_width / 1000
    for load in loads:
        if load > capacity + 1e-9:
            raise DrawError(f"stripe current {load:.4f} mA over {capacity:.4f} mA: finger width too large "
                            "for the current-density rule")

    # diffusion
    mos.draw_diffusion(cell, kind, islands, width)

    # gates, with dummies tied to the source
    ties = {}
    middle = (regions[0].centre + regions[-1].centre) // 2
    for gate_ in gates:
        centre = mos.gate_centre(gate_.x0, length)
        if gate_.key == DUMMY:
            beside = [side for side in (gate_.left, gate_.right) if regions[side].key == SOURCE]
            if not beside:
                raise DrawError("a dummy finger has no source region beside it")
            outer = max(beside, key=lambda side: abs(regions[side].centre - middle))
            ties[outer] = centre
        mos.draw_gate(cell, gate_.x0, length, width, gate if gate_.key != DUMMY else source)
        nets_beside = sorted((net_of(regions[side].key) for side in (gate_.left, gate_.right)),
                             key=lambda net: net == source)
        cell.device(Finger(kind, width, length, nets_beside[0], gate if gate_.key != DUMMY else source,
                           nets_beside[1], bulk))
    active = [gate_.x0 for gate_ in gates if gate_.key != DUMMY]
    mos.draw_gate_bar(cell, active[0], active[-1], length, gate)
    mos.draw_npc(cell, mos.gate_centre(gates[0].x0, length), mos.gate_centre(gates[-1].x0, length))
    strap = Box(mos.gate_centre(active[0], length) - GATE_STRAP_HALF, GATE_STRAP_BOTTOM,
                mos.gate_centre(active[-1], length) + GATE_STRAP_HALF, mos.BAR_TOP)
    route.stack(cell, strap, "met1", "met3", gate, pitch={"via1": VIA1_PITCH, "via2": VIA2_PITCH})
    cell.pin(gate, "met3", strap)

    # body tap row above the fingers, joined to the guard ring later
    cell.tap_rows.append((width + TAP_ROW_GAP, width + TAP_ROW_GAP + TAP_ROW_WIDTH))

    # straps above the row, source first and the largest drain outermost
    order = [SOURCE] + sorted(letters, key=lambda letter: (counts[letter], letter))
    strap_boxes = {}
    y = width + STRAP_GAP
    row_x0 = regions[0].centre - stripe_width // 2
    row_x1 = regions[-1].centre + stripe_width // 2
    for key in order:
        box = Box(row_x0, y, row_x1, y + heights[key])
        strap_boxes[key] = box
        route.stack(cell, box, "met3", "met4", net_of(key), pitch={"via3": VIA3_PITCH})
        cell.pin(net_of(key), "met4", box)
        y = box.y1 + STRAP_SPACE

    # source and drain stripes on metal 1 and 2, up to their own strap
    for index, region in enumerate(regions):
        net = net_of(region.key)
        span = mos.draw_contacts(cell, region.centre, width, net, to_bar=index in ties)
        if index in ties:
            mos.tie_dummy(cell, ties[index], region.centre, net)
        strap = strap_boxes[region.key]
        half = stripe_width // 2
        stripe = Box(region.centre - half, span.y0 - Rule.met1_over_mcon, region.centre + half, strap.y1)
        cell.add("met1", stripe, net)
        cell.add("met2", stripe, net)
        via = Rule.via["via1"] // 2
        route.cuts(cell, "via1", Box(region.centre - via, stripe.y0 + STRIPE_VIA_INSET, region.centre + via,
                                     stripe.y1 - STRIPE_VIA_INSET), pitch=VIA1_PITCH, net=net)
        via = Rule.via["via2"] // 2
        route.cuts(cell, "via2", Box(region.centre - via, strap.y0 + STRAP_VIA_INSET, region.centre + via,
                                     strap.y1 - STRAP_VIA_INSET), pitch=VIA2_PITCH, net=net)

    return cell.bbox()
