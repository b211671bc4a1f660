"""Arrays in two rows and the common-centroid pair"""

import re
from pathlib import Path

import klayout.db as db
import pytest

from tritile import mos as geometry, tiler
from tritile.cell import Box, DrawError
from tritile.primitives import array, diff_pair, mirror, mirror_pattern
from tritile.primitives.output_stage import out_nmos, out_pmos

ROOT = Path(__file__).resolve().parents[1]


def centroid(rows, letter):
    points = [(x, y) for y, row in enumerate(rows) for x, key in enumerate(row) if key == letter]
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points), len(points)


@pytest.mark.parametrize("fingers", [2, 4, 10, 28, 30])
def test_pair_rows_share_one_centroid(fingers):
    rows = tiler.pair_rows(fingers)
    first, second = centroid(rows, "A"), centroid(rows, "B")
    print(f"{fingers} fingers: {rows}, A at {first}, B at {second}")
    assert first == second[:2] + (fingers,) or first[:2] == second[:2]
    assert first[2] == second[2] == fingers
    assert len(rows[0]) == len(rows[1]) == fingers


def test_pair_refuses_an_odd_count_by_name():
    # 28 fingers a device and a dummy at each end of both rows
    assert len(diff_pair("pfet", 10, 1, 28).fingers) == 2 * 28 + 4
    for fingers in (27, 1):
        with pytest.raises(DrawError, match=f"fingers = {fingers}"):
            diff_pair("pfet", 10, 1, fingers)


def test_pair_netlist_holds_both_devices_and_their_dummies():
    cell = diff_pair("nfet", 15, 2, 10)
    groups = {}
    for key, count in cell.device_groups().items():
        groups[key[3], key[4]] = groups.get((key[3], key[4]), 0) + count
    print(groups)
    assert groups[("D1", "G1")] == 10 and groups[("D2", "G2")] == 10
    assert groups[("D1", "S")] == groups[("D2", "S")] == 2
    assert sorted(cell.ports) == ["B", "D1", "D2", "G1", "G2", "S"]


def test_rows_at_and_past_the_two_that_the_tiler_draws():
    # AA in each row, with a dummy at each end
    assert len(array("nfet", 5, 0.5, "AA", {"A": "D"}, rows=2).fingers) == 2 * (2 + 2)
    for rows in (0, 3, 1.5):
        with pytest.raises(DrawError, match="rows"):
            array("nfet", 5, 0.5, "AA", {"A": "D"}, rows=rows)


def test_mirror_refuses_a_count_that_does_not_split_into_rows():
    # 16 fingers of D, 4 of DS and a dummy at each end of both rows
    assert len(mirror("pfet", 5, 0.5, 16, [4, 1], ["D", "DS"], rows=2).fingers) == 16 + 4 + 4
    with pytest.raises(DrawError, match="5 fingers of DS do not split into 2 rows"):
        mirror("pfet", 5, 0.5, 20, [4, 1], ["D", "DS"], rows=2)


def test_two_rows_refuse_straps_that_do_not_fit():
    # 10 um fingers leave about 21 um for straps that need 38.5 um at 37.5 mA
    with pytest.raises(DrawError, match="do not fit over two rows"):
        mirror("nfet", 10, 2, 40, [4, 1], ["D", "DS"], currents=30.0, rows=2)


def merged(cell, layer):
    shapes = db.Region()
    for box in cell.shapes.get(layer, []):
        shapes.insert(db.Box(*box))
    return shapes.merged()


def gate_ends(gate_ends):
    return array("pfet", 10, 0.5, "AAAA", {"A": "D"}, source="S", bulk="S", butted=True, gate_ends=gate_ends)


@pytest.mark.parametrize("ends", [1, 2])
def test_gate_ends_draw_a_poly_bar_below_the_row_and_above_it_on_request(ends):
    cell = gate_ends(ends)
    width = 10000
    active = [gate.x0 for gate in tiler.plan_row(".AAAA.", 500, butted=True).gates if gate.key == "A"]
    span = active[-1] + 500 - active[0]
    poly, licon, met3 = merged(cell, "poly"), merged(cell, "licon"), merged(cell, "met3")
    bands = {"below": db.Box(-10000, geometry.BAR_BOTTOM, 20000, geometry.BAR_TOP),
             "above": db.Box(-10000, width - geometry.BAR_TOP, 20000, width - geometry.BAR_BOTTOM)}
    bars = {side: [polygon.bbox().width() for polygon in (poly & db.Region(band)).each()
                   if polygon.bbox().width() > 500] for side, band in bands.items()}
    contacts = {side: (licon & db.Region(band)).count() for side, band in bands.items()}
    print(f"gate_ends = {ends}: poly bars {bars}, gate contacts {contacts}")

    # below: one bar across the four active gates, and a contact on each gate and dummy
    assert bars["below"] == [span] and contacts["below"] == 4 + 2
    if ends == 1:
        assert bars["above"] == [] and contacts["above"] == 0
        return

    # above: the same bar and a contact on each active gate, the gates and both bars one piece of poly apart
    # from the dummies, and both straps joined to the gate pin by a spine
    assert bars["above"] == [span] and contacts["above"] == 4
    assert poly.count() == 1 + 2
    pin = next(pin.box for pin in cell.pins if pin.net == "G")
    strap = next(polygon for polygon in met3.each() if polygon.bbox().contains(db.Point(pin.x0, pin.y0)))
    assert strap.bbox().top >= width - geometry.BAR_TOP and strap.bbox().bottom <= geometry.BAR_BOTTOM


