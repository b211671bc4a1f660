"""Output-stage arrays of the linear amplifier"""

from ..cell import Box
from . import guard_ring, mirror

KELVIN_WIDTH = 1000
KELVIN_REACH = 1000
# One row of the PMOS's 98 um fingers holds its 38.5 um of straps, and its taps are butted into the
# source stripes, so no tap row splits the fingers. The NMOS's 5 um fingers stay one row too, with their
# straps over and above the fingers.
ROWS = 1


def out_pmos(sense_ratio=4, finger_width=98, length=0.5, fingers=72, current_ma=30.0):
    """Output PMOS and its 1:N replica, with taps butted into the source stripes (source and body are
    VDD) and every gate contacted at both ends, in an n+ ring and an outer p+ ring."""
    core = mirror("pfet", finger_width, length, fingers, [sense_ratio, 1], ["D", "DS"],
                  currents=current_ma, name="out_pmos_core", rows=ROWS, butted=True, gate_ends=2)
    cell = guard_ring(core, "n", bulk="S", double=True, name="out_pmos")
    add_kelvin_tap(cell, "D")
    return cell


def out_nmos(sense_ratio=4, finger_width=5, length=1, fingers=80, current_ma=30.0):
    """Output NMOS and its 1:N replica, in a p+ ring."""
    core = mirror("nfet", finger_width, length, fingers, [sense_ratio, 1], ["D", "DS"],
                  currents=current_ma, name="out_nmos_core")
    cell = guard_ring(core, "p", name="out_nmos")
    add_kelvin_tap(cell, "D")
    return cell


def add_kelvin_tap(cell, net):
    """Take a sense tap off the centre of the outermost drain strap, out past the rings."""
    strap = max((pin.box for pin in cell.pins if pin.net == net and pin.layer == "met4"), key=lambda box: box.y1)
    top = cell.bbox().y1
    centre = (strap.x0 + strap.x1) // 2 // 5 * 5
    cell.add("met4", Box(centre - KELVIN_WIDTH // 2, strap.y1, centre + KELVIN_WIDTH // 2, top + KELVIN_REACH), net)
    cell.pin(net, "met4", Box(centre - KELVIN_WIDTH // 2, top, centre + KELVIN_WIDTH // 2, top + KELVIN_REACH))
