"""Parameters that the library refuses"""

import pytest

from tritile import guard
from tritile.cell import DrawError
from tritile.primitives import array, mirror, mos


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_length_at_and_past_the_model(kind):
    assert mos(kind, 5, 0.5, 1).fingers
    assert mos(kind, 5, 100, 1).fingers
    for length in (0.495, 100.005):
        print(f"{kind} length {length} um")
        with pytest.raises(DrawError, match=f"length = {length} um is outside the 0.5 to 100 um that the kit's "
                                            f"sky130_fd_pr__{kind}_g5v0d10v5 model covers"):
            mos(kind, 5, length, 1)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_width_at_and_past_the_model(kind):
    assert mos(kind, 0.42, 0.5, 1).fingers
    assert mos(kind, 100, 0.5, 1).fingers
    for width in (0.415, 100.005, 0.29):
        print(f"{kind} width {width} um")
        with pytest.raises(DrawError, match=f"width = {width} um is outside the 0.42 to 100 um"):
            mos(kind, width, 0.5, 1)


@pytest.mark.parametrize("length", [2.335, 3.535, 3.845, 5.375])
def test_length_of_odd_grid_steps_draws(length):
    cell = mos("nfet", 2, length, 3)
    print(f"{cell.name}: {len(cell.fingers)} fingers")
    assert {finger.length for finger in cell.fingers} == {round(length * 1000)}


@pytest.mark.parametrize("kind, rule", [("nfet", "LU.2"), ("pfet", "LU.3")])
def test_finger_width_at_and_past_the_latch_up_distance(kind, rule):
    # a row of 40 fingers is too long for the ring's sides to reach its middle, so the tap row above the
    # fingers and the ring below them must reach every point of a finger between them
    assert mos(kind, 27.39, 0.5, 40).fingers
    with pytest.raises(DrawError, match=f"width = 27.395 um puts .* more than 15 um from .* tap contact "
                                        f"\\(latch-up rule {rule}\\)"):
        mos(kind, 27.395, 0.5, 40)


def test_short_row_takes_wide_fingers_from_its_ring_sides():
    assert mos("nfet", 40, 0.5, 10).fingers


def test_off_grid_sizes():
    assert mos("nfet", 5.005, 0.5, 1).fingers
    with pytest.raises(DrawError, match="width = 5.002 um is off the 5 nm grid"):
        mos("nfet", 5.002, 0.5, 1)
    with pytest.raises(DrawError, match="length = 0.503 um is off the 5 nm grid"):
        mos("nfet", 5, 0.503, 1)


def test_finger_count():
    assert len(mos("pfet", 5, 0.5, 1).fingers) == 3
    for fingers in (0, -1, 1.5, True):
        with pytest.raises(DrawError, match="fingers"):
            mos("pfet", 5, 0.5, fingers)


def test_unknown_device():
    with pytest.raises(DrawError, match="kind = 'nokit'"):
        mos("nokit", 5, 0.5, 1)
    with pytest.raises(DrawError, match="kind"):
        array("nokit_pfet", 5, 0.5, "AA", {"A": "D"})


def test_ratio_in_whole_fingers():
    assert mirror("pfet", 5, 0.5, 12, [4, 1], ["D", "DS"]).fingers
    with pytest.raises(DrawError, match="ratio = \\[4, 1\\] of 10 fingers gives 2.5 fingers"):
        mirror("pfet", 5, 0.5, 10, [4, 1], ["D", "DS"])
    with pytest.raises(DrawError, match="ratio"):
        mirror("pfet", 5, 0.5, 12, [4], ["D"])
    with pytest.raises(DrawError, match="ratio"):
        mirror("pfet", 5, 0.5, 12, [4, 0], ["D", "DS"])


@pytest.mark.parametrize("pattern", ["", "AB1A", "abba", "A B", None, "AÄ"])
def test_garbled_pattern(pattern):
    with pytest.raises(DrawError, match="pattern"):
        array("nfet", 5, 0.5, pattern, {"A": "D", "B": "E"})


def test_pattern_and_nets_disagree():
    assert array("nfet", 5, 0.5, "ABBA", {"A": "D", "B": "E"}).fingers
    with pytest.raises(DrawError, match="drains"):
        array("nfet", 5, 0.5, "ABBA", {"A": "D"})


def test_mirror_current_at_and_past_the_rule():
    # eight fingers of A share drain stripes in pairs; a strap over the fingers takes part of each stripe's
    # current before its end, so 2.203 mA puts 0.51 mA through the busiest 0.51 um stripe
    assert mirror("pfet", 20, 0.5, 8, [4, 1], ["D", "DS"], currents=2.203).fingers
    with pytest.raises(DrawError, match="stripe current 0.510[1-9] mA over 0.5100 mA"):
        mirror("pfet", 20, 0.5, 8, [4, 1], ["D", "DS"], currents=2.204)


def test_stripe_current_at_and_past_the_rule():
    # two fingers share one drain stripe of 0.51 um on metal 1 and metal 2 at 0.5 mA/um each; the drain
    # strap lies from 1.6 to 2.6 um over the 5 um fingers, so the stripe carries the 48 % injected above it
    assert array("nfet", 5, 0.5, "AA", {"A": "D"}, currents={"A": 1.062}).fingers
    with pytest.raises(DrawError, match="current-density rule"):
        array("nfet", 5, 0.5, "AA", {"A": "D"}, currents={"A": 1.063})


def test_latch_up_check_refuses_a_cell_without_taps():
    bare = array("nfet", 5, 0.5, "AA", {"A": "D"})
    assert not bare.tap_contacts
    with pytest.raises(DrawError, match="LU.2"):
        guard.check_latchup(bare, "p")
    ringed = mos("nfet", 5, 0.5, 2)
    guard.check_latchup(ringed, "p")
    with pytest.raises(DrawError, match="LU.3"):
        guard.check_latchup(ringed, "n")
