"""Thick-oxide transistor geometry"""

from . import route, tech
from .cell import Box, DrawError
from .tech import Rule

# gate poly bar below the diffusion, which sits from y = 0 to its width
BAR_TOP = -300
BAR_BOTTOM = -630
CONTACT_Y0 = BAR_BOTTOM + Rule.poly_over_licon
CONTACT_PITCH = Rule.licon + Rule.licon_space


# A source region with a butted tap: diffusion beside each gate, then a tap strip in the middle
BUTTED_REGION = 2 * Rule.butted_tap_to_gate + Rule.butted_tap
# left edges of its three contact columns: diffusion, tap, diffusion, each pair licon.2 apart
BUTTED_COLUMNS = (Rule.diff_over_licon, (BUTTED_REGION - Rule.licon) // 2,
                  BUTTED_REGION - Rule.diff_over_licon - Rule.licon)


def tap_kind(kind):
    """Kind of the body tap of a device: n+ in the n-well of a PMOS, p+ beside an NMOS."""
    return "n" if kind == "pfet" else "p"


def split(x0, x1, holes):
    """Intervals of [x0, x1] outside the sorted holes."""
    parts = []
    for hole0, hole1 in holes:
        if hole0 > x0:
            parts.append((x0, hole0))
        x0 = max(x0, hole1)
    if x1 > x0:
        parts.append((x0, x1))
    return parts


def draw_diffusion(cell, kind, islands, width, taps=(), bulk=None):
    """Diffusion islands of one row, with implant and thick-oxide markings over the whole row; taps are
    strips of body tap butted into the islands, each under the other implant."""
    taps = sorted(taps)
    for x0, x1 in islands:
        for part0, part1 in split(x0, x1, [tap for tap in taps if x0 <= tap[0] and tap[1] <= x1]):
            cell.add("diff", Box(part0, 0, part1, width))
    implant, tap_implant = ("psdm", "nsdm") if kind == "pfet" else ("nsdm", "psdm")
    for x0, x1 in taps:
        cell.add("tap", Box(x0, 0, x1, width), bulk)
        cell.add(tap_implant, Box(x0, -Rule.implant_over_diff, x1, width + Rule.implant_over_diff))

    # cover the breaks too, which keeps implant and hvntm spacing rules out of the gaps
    row = Box(islands[0][0], 0, islands[-1][1], width).grow(Rule.implant_over_diff)
    for x0, x1 in split(row.x0, row.x1, taps):
        cell.add(implant, Box(x0, row.y0, x1, row.y1))
    if kind == "nfet":
        cell.add("hvntm", Box(islands[0][0], 0, islands[-1][1], width).grow(Rule.hvntm_over_ndiff))


