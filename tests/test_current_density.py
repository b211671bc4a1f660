"""Strap sizes against a hand calculation of the current-density rule"""

import pytest

from tritile.primitives.output_stage import out_nmos, out_pmos


@pytest.mark.parametrize("build", [out_pmos, out_nmos])
def test_strap_heights_follow_the_current(build):
    # 30 mA in the main device and 7.5 mA in the 1:4 replica, on metal 3 and 4 at 1.0 mA/um each
    expected = {"S": 18.75, "D": 15.0, "DS": 3.75}
    cell = build()
    straps = {}
    for pin in cell.pins:
        if pin.layer == "met4" and pin.box.width > 50000:
            straps[pin.net] = pin.box.height / 1000
    print(f"{cell.name} strap heights {straps}")
    assert straps == pytest.approx(expected)


def test_straps_stack_source_first_and_main_drain_outermost():
    cell = out_pmos()
    straps = sorted((pin.box.y0, pin.net) for pin in cell.pins if pin.layer == "met4" and pin.box.width > 50000)
    assert [net for _, net in straps] == ["S", "DS", "D"]
