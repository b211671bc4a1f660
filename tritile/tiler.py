"""Finger arrays from pattern strings"""

import math
import re
from dataclasses import dataclass

from . import mos, route, tech
from .cell import Box, Cell, DrawError, Finger, Transform
from .tech import Rule

SOURCE = "S"
DUMMY = "."

# A break costs far more than a drain beside a dummy, so the diffusion breaks only where sharing fails.
BREAK_COST = 100
SD_WIDTH = Rule.licon + 2 * max(Rule.licon_to_gate, Rule.diff_over_licon)
GATE_STRAP_BOTTOM = -1200
GATE_STRAP_HALF = 255
STRAP_SPACE = 500
TAP_ROW_GAP = 400               # diffusion top to the body tap row
TAP_ROW_WIDTH = 410
ROW_PITCH_GAP = 2 * TAP_ROW_GAP + TAP_ROW_WIDTH     # diffusion to diffusion across a shared tap row
SPINE_WIDTH = 510
SPINE_SPACE = 400
TAP_IMPLANT_CLEARANCE = 130
STRAP_CLEARANCE = 400           # metal 3 beside a strap wider than 3 um (m3.3cd)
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
    width: int = SD_WIDTH
    stripe: int = 0     # width of its stripe on metal 1 and 2
    butted: bool = False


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


@dataclass
class Plan:
    """Placement of one row's fingers along x."""
    fingers: str
    regions: list
    gates: list
    islands: list

    def taps(self):
        """Strips of body tap butted into the source regions, as x intervals."""
        middle = (mos.BUTTED_REGION - Rule.butted_tap) // 2
        return [(region.x0 + middle, region.x0 + middle + Rule.butted_tap) for region in self.regions if region.butted]


def stripe_of(region_width, length):
    """Stripe over a region that reaches half way over each gate beside it, less half the stripe space."""
    return (region_width + length - STRIPE_SPACE) // 10 * 10


