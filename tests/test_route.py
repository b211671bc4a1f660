"""Cut arrays and via stacks"""

import pytest

from tritile import route
from tritile.cell import Box, Cell, DrawError


def test_cuts_refuse_an_area_smaller_than_one_cut():
    cell = Cell("cuts", [])
    print("licon in 0.165 x 0.5 um: refused, nothing placed")
    with pytest.raises(DrawError, match=r"net B: no licon fits in 0\.165 x 0\.5 um"):
        route.cuts(cell, "licon", Box(0, 0, 165, 500), net="B")
    assert "licon" not in cell.cuts
    with pytest.raises(DrawError, match=r"net B: no via2 fits in 0\.5 x 0\.195 um"):
        route.cuts(cell, "via2", Box(0, 0, 500, 195), net="B")
    print("licon in 0.17 x 0.17 um: one cut")
    assert route.cuts(cell, "licon", Box(0, 0, 170, 170), net="B") == 1


def test_fits_counts_without_drawing():
    cell = Cell("fits", [])
    for area, expected in ((Box(0, 0, 165, 500), 0), (Box(0, 0, 170, 510), 2), (Box(0, 0, 510, 510), 4)):
        print(f"licon in {area}: {route.fits('licon', area)} cuts, expected {expected}")
        assert route.fits("licon", area) == expected
    assert not cell.cuts
    with pytest.raises(DrawError, match="pitch"):
        route.fits("licon", Box(0, 0, 170, 510), pitch=300)


def test_unknown_cut_layer_is_refused():
    print("cut layer via9: refused by name")
    with pytest.raises(DrawError, match="'via9' is not a cut layer"):
        route.fits("via9", Box(0, 0, 500, 500))
    with pytest.raises(DrawError, match="'via9' is not a cut layer"):
        route.cuts(Cell("cuts", []), "via9", Box(0, 0, 500, 500), net="B")


def test_stack_refuses_a_box_just_under_one_via():
    print(f"via1 landing is {route.landing('via1')} nm")
    cell = Cell("stack", [])
    with pytest.raises(DrawError, match=r"net G: no via1 fits in a box of 0\.315 x 0\.4 um"):
        route.stack(cell, Box(0, 0, 315, 400), "met1", "met2", "G")
    assert not cell.shapes and not cell.cuts
    counts = route.stack(cell, Box(0, 0, 320, 320), "met1", "met2", "G")
    print(f"0.32 um box: {counts}")
    assert counts == {"via1": 1}


def test_stack_refuses_garbled_metals():
    print("stack from met1 to met9, and from met2 to met2: refused")
    with pytest.raises(DrawError, match="'met9' is not a metal"):
        route.stack(Cell("stack", []), Box(0, 0, 1000, 1000), "met1", "met9", "G")
    with pytest.raises(DrawError, match="no via stack from met2 up to met2"):
        route.stack(Cell("stack", []), Box(0, 0, 1000, 1000), "met2", "met2", "G")
