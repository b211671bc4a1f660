"""Resistor and MIM capacitor primitives"""

import re
from pathlib import Path

import pytest

from tritile import passive
from tritile.cell import DrawError
from tritile.blocks.linear_amp import divider_pattern, load_sizes
from tritile.cells import catalogue

ROOT = Path(__file__).resolve().parents[1]


def elements(cell):
    return [line for line in cell.spice().splitlines() if line.startswith("X")]


def test_divider_is_a_common_centroid_of_both_resistors():
    pattern = divider_pattern(4, 2)
    print(pattern)
    for letter in "AB":
        places = [index for index, key in enumerate(pattern) if key == letter]
        assert sum(places) / len(places) == (len(pattern) - 1) / 2
    assert pattern == pattern[::-1]


def test_series_chain_joins_heads_on_alternate_sides():
    heads = passive.series_heads("A", 4, "VFB", "FB")
    print(heads)
    assert heads[0][1] == "VFB" and heads[-1][1] == "FB"
    for (bottom, top), (next_bottom, next_top) in zip(heads, heads[1:]):
        assert bottom == next_bottom or top == next_top
    odd = passive.series_heads("B", 3, "P", "N")
    assert odd[0][1] == "P" and odd[-1][0] == "N"


@pytest.mark.parametrize("order", [1, -1])
def test_tracks_of_overlapping_spans_take_two_levels(order):
    spans = dict(list({"first": (0, 5000), "second": (4000, 9000), "third": (12000, 15000)}.items())[::order])
    levels = passive.assign_tracks(spans)
    print(levels)
    assert levels["first"] != levels["second"]
    assert max(levels.values()) == 1


def test_divider_netlist_holds_six_units_between_its_terminals():
    cell = catalogue()["fb_divider"]()
    lines = elements(cell)
    print("\n".join(lines))
    assert len(lines) == 6
    assert all("sky130_fd_pr__res_high_po_2p85 L=20.65" in line for line in lines)
    assert sorted(cell.ports) == ["B", "FB", "VFB", "VSS"]


def test_resistor_refusals_by_name():
    with pytest.raises(DrawError, match="width = 1.5 um is not a body width"):
        passive.resistor(1.5, 10, "A", {"A": ("P", "N")})
    with pytest.raises(DrawError, match="terminals"):
        passive.resistor(1.41, 10, "AB", {"A": ("P", "N")})
    with pytest.raises(DrawError, match="connection"):
        passive.resistor(1.41, 10, "A", {"A": ("P", "N")}, connection="star")
    with pytest.raises(DrawError, match="pattern"):
        passive.resistor(1.41, 10, "a1", {"A": ("P", "N")})


def test_resistor_current_at_and_past_the_rule():
    # 0.1 mA per um of a 1.41 um body allows 0.141 mA a unit; in parallel, two units share the current
    single = passive.resistor(1.41, 10, "A", {"A": ("P", "N")}, currents={"A": 0.141})
    assert [nodes for _, nodes, _ in single.elements] == [["P", "N", "B"]]
    parallel = passive.resistor(1.41, 10, "AA", {"A": ("P", "N")}, connection="parallel", currents={"A": 0.282})
    units = [nodes for _, nodes, _ in parallel.elements]
    print(f"parallel units: {units}")
    assert units == [["P", "N", "B"]] * 2
    with pytest.raises(DrawError, match="0.1415 mA a unit is over the 0.1410 mA"):
        passive.resistor(1.41, 10, "A", {"A": ("P", "N")}, currents={"A": 0.1415})
    with pytest.raises(DrawError, match="over"):
        passive.resistor(1.41, 10, "AA", {"A": ("P", "N")}, connection="parallel", currents={"A": 0.283})


def unit_side():
    """Side of one cc_mim unit: half the block's compensation capacitor."""
    side = load_sizes()["compensation"]["capacitor"]["width"] / 2
    return f"{side:g}"


def test_mim_array_and_refusals():
    cell = catalogue()["cc_mim"]()
    lines = elements(cell)
    print("\n".join(lines))
    side = unit_side()
    assert len(lines) == 4 and all(f"W={side} L={side}" in line and " m=1" in line for line in lines)
    assert "met3" not in {pin.layer for pin in cell.pins if pin.net == "TOP"}
    with pytest.raises(DrawError, match="under the 2 um"):
        passive.mim_cap(1.995, 10, 1, 1)
    with pytest.raises(DrawError, match="columns"):
        passive.mim_cap(10, 10, 0, 1)


def test_metal3_only_forms_the_bottom_plate():
    cell = passive.mim_cap(10, 10, 2, 1)
    nets = {net for net, layers in cell.nets.items() if "met3" in layers}
    assert nets == {"BOT"}


def test_hand_figures_of_the_rows_follow_the_kit_models():
    # the rows of signoff/primitives.toml bound each value to 5 % about these hand figures
    def high_po(width, length):
        return 345.83 / (width - 0.001 + 0.1558) + 325 * (length + 0.247) / (width - 0.001)
    config = (ROOT / "signoff" / "primitives.toml").read_text()
    bounds = {name: (float(low), float(high)) for name, low, high in
              re.findall(r'name = "(\w+_value)"\nfigure = "\S+"\nmin = (\S+)\nmax = (\S+)', config)}
    hand = {"divider_value": 6 * high_po(2.85, 20.65) / 1000, "bias_value": high_po(1.41, 24.55) / 1000,
            "sense_value": high_po(5.73, 23.4) / 14,
            "miller_value": 4 * 2.0 * (float(unit_side()) + 0.15) ** 2 / 1000}
    print(hand, bounds)
    for name, value in hand.items():
        low, high = bounds[name]
        assert low == pytest.approx(0.95 * value, rel=2e-3) and high == pytest.approx(1.05 * value, rel=2e-3)


@pytest.mark.parametrize("width, slots", [(0.35, 1), (0.69, 1), (1.41, 2), (2.85, 4), (5.73, 8)])
def test_every_head_carries_its_licon_slots(width, slots):
    # Magic extracts a head without licon as a resistor all the same, so the count is checked here
    cell = passive.resistor(width, 10, "A", {"A": ("P", "N")})
    heads = [box for box in cell.shapes["licon"] if box.height == passive.SLOT[1]]
    print(f"{width} um: {len(heads)} slots")
    assert len(heads) == 3 * 2 * slots
    assert all(box.width == passive.SLOT[0] for box in heads)


def test_terminal_named_as_an_inner_net_is_refused():
    # a terminal A_1 would join the inner net between the first two units of A in series
    with pytest.raises(DrawError, match=r"nets \['A_1'\] are names that the resistor gives"):
        passive.resistor(1.41, 10, "AAA", {"A": ("A_1", "N")})
    with pytest.raises(DrawError, match=r"nets \['dummy_3'\]"):
        passive.resistor(1.41, 10, "A", {"A": ("P", "N")}, body="dummy_3")
    print(passive.resistor(1.41, 10, "A", {"A": ("B_1", "N")}).name)


def test_mim_unit_past_the_kit_side_is_refused():
    print(passive.mim_cap(passive.MIM_SIDE_MAX, 2, 1, 1).name)
    with pytest.raises(DrawError, match="length = 30.005 um is over the 30 um side"):
        passive.mim_cap(2, passive.MIM_SIDE_MAX + 0.005, 1, 1)
