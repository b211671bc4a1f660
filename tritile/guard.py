"""Guard rings"""

import klayout.db as db

from . import route, tech
from .cell import Box, DrawError
from .tech import Rule

RING_WIDTH = 410


def frame(inner, width):
    outer = inner.grow(width)
    return [Box(outer.x0, outer.y0, outer.x1, inner.y0),
            Box(outer.x0, inner.y1, outer.x1, outer.y1),
            Box(outer.x0, inner.y0, inner.x0, inner.y1),
            Box(inner.x1, inner.y0, outer.x1, inner.y1)]


def draw_ring(cell, inner, kind, net, width=RING_WIDTH):
    """Draw a closed, contacted tap ring around inner; return its outer box."""
    if kind not in ("p", "n"):
        raise DrawError(f"guard ring type {kind!r} is not p or n")
    if width < Rule.licon + 2 * Rule.tap_over_licon:
        raise DrawError(f"guard ring width {width} under {Rule.licon + 2 * Rule.tap_over_licon} nm")
    outer = inner.grow(width)
    implant = "psdm" if kind == "p" else "nsdm"

    # tap, implant and metal frames
    for side in frame(inner, width):
        cell.add("tap", side, net)
        cell.add("li", side, net)
    for side in frame(inner.grow(-Rule.implant_over_diff), width + 2 * Rule.implant_over_diff):
        cell.add(implant, side)
    for side in frame(inner, width):
        cell.pin(net, "met1", side)

    # contacts along each side, kept clear of the corners
    inset = (width - Rule.licon) // 2
    corner = width + Rule.licon_space + Rule.mcon_space
    rows = [Box(outer.x0 + inset, outer.y0 + inset, outer.x1 - inset, inner.y0 - inset),
            Box(outer.x0 + inset, inner.y1 + inset, outer.x1 - inset, outer.y1 - inset),
            Box(outer.x0 + inset, outer.y0 + corner, inner.x0 - inset, outer.y1 - corner),
            Box(inner.x1 + inset, outer.y0 + corner, outer.x1 - inset, outer.y1 - corner)]
    for row in rows:
        # skip a side that the corners leave too short for a contact
        if not route.fits("licon", row):
            continue
        route.cuts(cell, "licon", row, net=net)
        cell.tap_contacts.append((kind, cell.cuts["licon"][-1].box))
        route.cuts(cell, "mcon", row, net=net)
    return outer


def draw_tap_row(cell, inner, y0, y1, kind, net):
    """Draw a contacted tap row across inner, abutting the ring's sides."""
    implant = "psdm" if kind == "p" else "nsdm"
    row = Box(inner.x0, y0, inner.x1, y1)
    cell.add("tap", row, net)
    cell.add("li", row, net)
    cell.add(implant, row.grow(0, Rule.implant_over_diff))
    inset = (row.height - Rule.licon) // 2
    contacts = Box(row.x0 + Rule.tap_over_licon, row.y0 + inset, row.x1 - Rule.tap_over_licon, row.y1 - inset)

    # leave a row too short for a contact bare, and the latch-up check judges the cell without it
    if not route.fits("licon", contacts):
        return
    route.cuts(cell, "licon", contacts, net=net)
    cell.tap_contacts.append((kind, cell.cuts["licon"][-1].box))


def check_latchup(cell, kind):
    """Refuse a cell whose device diffusion lies beyond the latch-up distance from a contact on a tap of kind."""
    reach = tech.LATCHUP_REACH - Rule.licon // 2
    covered = db.Region()
    for tap_kind, box in cell.tap_contacts:
        if tap_kind == kind:
            grown = box.grow(reach)
            covered.insert(db.Box(grown.x0, grown.y0, grown.x1, grown.y1))
    diffusion = db.Region()
    for box in cell.shapes.get("diff", []):
        diffusion.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    if (diffusion - covered).is_empty():
        return
    rule, device = ("LU.2", "n-diffusion") if kind == "p" else ("LU.3", "p-diffusion")
    widest = max(finger.width for finger in cell.fingers) / 1000
    raise DrawError(f"width = {widest:g} um puts {device} of {cell.name} more than {tech.LATCHUP_REACH / 1000:g} um "
                    f"from {'a p+' if kind == 'p' else 'an n+'} tap contact (latch-up rule {rule}); use more fingers of a smaller width")
