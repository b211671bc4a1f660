"""Wires and via stacks between pins"""

import pytest

from tritile import route, tech, wire
from tritile.cell import Box, Cell, DrawError, Pin
from tritile.tech import Rule


def inside(box, outer):
    return outer.x0 <= box.x0 and outer.y0 <= box.y0 and box.x1 <= outer.x1 and box.y1 <= outer.y1


def pins(lower="met1", upper="met1", net="A", other=None):
    return (Pin(net, lower, Box(0, 0, 2000, 2000)), Pin(other or net, upper, Box(20000, 10000, 22000, 12000)))


def test_rules_are_read_from_the_kit():
    print(f"widths {Rule.metal_width}, spacings {Rule.metal_space}")
    assert Rule.metal_width == {"li": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300}
    assert Rule.metal_space == {"li": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300}
    assert Rule.metal_area["met3"] == 240000 and Rule.metal_area_rule["met4"] == "m4.4a"
    assert set(Rule.metal_width) == set(Rule.metal_space) == set(Rule.metal_area) == set(tech.METALS)


def test_via_that_does_not_fit_is_refused():
    cell = Cell("via", [])
    print("via1 in a 0.315 um box: refused, in either order of the metals")
    for bottom, top in (("met1", "met2"), ("met2", "met1")):
        with pytest.raises(DrawError, match=r"net N: no via1 fits in a box of 0\.315 x 0\.315 um"):
            wire.via(cell, Box(0, 0, 315, 315), bottom, top, "N")
    assert not cell.shapes and not cell.cuts
    drawn = wire.via(cell, Box(0, 0, 320, 320), "met2", "met1", "N")
    print(f"0.32 um box: {drawn.cuts}")
    assert drawn.cuts == {"via1": 1} and set(drawn.boxes) == {"met1", "met2"}


def test_via_stack_keeps_the_metal_between_over_its_area():
    cell = Cell("via", [])
    print("met2 to met4 in a 0.38 um box leaves 0.1444 um2 of met3: refused (m3.6)")
    with pytest.raises(DrawError, match=r"net N: .* on met3 is under its minimum area of 0\.24 um2 \(m3\.6\)"):
        wire.via(cell, Box(0, 0, 380, 380), "met2", "met4", "N")
    drawn = wire.via(cell, Box(0, 0, 490, 490), "met4", "met2", "N")
    print(f"0.49 um box: {drawn.cuts}")
    assert drawn.cuts == {"via2": 1, "via3": 1}


def test_wire_current_just_over_its_limit_is_refused():
    start, end = pins()
    print("1 um of met1 carries 0.5 mA: 0.501 mA refused, 0.499 mA drawn")
    with pytest.raises(DrawError, match=r"net A: 0\.501 mA over the 0\.5 mA that 1 um of met1 carries"):
        wire.wire(Cell("wire", []), start, end, "met1", 1000, current=0.501)
    drawn = wire.wire(Cell("wire", []), start, end, "met1", 1000, current=0.499)
    assert drawn.boxes["met1"]


@pytest.mark.parametrize("lower, upper, layer, width", [("met1", "met3", "met3", 300), ("met3", "met1", "met1", 600)])
def test_via_current_just_over_one_cut_is_refused(lower, upper, layer, width):
    start, end = pins(lower, upper)
    print(f"{lower} pin to {upper} pin on {width} nm of {layer}: one via1 of 0.29 mA at the met1 end")
    with pytest.raises(DrawError, match=r"net A: 0\.295 mA over the 0\.29 mA that 1 via1 cuts carry"):
        wire.wire(Cell("wire", []), start, end, layer, width, current=0.295)
    drawn = wire.wire(Cell("wire", []), start, end, layer, width, current=0.285)
    print(f"0.285 mA: {drawn.cuts}")
    assert drawn.cuts == {"via1": 1, "via2": 1}


def test_width_just_under_the_rule_is_refused():
    for layer, rule in (("met1", "m1.1"), ("met3", "m3.1")):
        start, end = pins(layer, layer)
        width = Rule.metal_width[layer]
        print(f"{layer}: {width - 5} nm refused ({rule}), {width} nm drawn")
        with pytest.raises(DrawError, match=rf"width {(width - 5) / 1000:g} um on {layer} under .*\({rule}\)"):
            wire.wire(Cell("wire", []), start, end, layer, width - 5)
        assert wire.wire(Cell("wire", []), start, end, layer, width).boxes[layer]