def gate_centre(x0, length):
    """Centre line of a gate, on the grid; an odd number of grid steps puts it half a step left."""
    return (x0 + length // 2) // tech.GRID_NM * tech.GRID_NM


def gate_contact(centre):
    return Box(centre - Rule.licon // 2, CONTACT_Y0, centre + Rule.licon // 2, CONTACT_Y0 + Rule.licon)


def draw_gate(cell, x0, length, width, net):
    """One gate finger, from the bar line to past the diffusion, contacted on the bar line."""
    cell.add("poly", Box(x0, BAR_BOTTOM, x0 + length, width + Rule.poly_over_gate))
    cell.add("licon", gate_contact(gate_centre(x0, length)), net)


def draw_gate_end(cell, x0, length, net):
    """Poly of one gate from the diffusion's edge out to the bar line, contacted there."""
    cell.add("poly", Box(x0, BAR_BOTTOM, x0 + length, 0))
    cell.add("licon", gate_contact(gate_centre(x0, length)), net)


def draw_gate_bar(cell, first, last, length, net):
    """Poly bar joining the gates from first to last, strapped on li."""
    cell.add("poly", Box(first, BAR_BOTTOM, last + length, BAR_TOP))
    first_centre, last_centre = gate_centre(first, length), gate_centre(last, length)
    cell.add("li", Box(first_centre - Rule.licon // 2, BAR_BOTTOM, last_centre + Rule.licon // 2, BAR_TOP), net)
    route.cuts(cell, "mcon", Box(first_centre - Rule.licon // 2, CONTACT_Y0, last_centre + Rule.licon // 2,
                                 CONTACT_Y0 + Rule.licon), net=net)


def draw_npc(cell, first_centre, last_centre):
    """Nitride cut over every gate contact on the bar line."""
    contact = Box(first_centre - Rule.licon // 2, CONTACT_Y0, last_centre + Rule.licon // 2,
                  CONTACT_Y0 + Rule.licon)
    cell.add("npc", contact.grow(Rule.npc_over_licon))


def draw_contacts(cell, centre, width, net, to_bar=False):
    """Contact column of one source or drain region on li; return the contacted span."""
    span = Box(centre - Rule.licon // 2, Rule.diff_over_licon, centre + Rule.licon // 2,
               width - Rule.diff_over_licon)
    if not route.fits("licon", span):
        raise DrawError(f"width = {width / 1000} um leaves no room for a contact")
    route.cuts(cell, "licon", span, net=net)
    strip = span.grow(0, Rule.li_over_licon)
    if to_bar:
        strip = Box(strip.x0, BAR_BOTTOM, strip.x1, strip.y1)
    cell.add("li", strip, net)
    route.cuts(cell, "mcon", span, net=net)
    return span


def draw_butted_contacts(cell, kind, x0, width, net, to_bar=False):
    """Contact columns of a source region from x0 with a tap butted into its middle: the diffusion beside
    each gate and the tap between, joined on li; return the contacted span of the diffusion."""
    spans = []
    for index, offset in enumerate(BUTTED_COLUMNS):
        inset = Rule.tap_over_licon if index == 1 else Rule.diff_over_licon
        # An odd count of diffusion contacts puts one at the finger's mid-height, where Magic's resistance
        # extraction attaches the device's source terminal; with a gap there it routes the whole finger's
        # current through one strip of diffusion (108 ohm a finger in place of about 4 ohm).
        if index != 1 and not route.positions(inset, width - inset, Rule.licon, CONTACT_PITCH)[1] % 2:
            inset += CONTACT_PITCH // 2
        span = Box(x0 + offset, inset, x0 + offset + Rule.licon, width - inset)
        if not route.fits("licon", span):
            raise DrawError(f"width = {width / 1000} um leaves no room for a contact")
        route.cuts(cell, "licon", span, net=net)
        # mcon on the diffusion's columns only: Magic reads mcon cuts 0.19 um apart as one contact and
        # flags it (mcon.2)
        if index == 1:
            tap = cell.cuts["licon"][-1].box
            cell.tap_contacts.append((tap_kind(kind), tap))
        else:
            route.cuts(cell, "mcon", span, net=net)
        spans.append(span)
    # The li must cover the tap's contacts as well, which reach past the diffusion's where those moved in for
    # an odd count (Magic reads a contact out of its li as too narrow, licon.1).
    strip = Box(spans[0].x0, min(spans[0].y0, tap.y0) - Rule.li_over_licon, spans[-1].x1,
                max(spans[0].y1, tap.y1) + Rule.li_over_licon)
    if to_bar:
        strip = Box(strip.x0, BAR_BOTTOM, strip.x1, strip.y1)
    cell.add("li", strip, net)
    return spans[0]


def tie_dummy(cell, gate_centre, region_centre, net):
    """Join a dummy gate's contact to the li of a source region beside it."""
    x0, x1 = sorted((gate_centre, region_centre))
    cell.add("li", Box(x0 - Rule.licon // 2, BAR_BOTTOM, x1 + Rule.licon // 2, BAR_TOP), net)
