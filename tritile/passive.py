"""Poly resistors and MIM capacitors"""

import itertools
import re

from . import route, tech
from .cell import Box, Cell, DrawError
from .primitives import check_count, digest, guard_ring, pattern_tag, size_tag
from .tech import Rule
from .tiler import check_length, check_pattern

# High-resistance poly unit, in nm: the body runs from y = 0 to its length, with a contact head at each end
RESISTOR_WIDTHS = {350: "0p35", 690: "0p69", 1410: "1p41", 2850: "2p85", 5730: "5p73"}
RESISTOR_MODEL = "sky130_fd_pr__res_high_po"
HEAD = 2080                      # poly past the body at each end (licon.1c with li.5)
SLOT = (190, 2000)               # licon slot on the head
SLOT_PITCH = 710
SLOT_INSET = 80                  # li past the slots' ends (li.5)
UNIT_SPACE = 480                 # body to body (poly.9)
NPC_OVER_POLY = 95
PSDM_OVER_POLY = 110
RPM_OVER_POLY = 200
RPM_MIN_WIDTH = 1270             # rpm.1a
PAD_INSET = 50
TRACK_WIDTH = 500
TRACK_PITCH = 900
TRACK_GAP = 600                  # head pad to the first track
JUMPER_WIDTH = 500               # metal 3 joining a net's tracks on both sides of the row
JUMPER_PITCH = 900
JUMPER_GAP = 600                 # end of the row to the first jumper


def unit_head_slots(width):
    """Licon slots across a head of the given body width, centred."""
    count = (width - 160 + 520) // SLOT_PITCH
    if count < 1:
        raise DrawError(f"width = {width / 1000:g} um leaves no room for a head contact")
    used = (count - 1) * SLOT_PITCH + SLOT[0]
    first = (width - used) // 2 // tech.GRID_NM * tech.GRID_NM
    return [first + index * SLOT_PITCH for index in range(count)]


def draw_unit(cell, x0, width, length, heads):
    """One unit at x0 with its heads on the nets given (bottom, top); return the two met1 pads."""
    poly = Box(x0, -HEAD, x0 + width, length + HEAD)
    cell.add("poly", poly)
    cell.add("polyres", Box(x0, 0, x0 + width, length))
    cell.add("npc", poly.grow(NPC_OVER_POLY))
    pads = []
    for side, net in zip((-1, 1), heads):
        y0, y1 = (-SLOT[1], 0) if side < 0 else (length, length + SLOT[1])
        for x in unit_head_slots(width):
            cell.add("licon", Box(x0 + x, y0, x0 + x + SLOT[0], y1), net)
        li = Box(x0, y0 - SLOT_INSET, x0 + width, y1 + SLOT_INSET)
        cell.add("li", li, net)
        route.cuts(cell, "mcon", Box(x0, y0, x0 + width, y1), net=net)
        pad = Box(x0 + PAD_INSET, y0 - PAD_INSET, x0 + width - PAD_INSET, y1 + PAD_INSET)
        cell.add("met1", pad, net)
        pads.append(pad)
    return pads