def test_gate_ends_refused_where_they_cannot_be_drawn():
    for ends in (0, 3, True, "2", 1.5, 2.0):
        with pytest.raises(DrawError, match=f"gate_ends = {ends!r}: a gate is contacted at one end or at both"):
            gate_ends(ends)
    with pytest.raises(DrawError, match="gate_ends = 2 needs butted taps, because the tap row"):
        array("pfet", 10, 0.5, "AAAA", {"A": "D"}, gate_ends=2)
    with pytest.raises(DrawError, match="gate_ends = 2 needs one row"):
        mirror("pfet", 10, 0.5, 8, [4, 1], ["D", "DS"], rows=2, butted=True, gate_ends=2)

    # 38.5 um of straps at 37.5 mA over 20 um fingers
    with pytest.raises(DrawError, match="straps of 38.5 um do not fit between the gate straps of a row of 20 um"):
        mirror("pfet", 20, 0.5, 72, [4, 1], ["D", "DS"], currents=30.0, butted=True, gate_ends=2)


def test_output_pmos_straps_sit_at_the_middle_of_its_fingers():
    cell = out_pmos()
    straps = [pin.box for pin in cell.pins if pin.layer == "met4" and pin.net in ("S", "DS", "D")][:3]
    low, high = min(box.y0 for box in straps), max(box.y1 for box in straps)
    print(f"straps from {low / 1000} to {high / 1000} um over 98 um fingers")
    assert abs((low + high) / 2 - 49000) <= 5


def test_output_pmos_row_pairs_its_replica_fingers_about_the_centre():
    cell = out_pmos()
    groups = {key[3]: count for key, count in cell.device_groups().items() if key[4] == "G"}
    print(groups)
    assert groups == {"D": 72, "DS": 18}
    # nine replica pairs: an odd pair at the centre, the rest spread in pairs on both sides
    pattern = mirror_pattern({"A": 72, "B": 18})
    print(pattern)
    assert pattern == pattern[::-1] and pattern.count("B") == 18
    assert "ABA" not in pattern and "BAB" not in pattern


def test_output_arrays_fit_their_area():
    pmos, nmos = out_pmos().bbox(), out_nmos().bbox()
    print(f"out_pmos {pmos.width * pmos.height / 1e6:.0f} um2, out_nmos {nmos.width * nmos.height / 1e6:.0f} um2")
    # out_pmos in one row of 92 fingers of 98 um with 47 butted source regions of 1 um in place of 0.29 um
    # and its gates contacted at both ends, against 6,284 um2 for the 49 um fingers contacted below
    assert 11000e6 <= pmos.width * pmos.height <= 13000e6

    # out_nmos stays one row of 100 fingers of 5/1 um, its straps over and above the fingers
    assert nmos.width * nmos.height == pytest.approx(5808e6, rel=0.01)


@pytest.mark.parametrize("strap, carried", [(Box(0, 15000, 10, 20000), 0.7), (Box(0, 0, 10, 5000), 0.75)])
def test_stripe_current_counts_the_rows_beyond_its_strap(strap, carried):
    # one region of 0.5 mA a row over two rows of 10 um: a strap over the second row takes the whole first
    # row and part of the second past its lower edge, and one over the first row takes the rest past its top
    spans = [(0, 10000), (11000, 21000)]
    tiler.check_stripes([0.5], spans, lambda index: strap, [carried])
    with pytest.raises(DrawError, match="stripe current"):
        tiler.check_stripes([0.5], spans, lambda index: strap, [carried - 0.001])


def test_wiring_bench_reference_matches_the_committed_arrays():
    deck = (ROOT / "benches" / "wiring.sp").read_text()
    for cell, model in (("out_pmos", "pfet"), ("out_nmos", "nfet")):
        netlist = (ROOT / "netlist" / f"{cell}.spice").read_text()
        sizes = re.findall(rf"{model}_g5v0d10v5 W=(\S+) L=(\S+) nf=1 m=(\d+)", netlist)
        active = [line for line in netlist.splitlines() if line.startswith("X") and " G " in f" {line} "]
        drawn = sum(int(re.search(r" m=(\d+)", line)[1]) for line in active)
        width, length = sizes[0][:2]
        reference = re.search(rf"{model}_g5v0d10v5 W={width} L={length} nf=1 m=(\d+) mult=(\d+)", deck)
        print(f"{cell}: {drawn} active fingers of {width}/{length}, reference {reference and reference.groups()}")
        assert reference and int(reference[1]) == int(reference[2]) == drawn
