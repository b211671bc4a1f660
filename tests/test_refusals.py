"""Parameters that the library refuses"""

import pytest

from tritile.cell import DrawError
from tritile.primitives import array, mirror, mos


def test_length_at_and_under_minimum():
    assert mos("nfet", 5, 0.5, 1).fingers
    with pytest.raises(DrawError, match="length"):
        mos("nfet", 5, 0.495, 1)


def test_width_at_and_under_minimum():
    assert mos("pfet", 0.29, 0.5, 1).fingers
    with pytest.raises(DrawError, match="width"):
        mos("pfet", 0.285, 0.5, 1)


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


def test_stripe_current_at_and_past_the_rule():
    # two fingers share one drain stripe of 0.51 um on metal 1 and metal 2 at 0.5 mA/um each
    assert array("nfet", 5, 0.5, "AA", {"A": "D"}, currents={"A": 0.51}).fingers
    with pytest.raises(DrawError, match="current-density rule"):
        array("nfet", 5, 0.5, "AA", {"A": "D"}, currents={"A": 0.52})