@pytest.mark.parametrize("bend", wire.BENDS)
def test_wire_from_met1_to_met3_lands_inside_both_pins(bend):
    start, end = pins("met1", "met3")
    cell = Cell("wire", [])
    drawn = wire.wire(cell, start, end, "met2", 1000, bend=bend)
    print(f"bend {bend}: cuts {drawn.cuts}, ends {drawn.ends}")
    assert drawn.cuts["via1"] >= 1 and drawn.cuts["via2"] >= 1
    assert inside(drawn.ends[0], start.box) and inside(drawn.ends[1], end.box)
    assert drawn.ends[0] in drawn.boxes["met1"] and drawn.ends[1] in drawn.boxes["met3"]

    # every cut lies inside an end, and the path reaches both ends
    for cut in ("via1", "via2"):
        for array in cell.cuts[cut]:
            assert any(inside(array.box, end_box) for end_box in drawn.ends)
    for end_box in drawn.ends:
        assert any(inside(end_box, leg) for leg in drawn.boxes["met2"])
    corner = (21000, 1000) if bend == "hv" else (1000, 11000)
    assert any(leg.x0 < corner[0] < leg.x1 and leg.y0 < corner[1] < leg.y1 for leg in drawn.boxes["met2"])


def test_landing_larger_than_its_pin_is_refused():
    start = Pin("A", "met1", Box(0, 0, 2000, 340))
    end = Pin("A", "met3", Box(20000, 0, 22000, 2000))
    print("met1 pin 0.34 um high under a met3 wire: the 0.37 um landing does not fit")
    with pytest.raises(DrawError, match=r"net A: a landing of 0\.37 x 0\.37 um .* met1 pin of 2 x 0\.34 um"):
        wire.wire(Cell("wire", []), start, end, "met3", 300)


def test_garbled_input_is_refused_by_name():
    start, end = pins()
    cases = [
        (dict(layer="met9", width=1000), "'met9' is not a metal"),
        (dict(layer="poly", width=1000), "'poly' is not a metal"),
        (dict(layer="met1", width=140.5), "width = 140.5 is not a length in nm"),
        (dict(layer="met1", width="1000"), "width = '1000' is not a length in nm"),
        (dict(layer="met1", width=1000, current=float("nan")), "current = nan is not a current"),
        (dict(layer="met1", width=1000, current=-1), "current = -1 is not a current"),
        (dict(layer="met1", width=1000, bend="diagonal"), "bend = 'diagonal' is not one of hv, vh"),
        (dict(layer="li", width=1000, current=0.1), "li has no current density rating"),
    ]
    for arguments, message in cases:
        print(f"{arguments}: refused with '{message}'")
        with pytest.raises(DrawError, match=message):
            wire.wire(Cell("wire", []), start, end, **arguments)

    print("pins on nets A and B: refused, unless the net is given")
    start, end = pins(other="B")
    with pytest.raises(DrawError, match="start pin on net A and end pin on net B"):
        wire.wire(Cell("wire", []), start, end, "met1", 1000)
    assert wire.wire(Cell("wire", []), start, end, "met1", 1000, net="A").net == "A"

    print("a pin on met9 and a pin that is None: refused")
    with pytest.raises(DrawError, match="'met9' is not a metal"):
        wire.wire(Cell("wire", []), Pin("A", "met9", Box(0, 0, 2000, 2000)), end, "met1", 1000, net="A")
    with pytest.raises(DrawError, match="end = None is not a pin"):
        wire.wire(Cell("wire", []), start, None, "met1", 1000)


def test_short_wire_just_under_the_minimum_area_is_refused():
    start = Pin("A", "met2", Box(0, 0, 400, 400))
    print(f"met3 over two met2 pins, landings of {route.landing('via2')} nm 0.275 um apart: refused (m3.6)")
    with pytest.raises(DrawError, match=r"0\.23865 um2 of met3 is under its minimum area of 0\.24 um2 \(m3\.6\)"):
        wire.wire(Cell("wire", []), start, Pin("A", "met2", Box(275, 0, 675, 400)), "met3", 300)
    print("0.28 um apart: 0.2405 um2, drawn")
    drawn = wire.wire(Cell("wire", []), start, Pin("A", "met2", Box(280, 0, 680, 400)), "met3", 300)
    assert drawn.cuts == {"via2": 2}