def plan_row(fingers, length, butted=False):
    """Place the diffusion regions and gates of one row along x; with butted, every source region is wide
    enough for a body tap strip between the two gates beside it (poly.6)."""
    # stripes reach half way over each gate, and breaks are wide enough that stripes keep their space
    stripe_width = stripe_of(SD_WIDTH, length)
    if stripe_width < MIN_STRIPE:
        raise DrawError(f"stripe width under {MIN_STRIPE / 1000} um: the row is too tight for via1")
    gap = max(Rule.mv_diff_space, stripe_width + STRIPE_SPACE - SD_WIDTH)

    def region(key, x):
        tapped = butted and key == SOURCE
        width = mos.BUTTED_REGION if tapped else SD_WIDTH
        return Region(key, x, x + width // 2, width, stripe_of(width, length), tapped)

    sides = assign_regions(fingers)
    regions, gates, islands = [], [], []
    x = 0
    for index, (key, (left, right, broken)) in enumerate(zip(fingers, sides)):
        if index == 0 or broken:
            x += gap if broken else 0
            islands.append([x, x])
            regions.append(region(left, x))
            x += regions[-1].width
        gates.append(Gate(key, x, len(regions) - 1, len(regions)))
        x += length
        regions.append(region(right, x))
        x += regions[-1].width
        islands[-1][1] = x
    return Plan(fingers, regions, gates, islands)


def draw_fingers(cell, kind, width, length, plan, net_of, gate_of, bulk):
    """Draw one row in its own frame, gates toward y < 0: diffusion with any butted taps, gates with their
    contacts on the bar line, dummies tied to their source, and contacts in every region; return the
    contact spans."""
    regions, gates = plan.regions, plan.gates
    mos.draw_diffusion(cell, kind, plan.islands, width, plan.taps(), bulk)

    # gates, with dummies tied to the source region nearer the row's end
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
        mos.draw_gate(cell, gate_.x0, length, width, gate_of(gate_.key))
        nets_beside = sorted((net_of(regions[side].key) for side in (gate_.left, gate_.right)),
                             key=lambda net: net == net_of(SOURCE))
        cell.device(Finger(kind, width, length, nets_beside[0], gate_of(gate_.key), nets_beside[1], bulk))

    # contact columns
    spans = []
    for index, region in enumerate(regions):
        net = net_of(region.key)
        if region.butted:
            spans.append(mos.draw_butted_contacts(cell, kind, region.x0, width, net, to_bar=index in ties))
        else:
            spans.append(mos.draw_contacts(cell, region.centre, width, net, to_bar=index in ties))
        if index in ties:
            mos.tie_dummy(cell, ties[index], region.centre, net)
    return spans


def strap_heights(currents, letters, source_key=SOURCE):
    """Height of each strap on metal 3 and 4 from the current it carries."""
    density = tech.CURRENT_DENSITY_MA_PER_UM["met3"] + tech.CURRENT_DENSITY_MA_PER_UM["met4"]
    carried = {source_key: sum(currents.get(letter, 0.0) for letter in letters),
               **{letter: currents.get(letter, 0.0) for letter in letters}}
    return {key: max(MIN_STRAP, tech.up(math.ceil(current / density * 1000))) for key, current in carried.items()}


def region_loads(plan, currents, rows=1):
    """Current of every region of one row, in mA, from the currents of its devices spread over the rows."""
    counts = {}
    for gate_ in plan.gates:
        if gate_.key != DUMMY:
            counts[gate_.key] = counts.get(gate_.key, 0) + 1
    loads = [0.0] * len(plan.regions)
    for gate_ in plan.gates:
        if gate_.key != DUMMY:
            for side in (gate_.left, gate_.right):
                loads[side] += currents.get(gate_.key, 0.0) / counts[gate_.key] / rows
    return loads


def check_stripes(loads, spans, strap_of, capacities):
    """Refuse a stripe that carries more than its capacity on its way to its strap.  Each region injects
    its load evenly over the diffusion of every row (spans), and the stripe hands it to its strap."""
    for index, (load, capacity) in enumerate(zip(loads, capacities, strict=True)):
        if not load:
            continue
        strap = strap_of(index)
        below = above = 0.0
        for y0, y1 in spans:
            share = load / (y1 - y0)
            below += share * max(0, min(y1, strap.y0) - y0)
            above += share * max(0, y1 - max(y0, strap.y1))
        carried = max(below, above)
        if carried > capacity + 1e-9:
            raise DrawError(f"stripe current {carried:.4f} mA over {capacity:.4f} mA: finger width too large "
                            "for the current-density rule")


def add_tap_row(cell, plan, width):
    """Book a body tap row above the fingers, which the guard ring draws."""
    tap_row = (width + TAP_ROW_GAP, width + TAP_ROW_GAP + TAP_ROW_WIDTH)
    cell.tap_rows.append(tap_row)

    # keep the tap row's implant 0.38 um from that of a ring just above it (nsd.1, psd.1)
    cell.grow_bounds(Box(plan.regions[0].x0, tap_row[0], plan.regions[-1].x0 + plan.regions[-1].width,
                         tap_row[1] + TAP_IMPLANT_CLEARANCE))


def draw_bar(cell, plan, length, y_offset, flip, gate, extend=False):
    """Poly bar, li and contacts that join the active gates of one row on its bar line; with extend, the
    active gates are first drawn out to the bar line and contacted there."""
    row = Cell("bar", [])
    active = [gate_.x0 for gate_ in plan.gates if gate_.key != DUMMY]
    if extend:
        for x0 in active:
            mos.draw_gate_end(row, x0, length, gate)
    mos.draw_gate_bar(row, active[0], active[-1], length, gate)
    mos.draw_npc(row, mos.gate_centre(plan.gates[0].x0, length), mos.gate_centre(plan.gates[-1].x0, length))
    cell.paste(row, 0, y_offset, "MX" if flip else "R0")


def draw_array(cell, kind, width, length, fingers, nets, gate, source, bulk, currents=None, rows=1, butted=False,
               gate_ends=1):
    """Draw a row of fingers, or two mirrored rows that share their tap row, with the straps over the
    fingers; with butted, body taps in every source region, and with gate_ends=2, a row's gates contacted
    on a bar above it as well as below. Return the box of everything drawn."""
    letters = sorted({key for key in fingers if key != DUMMY})
    if not letters:
        raise DrawError("fingers = 0: the pattern has no active finger")
    for letter in letters:
        if letter not in nets:
            raise DrawError(f"pattern letter {letter} has no drain net")
    if rows not in (1, 2):
        raise DrawError(f"rows = {rows!r}: an array is one row, or two rows that share their tap row")
    if butted and source != bulk:
        raise DrawError(f"{cell.name}: butted source taps join the source to the body, and source {source} "
                        f"is not body {bulk}")
    if not isinstance(gate_ends, int) or isinstance(gate_ends, bool) or gate_ends not in (1, 2):
        raise DrawError(f"gate_ends = {gate_ends!r}: a gate is contacted at one end or at both")
    if gate_ends == 2 and rows != 1:
        raise DrawError(f"{cell.name}: gate_ends = 2 needs one row, because two rows face their shared tap row "
                        "with their inner gate ends")
    if gate_ends == 2 and not butted:
        raise DrawError(f"{cell.name}: gate_ends = 2 needs butted taps, because the tap row above the fingers "
                        "takes the place of the upper gate bar")
    net_of = lambda key: source if key == SOURCE else nets[key]
    plan = plan_row(fingers, length, butted)
    currents = currents or {}

    # rows: the second is mirrored about its shared tap row, so its gates face up
    top = 2 * width + ROW_PITCH_GAP
    row_spans = []
    for index in range(rows):
        row = Cell("row", [])
        spans = draw_fingers(row, kind, width, length, plan, net_of, lambda key: source if key == DUMMY else gate,
                             bulk)
        cell.paste(row, 0, top if index else 0, "MX" if index else "R0")
        row_spans.append((0, width) if not index else (top - width, top))
    # butted taps take the place of the tap row; its implant would sit too close to theirs (nsdm.1, psdm.1)
    if not butted:
        add_tap_row(cell, plan, width)

    # gate bars and their straps on metal 1 to 3, below the first row and above the second, or above the
    # only row when both ends are contacted
    ends = [0] + ([top] if rows == 2 else [width] if gate_ends == 2 else [])
    active = [gate_.x0 for gate_ in plan.gates if gate_.key != DUMMY]
    strap_x0 = mos.gate_centre(active[0], length) - GATE_STRAP_HALF
    strap_x1 = mos.gate_centre(active[-1], length) + GATE_STRAP_HALF
    row_x0 = plan.regions[0].centre - plan.regions[0].stripe // 2
    if len(ends) == 2:
        strap_x0 = row_x0 - SPINE_SPACE - SPINE_WIDTH
    gate_straps = []
    for index, end in enumerate(ends):
        draw_bar(cell, plan, length, end, bool(index), gate, extend=bool(index) and rows == 1)
        local = Box(strap_x0, GATE_STRAP_BOTTOM, strap_x1, mos.BAR_TOP)
        gate_straps.append(Transform.of("MX", 0, end).box(local) if index else local)
    for strap in gate_straps:
        route.stack(cell, strap, "met1", "met3", gate, pitch={"via1": VIA1_PITCH, "via2": VIA2_PITCH})
    cell.pin(gate, "met3", gate_straps[0])
    if len(ends) == 2:
        spine = Box(strap_x0, gate_straps[0].y1, strap_x0 + SPINE_WIDTH, gate_straps[1].y0)
        for layer in ("met1", "met2", "met3"):
            cell.add(layer, spine, gate)

    # straps over the fingers, source first and the largest drain outermost
    counts = {letter: fingers.count(letter) for letter in letters}
    heights = strap_heights(currents, letters)
    order = [SOURCE] + sorted(letters, key=lambda letter: (counts[letter], letter))
    row_x1 = plan.regions[-1].centre + plan.regions[-1].stripe // 2
    y = mos.BAR_TOP + STRAP_CLEARANCE
    stack = sum(heights.values()) + STRAP_SPACE * (len(order) - 1)
    if len(ends) == 2 and y + stack > ends[1] - mos.BAR_TOP - STRAP_CLEARANCE:
        place = "over two rows" if rows == 2 else "between the gate straps of a row"
        raise DrawError(f"straps of {stack / 1000:g} um do not fit {place} of {width / 1000:g} um fingers")

    # Centre the straps on a row contacted at both gate ends: no stripe then carries its regions' current
    # over more than about half the finger, which wide fingers need under the current-density rule.
    if gate_ends == 2:
        y = (width - stack) // 2 // tech.GRID_NM * tech.GRID_NM
    strap_boxes = {}
    for key in order:
        box = Box(row_x0, y, row_x1, y + heights[key])
        strap_boxes[key] = box
        y = box.y1 + STRAP_SPACE
    for key in order:
        box = strap_boxes[key]
        route.stack(cell, box, "met3", "met4", net_of(key), pitch={"via3": VIA3_PITCH})
        cell.pin(net_of(key), "met4", box)

    # per-stripe current against the current-density rule
    stripe_density = tech.CURRENT_DENSITY_MA_PER_UM["met1"] + tech.CURRENT_DENSITY_MA_PER_UM["met2"]
    check_stripes(region_loads(plan, currents, rows), row_spans, lambda index: strap_boxes[plan.regions[index].key],
                  [stripe_density * region.stripe / 1000 for region in plan.regions])

    # source and drain stripes on metal 1 and 2 across every row, up to their own strap
    bottom = Rule.diff_over_licon - Rule.met1_over_mcon
    for region in plan.regions:
        draw_stripe(cell, region.centre, region.stripe, bottom, top - bottom if rows == 2 else width - bottom,
                    strap_boxes[region.key], net_of(region.key))

    return cell.bbox()


def draw_stripe(cell, centre, stripe_width, y0, y1, strap, net):
    """Source or drain stripe on metal 1 and 2 from y0 up to y1 or its strap, with via1 along it and via2 up
    to the strap."""
    half = stripe_width // 2
    stripe = Box(centre - half, y0, centre + half, max(strap.y1, y1))
    cell.add("met1", stripe, net)
    cell.add("met2", stripe, net)
    # via1 in as many columns as the stripe holds
    via = max(Rule.via["via1"] // 2, half - Rule.via_enclosure["via1"][0])
    route.cuts(cell, "via1", Box(centre - via, stripe.y0 + STRIPE_VIA_INSET, centre + via,
                                 stripe.y1 - STRIPE_VIA_INSET), pitch=VIA1_PITCH, net=net)
    via = Rule.via["via2"] // 2
    route.cuts(cell, "via2", Box(centre - via, strap.y0 + STRAP_VIA_INSET, centre + via,
                                 strap.y1 - STRAP_VIA_INSET), pitch=VIA2_PITCH, net=net)


# Common-centroid pair: two rows whose gates face a middle channel that holds one gate track per device
PAIR_ROW_OFFSET = 1500          # middle line to the diffusion of each row
PAIR_PAD_GROW = Rule.li_over_licon
PAIR_STUB_HALF = 145
PAIR_TRACKS = {"met1": (-700, -300), "met2": (300, 700)}
PAIR_SPINE_WIDTH = 1000
PAIR_SPINE_PITCH = 1500


def pair_rows(fingers):
    """Row patterns of a pair with fingers per device: ABBA... over its swap, so both devices share one
    centroid in x and in y."""
    half = fingers // 2
    row = "ABBA" * (half // 2) + ("AB" if half % 2 else "")
    return row, row.translate(str.maketrans("AB", "BA"))


def draw_pair(cell, kind, width, length, rows, drains, gates, source, bulk):
    """Draw two rows of a pair, the lower one mirrored, with their gates joined per device on a met1 and a
    met2 track in the channel between them and their straps joined by spines on metal 4."""
    net_of = lambda key: source if key == SOURCE else drains[key]
    gate_of = lambda key: source if key == DUMMY else gates[key]
    letters = sorted(drains)
    tracks = dict(zip(letters, ("met1", "met2")))
    straps = {}
    row_x0 = row_x1 = None
    for index, pattern in enumerate(rows):
        flip = index == 0
        dy = -PAIR_ROW_OFFSET if flip else PAIR_ROW_OFFSET
        place = Transform.of("MX" if flip else "R0", 0, dy).box
        plan = plan_row(DUMMY + pattern + DUMMY, length)
        row = Cell("row", [])
        draw_fingers(row, kind, width, length, plan, net_of, gate_of, bulk)
        mos.draw_npc(row, mos.gate_centre(plan.gates[0].x0, length), mos.gate_centre(plan.gates[-1].x0, length))

        # straps over the fingers, one per net, and stripes up to them
        y = mos.BAR_TOP + STRAP_CLEARANCE
        x0 = plan.regions[0].centre - plan.regions[0].stripe // 2
        x1 = plan.regions[-1].centre + plan.regions[-1].stripe // 2
        row_x0, row_x1 = x0, x1
        local = {}
        for key in [SOURCE] + letters:
            local[key] = Box(x0, y, x1, y + MIN_STRAP)
            y += MIN_STRAP + STRAP_SPACE
        bottom = Rule.diff_over_licon - Rule.met1_over_mcon
        for region in plan.regions:
            draw_stripe(row, region.centre, region.stripe, bottom, width - bottom, local[region.key],
                        net_of(region.key))

        add_tap_row(row, plan, width)
        cell.paste(row, 0, dy, "MX" if flip else "R0")
        for key, box in local.items():
            straps.setdefault(key, []).append(place(box))

        # a pad on every active gate's contact, and a stub to its device's track
        for gate_ in plan.gates:
            if gate_.key == DUMMY:
                continue
            net, layer = gate_of(gate_.key), tracks[gate_.key]
            contact = place(mos.gate_contact(mos.gate_centre(gate_.x0, length)))
            pad = contact.grow(PAIR_PAD_GROW)
            cell.add("li", pad, net)
            route.cuts(cell, "mcon", contact, net=net)
            cell.add("met1", pad, net)
            if layer == "met2":
                route.cuts(cell, "via1", pad.grow(-Rule.via_enclosure["via1"][0]), net=net)
                cell.add("met2", pad, net)
            track = PAIR_TRACKS[layer]
            centre = (contact.x0 + contact.x1) // 2
            cell.add(layer, Box(centre - PAIR_STUB_HALF, min(pad.y0, track[0]), centre + PAIR_STUB_HALF,
                                max(pad.y1, track[1])), net)

    # body tap row along the middle of the channel, which keeps wide fingers within the latch-up distance
    cell.tap_rows.append((-TAP_ROW_WIDTH // 2 // 5 * 5, TAP_ROW_WIDTH // 2 // 5 * 5))

    # gate tracks along the channel, reaching past the rows for their pins
    for letter, layer in tracks.items():
        y0, y1 = PAIR_TRACKS[layer]
        track = Box(row_x0 - PAIR_SPINE_PITCH, y0, row_x1, y1)
        cell.add(layer, track, gates[letter])
        cell.pin(gates[letter], layer, Box(track.x0, y0, track.x0 + PAIR_SPINE_WIDTH, y1))

    # straps on metal 3 out to one spine per net on metal 4, which joins both rows
    for index, key in enumerate([SOURCE] + letters):
        net = net_of(key)
        x0 = row_x1 + STRAP_CLEARANCE + index * PAIR_SPINE_PITCH
        spine = Box(x0, min(box.y0 for box in straps[key]), x0 + PAIR_SPINE_WIDTH, max(box.y1 for box in straps[key]))
        cell.add("met4", spine, net)
        cell.pin(net, "met4", spine)
        last = row_x1 + STRAP_CLEARANCE + len(letters) * PAIR_SPINE_PITCH + PAIR_SPINE_WIDTH
        for box in straps[key]:
            cell.add("met3", Box(box.x0, box.y0, last, box.y1), net)
            route.cuts(cell, "via3", Box(x0, box.y0, x0 + PAIR_SPINE_WIDTH, box.y1).grow(-Rule.via_enclosure["via3"][0]),
                       net=net)
    return cell.bbox()