def landing(pad):
    """Metal 1 from a head pad to its track, at least wide enough for a via1 and its enclosure."""
    return pad.grow(tech.up(-(-max(0, route.landing("via1") - pad.width) // 2)), 0)


def series_heads(letter, count, first, second):
    """Nets of the (bottom, top) heads of each unit of one device in series, first net on top."""
    nets = [first] + [f"{letter}_{index}" for index in range(1, count)] + [second]
    heads = []
    for index in range(count):
        start, end = nets[index], nets[index + 1]
        heads.append((end, start) if index % 2 == 0 else (start, end))
    return heads


def assign_tracks(spans):
    """Track level of each net's span on one side, so that spans on one level never overlap."""
    levels = []
    result = {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: item[1]):
        for level, end in enumerate(levels):
            if x0 > end + TRACK_PITCH:
                levels[level] = x1
                result[net] = level
                break
        else:
            result[net] = len(levels)
            levels.append(x1)
    return result


def resistor(width, length, pattern, terminals, connection="series", currents=None, body="B", name=None):
    """High-resistance poly units of one body width and length in a row, one letter of the pattern a unit
    and each letter one device, with a dummy unit at each end, the units of a device joined in series or in
    parallel from terminals[letter] = (first, second), in a p+ ring that is the body."""
    width_nm = check_length("width", width)
    length_nm = check_length("length", length)
    if width_nm not in RESISTOR_WIDTHS:
        raise DrawError(f"width = {width} um is not a body width of the kit's {RESISTOR_MODEL} "
                        f"({', '.join(f'{value / 1000:g}' for value in RESISTOR_WIDTHS)} um)")
    if length_nm < 2 * width_nm and length_nm < 1000:
        raise DrawError(f"length = {length} um is too short for a resistor body")
    check_pattern(pattern)
    if connection not in ("series", "parallel"):
        raise DrawError(f"connection = {connection!r} must be series or parallel")
    letters = sorted(set(pattern))
    if sorted(terminals) != letters:
        raise DrawError(f"terminals name {sorted(terminals)} but the pattern has {letters}")
    inner = re.compile(rf"(dummy|[{''.join(letters)}])_\d+")
    taken = sorted({net for net in [body, *itertools.chain(*terminals.values())] if inner.fullmatch(net)})
    if taken:
        raise DrawError(f"nets {taken} are names that the resistor gives its inner series and dummy nets")

    # hold each unit's current to the project's rule for its body width
    limit = tech.RESISTOR_MA_PER_UM * width_nm / 1000
    for letter, current in (currents or {}).items():
        unit = current if connection == "series" else current / pattern.count(letter)
        if unit > limit + 1e-12:
            raise DrawError(f"device {letter}: {unit:.4f} mA a unit is over the {limit:.4f} mA that "
                            f"{tech.RESISTOR_MA_PER_UM} mA/um allows a {width} um body")

    ports = []
    for letter in letters:
        ports += [net for net in terminals[letter] if net not in ports]
    ports.append(body)
    wiring = tuple((letter, tuple(terminals[letter])) for letter in letters) + (body,)
    name = name or (f"res_w{size_tag(width_nm)}_l{size_tag(length_nm)}_{pattern_tag(pattern)}_{connection}_"
                    f"{digest(*wiring)}")
    cell = Cell(f"{name}_core", ports)

    # heads of every unit, the dummies' heads joined on their own net
    heads = {}
    for letter in letters:
        count = pattern.count(letter)
        first, second = terminals[letter]
        heads[letter] = (series_heads(letter, count, first, second) if connection == "series"
                         else [(second, first)] * count)
    pitch = width_nm + UNIT_SPACE
    model = f"{RESISTOR_MODEL}_{RESISTOR_WIDTHS[width_nm]}"
    sides = {-1: {}, 1: {}}
    used = {letter: 0 for letter in letters}
    for index, key in enumerate("." + pattern + "."):
        x0 = index * pitch
        if key == ".":
            dummy = f"dummy_{index}"
            pads = draw_unit(cell, x0, width_nm, length_nm, (dummy, dummy))
            cell.add("met1", Box(pads[0].x0, pads[0].y0, pads[0].x1, pads[1].y1), dummy)
            continue
        bottom, top = heads[key][used[key]]
        used[key] += 1
        pads = draw_unit(cell, x0, width_nm, length_nm, (bottom, top))
        cell.elements.append((model, [top, bottom, body], f"L={length_nm / 1000:g} mult=1 m=1"))
        for side, net, pad in ((-1, bottom, pads[0]), (1, top, pads[1])):
            sides[side].setdefault(net, []).append(pad)

    # implant and resistor marking over the whole row, which keeps their spacing rules out of the gaps
    row = Box(0, -HEAD, (len(pattern) + 2) * pitch - UNIT_SPACE, length_nm + HEAD)
    cell.add("psdm", row.grow(PSDM_OVER_POLY))
    rpm = row.grow(RPM_OVER_POLY)
    if rpm.width < RPM_MIN_WIDTH:
        rpm = rpm.grow(tech.up((RPM_MIN_WIDTH - rpm.width + 1) // 2), 0)
    cell.add("rpm", rpm)

    # spans of each net's landings on either side
    spans = {}
    for side, nets in sides.items():
        spans[side] = {}
        for net, pads in nets.items():
            landings = [landing(pad) for pad in pads]
            spans[side][net] = (min(box.x0 for box in landings), max(box.x1 for box in landings))

    # A net with heads on both sides is joined by a jumper on metal 3 past the right end of the row. Its
    # spans reach the jumper before the levels are assigned, so that no other track runs into them.
    split = [net for net in sides[1] if net in sides[-1]]
    jumpers = {}
    for index, net in enumerate(split):
        x0 = row.x1 + JUMPER_GAP + index * JUMPER_PITCH
        jumpers[net] = (x0, x0 + JUMPER_WIDTH)
        for side in sides:
            spans[side][net] = (spans[side][net][0], x0 + JUMPER_WIDTH)

    # tracks on metal 2 beyond each row of heads, reached by metal 1 stubs
    tracks = {}
    enclosure = Rule.via_enclosure["via1"][0]
    for side, nets in sides.items():
        levels = assign_tracks(spans[side])
        for net, pads in nets.items():
            edge = pads[0].y1 if side > 0 else pads[0].y0
            offset = TRACK_GAP + levels[net] * TRACK_PITCH
            y0 = edge + offset if side > 0 else edge - offset - TRACK_WIDTH
            track = Box(spans[side][net][0], y0, spans[side][net][1], y0 + TRACK_WIDTH)
            cell.add("met2", track, net)
            tracks[side, net] = track
            for pad in pads:
                x0, x1 = landing(pad).x0, landing(pad).x1
                cell.add("met1", Box(x0, min(pad.y0, track.y0), x1, max(pad.y1, track.y1)), net)
                route.cuts(cell, "via1", Box(x0, track.y0, x1, track.y1).grow(-enclosure), net=net)
            if net in ports:
                cell.pin(net, "met2", track)

    # jumpers from the lower track to the upper, through via2 at each end
    enclosure = Rule.via_enclosure["via2"][0]
    for net, (x0, x1) in jumpers.items():
        lower, upper = tracks[-1, net], tracks[1, net]
        cell.add("met3", Box(x0, lower.y0, x1, upper.y1), net)
        for track in (lower, upper):
            route.cuts(cell, "via2", Box(x0, track.y0, x1, track.y1).grow(-enclosure), net=net)
    return guard_ring(cell, "p", bulk=body, name=name)


# MIM capacitor units on one metal 3 bottom plate, in nm
CAPACITOR_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# Largest side of one MIM unit, in um: lmax and wmax of sky130_fd_pr__cap_mim_m3_1 in the kit's Magic
# device generator (sky130A.tcl); the model file gives no maximum
MIM_SIDE_MAX = 30.0

CAPM_SPACE = 840                 # capm.2a
PLATE_OVER_CAPM = 200            # capm.3 asks for 0.14
TOP_INSET = 195                  # top plate inside capm
CUT_INSET = 300                  # via3 inside capm (capm.4 asks for 0.14)
BRIDGE = 2000                    # metal 4 joining neighbouring top plates
PLATE_PIN = 2000                 # bottom plate reaching past the units for its pin
PLATE_PIN_GAP = 1340             # metal 3 that does not surround a capm, to it (capm.11)


def mim_cap(width, length, columns, rows, top="TOP", bottom="BOT", name=None):
    """An array of MIM units of width by length um on one metal 3 bottom plate, the top plates joined on
    metal 4; metal 3 runs nowhere else under the array."""
    width_nm = check_length("width", width)
    length_nm = check_length("length", length)
    for label, value in (("width", width_nm), ("length", length_nm)):
        if value < 2000:
            raise DrawError(f"{label} = {value / 1000:g} um is under the 2 um of a MIM unit")
        if value > MIM_SIDE_MAX * 1000:
            raise DrawError(f"{label} = {value / 1000:g} um is over the {MIM_SIDE_MAX:g} um side of the kit's "
                            f"largest MIM unit")
    check_count("columns", columns)
    check_count("rows", rows)
    default = f"mim_w{size_tag(width_nm)}_l{size_tag(length_nm)}_{columns}x{rows}"
    if (top, bottom) != ("TOP", "BOT"):
        default += f"_{digest(top, bottom)}"
    name = name or default
    cell = Cell(name, [top, bottom])

    pitch_x, pitch_y = width_nm + CAPM_SPACE, length_nm + CAPM_SPACE
    for column in range(columns):
        for row in range(rows):
            capm = Box(column * pitch_x, row * pitch_y, column * pitch_x + width_nm, row * pitch_y + length_nm)
            cell.add("capm", capm)
            plate = capm.grow(-TOP_INSET)
            cell.add("met4", plate, top)
            route.cuts(cell, "via3", capm.grow(-CUT_INSET), net=top)
            cell.elements.append((CAPACITOR_MODEL, [top, bottom], f"W={width_nm / 1000:g} L={length_nm / 1000:g} MF=1 m=1"))

            # Bridge on metal 4 to the right and upper neighbours. Each centre is snapped down to the grid,
            # because a side of an odd count of grid steps has its middle between two grid points.
            middle_x = (plate.x0 + plate.x1) // 2 // tech.GRID_NM * tech.GRID_NM
            middle_y = (plate.y0 + plate.y1) // 2 // tech.GRID_NM * tech.GRID_NM
            if column + 1 < columns:
                cell.add("met4", Box(plate.x1, middle_y - BRIDGE // 2, plate.x1 + 2 * TOP_INSET + CAPM_SPACE,
                                     middle_y + BRIDGE // 2), top)
            if row + 1 < rows:
                cell.add("met4", Box(middle_x - BRIDGE // 2, plate.y1, middle_x + BRIDGE // 2,
                                     plate.y1 + 2 * TOP_INSET + CAPM_SPACE), top)

    # one bottom plate under every unit, reaching out to the right for its pin
    array = Box(0, 0, (columns - 1) * pitch_x + width_nm, (rows - 1) * pitch_y + length_nm)
    sheet = array.grow(PLATE_OVER_CAPM)
    cell.add("met3", sheet, bottom)
    reach = Box(sheet.x1, sheet.y0, array.x1 + PLATE_PIN_GAP + PLATE_PIN, sheet.y1)
    cell.add("met3", reach, bottom)
    cell.pin(bottom, "met3", Box(reach.x1 - PLATE_PIN, reach.y0, reach.x1, reach.y1))
    cell.pin(top, "met4", Box(TOP_INSET, TOP_INSET, width_nm - TOP_INSET, length_nm - TOP_INSET))
    return cell
