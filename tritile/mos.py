"""Thick-oxide transistor geometry"""

from . import route, tech
from .cell import Box, DrawError
from .tech import Rule

# gate poly bar below the diffusion, which sits from y = 0 to its width
BAR_TOP = -300
BAR_BOTTOM = -630
CONTACT_Y0 = BAR_BOTTOM + Rule.poly_over_licon


def draw_diffusion(cell, kind, islands, width):
    """Diffusion islands of one row, with implant and thick-oxide markings over the whole row."""
    for x0, x1 in islands:
        cell.add("diff", Box(x0, 0, x1, width))

    # cover the breaks too, which keeps implant and hvntm spacing rules out of the gaps
    row = Box(islands[0][0], 0, islands[-1][1], width)
    cell.add("psdm" if kind == "pfet" else "nsdm", row.grow(Rule.implant_over_diff))
    if kind == "nfet":
        cell.add("hvntm", row.grow(Rule.hvntm_over_ndiff))


def gate_centre(x0, length):
    """Centre line of a gate, on the grid; an odd number of grid steps puts it half a step left."""
    return (x0 + length // 2) // tech.GRID_NM * tech.GRID_NM


def gate_contact(centre):
    return Box(centre - Rule.licon // 2, CONTACT_Y0, centre + Rule.licon // 2, CONTACT_Y0 + Rule.licon)


def draw_gate(cell, x0, length, width, net):
    """One gate finger, from the bar line to past the diffusion, contacted on the bar line."""
    cell.add("poly", Box(x0, BAR_BOTTOM, x0 + length, width + Rule.poly_over_gate))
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
    if not route.cuts(cell, "licon", span, net=net):
        raise DrawError(f"width = {width / 1000} um leaves no room for a contact")
    strip = span.grow(0, Rule.li_over_licon)
    if to_bar:
        strip = Box(strip.x0, BAR_BOTTOM, strip.x1, strip.y1)
    cell.add("li", strip, net)
    route.cuts(cell, "mcon", span, net=net)
    return span


def tie_dummy(cell, gate_centre, region_centre, net):
    """Join a dummy gate's contact to the li of a source region beside it."""
    x0, x1 = sorted((gate_centre, region_centre))
    cell.add("li", Box(x0 - Rule.licon // 2, BAR_BOTTOM, x1 + Rule.licon // 2, BAR_TOP), net)
