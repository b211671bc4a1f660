"""Body taps butted into the source regions of devices whose source is their body"""

import math

import klayout.db as db
import pytest

from tritile import guard, mos as geometry, tech, tiler
from tritile.cell import DrawError
from tritile.primitives import array, mirror, mos
from tritile.primitives.output_stage import out_pmos
from tritile.tech import Rule


def region(cell, layer):
    shapes = db.Region()
    for box in cell.shapes.get(layer, []):
        shapes.insert(db.Box(*box))
    return shapes.merged()


def out_pmos_core(current_ma=30.0):
    return mirror("pfet", 98, 0.5, 72, [4, 1], ["D", "DS"], currents=current_ma, name="out_pmos_core", butted=True,
                  gate_ends=2)


# refusals

@pytest.mark.parametrize("kind", ["pfet", "nfet"])
def test_butted_taps_refused_where_the_source_is_not_the_body(kind):
    name = f"{kind[0]}array_w49_l0p5_aa_butted_[0-9a-f]{{6}}"
    with pytest.raises(DrawError, match=f"{name}: butted source taps join the source to the body, and source S "
                                        "is not body B"):
        array(kind, 49, 0.5, "AA", {"A": "D"}, source="S", bulk="B", butted=True)


def test_butted_array_takes_its_source_as_its_body():
    cell = array("pfet", 49, 0.5, "AA", {"A": "D"}, source="S", bulk="S", butted=True)
    print(cell.ports)
    assert cell.ports == ["D", "G", "S"]
    assert {finger.bulk for finger in cell.fingers} == {"S"}


# placement

@pytest.mark.parametrize("fingers", [".AA.", ".AB.", ".ABBA.", ".AABBAA."])
def test_every_source_region_holds_a_tap_and_no_drain_does(fingers):
    plan = tiler.plan_row(fingers, 500, butted=True)
    sources = [item for item in plan.regions if item.key == tiler.SOURCE]
    print(f"{fingers}: {len(sources)} source regions, taps at {plan.taps()}")
    assert len(plan.taps()) == len(sources) and all(item.butted for item in sources)
    assert not any(item.butted for item in plan.regions if item.key != tiler.SOURCE)


def test_plain_row_has_no_taps():
    plan = tiler.plan_row(".AABB.", 500)
    assert plan.taps() == [] and {item.width for item in plan.regions} == {tiler.SD_WIDTH}


def test_source_region_width_from_the_rules():
    # diffusion of 0.3 um beside each gate (poly.6) and a tap of 0.4 um between (difftap.5)
    assert geometry.BUTTED_REGION == 1000
    columns = geometry.BUTTED_COLUMNS
    gaps = [right - left - Rule.licon for left, right in zip(columns, columns[1:])]
    print(f"contact columns at {columns}, gaps {gaps}")
    assert min(gaps) >= Rule.licon_space
    # mcon sits on the two diffusion columns only, far apart, so Magic merges none of them
    assert columns[2] - columns[0] - Rule.licon > 2 * Rule.mcon_space
    assert columns[0] >= Rule.licon_to_gate and geometry.BUTTED_REGION - columns[-1] - Rule.licon >= Rule.licon_to_gate
    # the tap's contacts keep licon.5b from the diffusion beside the strip
    tap0 = Rule.butted_tap_to_gate
    assert columns[1] - tap0 >= Rule.tap_contact_to_diff
    assert tap0 + Rule.butted_tap - columns[1] - Rule.licon >= Rule.tap_contact_to_diff


# drawn geometry of the output PMOS's core

@pytest.fixture(scope="module")
def core():
    return out_pmos_core()


def test_taps_keep_poly6_from_every_gate(core):
    taps, poly, diff = region(core, "tap"), region(core, "poly"), region(core, "diff")
    gates = poly & diff
    gaps = [max(gate.bbox().left - tap.bbox().right, tap.bbox().left - gate.bbox().right)
            for tap in taps.each() for gate in gates.each()]
    print(f"{taps.count()} tap strips, nearest gate {min(gaps)} nm away")
    assert min(gaps) >= Rule.butted_tap_to_gate


def test_taps_are_butted_wide_and_under_their_own_implant(core):
    taps, diff = region(core, "tap"), region(core, "diff")
    nsdm, psdm = region(core, "nsdm"), region(core, "psdm")
    assert (taps & diff).is_empty()
    assert (nsdm & psdm).is_empty()
    assert (taps - nsdm).is_empty()
    for tap in taps.each():
        box = tap.bbox()
        assert box.width() >= Rule.butted_tap
        # diffusion touches the strip along both long sides
        left = db.Region(db.Box(box.left - 5, box.bottom, box.left, box.top))
        right = db.Region(db.Box(box.right, box.bottom, box.right + 5, box.top))
        assert (left - diff).is_empty() and (right - diff).is_empty()


def test_tap_contacts_keep_licon5b_from_the_diffusion(core):
    taps, diff = region(core, "tap"), region(core, "diff")
    contacts = [box for kind, box in core.tap_contacts]
    assert contacts and all(kind == "n" for kind, _ in core.tap_contacts)
    for box in contacts:
        inside = db.Box(*box)
        assert (db.Region(inside) - taps).is_empty()
        assert (db.Region(inside.enlarged(Rule.tap_contact_to_diff - 5, Rule.tap_contact_to_diff - 5)) & diff).is_empty()


def test_wide_fingers_pass_latch_up_only_with_butted_taps():
    # 100 um fingers in a row of 40 are far past the 27.39 um that the ring's taps reach
    assert mos("pfet", 100, 0.5, 40, butted=True).fingers
    with pytest.raises(DrawError, match="LU.3"):
        mos("pfet", 100, 0.5, 40)
    core = mirror("pfet", 100, 0.5, 40, [4, 1], ["D", "DS"], butted=True)
    guard.check_latchup(core, "n")
    with pytest.raises(DrawError, match="LU.2"):
        guard.check_latchup(core, "p")


# stripes

def test_source_stripes_widen_with_their_regions():
    plan = tiler.plan_row(".AA.", 500, butted=True)
    widths = {item.key: item.stripe for item in plan.regions}
    print(widths)
    assert widths == {tiler.SOURCE: 1220, "A": 510}


@pytest.mark.parametrize("capacities", [[0.6, 0.4], [0.4, 0.6]])
def test_each_stripe_is_held_to_its_own_capacity(capacities):
    # two regions of 0.5 mA with the strap at the bottom, so each stripe carries all of it
    strap = tiler.Box(0, -1000, 10, 0)
    with pytest.raises(DrawError, match="stripe current 0.5000 mA over 0.4000 mA"):
        tiler.check_stripes([0.5, 0.5], [(0, 10000)], lambda index: strap, capacities)
    tiler.check_stripes([0.5, 0.5], [(0, 10000)], lambda index: strap, [0.5, 0.5])


def test_stripe_capacities_must_match_the_regions():
    strap = tiler.Box(0, -1000, 10, 0)
    with pytest.raises(ValueError):
        tiler.check_stripes([0.5, 0.5], [(0, 10000)], lambda index: strap, [0.6])


def hand_stripe_limit():
    """Main-device current in mA at which the busiest stripe of out_pmos reaches the current-density rule,
    from the strap stack: S (1.25 I), DS (0.25 I) and D (I) at 2 mA/um, centred over 98 um fingers, every
    stripe of two fingers at I / 72 each, drain stripes 0.51 um and source stripes 1.22 um."""
    width, gap = 98.0, 0.5

    def worst(current):
        heights = [max(1.0, share * current / 2) for share in (1.25, 0.25, 1.0)]
        s0 = (width - sum(heights) - 2 * gap) / 2
        ds0 = s0 + heights[0] + gap
        d0 = ds0 + heights[1] + gap
        load = 2 * current / 72
        carried = {"S": load * max(s0, width - (s0 + heights[0])) / width / 1.22,
                   "DS": load * max(ds0, width - (ds0 + heights[1])) / width / 0.51,
                   "D": load * max(d0, width - (d0 + heights[2])) / width / 0.51}
        return max(carried.values())

    low, high = 1.0, 100.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if worst(middle) < 1 else (low, middle)
    return low


def test_output_pmos_stripes_at_and_past_the_hand_limit():
    limit = hand_stripe_limit()
    print(f"hand limit {limit:.2f} mA of main current; drawn at 30 mA")
    assert 30 < limit < 40
    assert out_pmos_core(math.floor(limit * 10 - 1) / 10).fingers
    with pytest.raises(DrawError, match="stripe current"):
        out_pmos_core(math.ceil(limit * 10 + 1) / 10)


# the drawn output PMOS

def test_output_pmos_is_one_row_of_98_um_fingers_with_18_replica_fingers():
    cell = out_pmos()
    groups = {key[3]: count for key, count in cell.device_groups().items() if key[4] == "G"}
    widths = {finger.width for finger in cell.fingers}
    print(f"{groups}, widths {widths}, ports {cell.ports}")
    assert groups == {"D": 72, "DS": 18} and widths == {98000}
    assert cell.ports == ["D", "DS", "G", "S", "SUB"]
    assert {finger.bulk for finger in cell.fingers} == {"S"}
    assert tech.nm(98) * 18 * tech.nm(0.5) >= 880e6


# pmos_gate_ohm of the wiring bench at tt, Magic's poly sheet resistance and its gate contact (sky130A.tech)
BENCH_GATE_OHM = 29.1
POLY_OHM_PER_SQUARE = 48.2
GATE_CONTACT_OHM = 152.0


def gate_ohm_by_hand(cell):
    """Gate resistance of a cell's active fingers as Magic extracts it: the gate terminal sits at each
    finger's mid-height, fed from every contacted end through half the finger's poly and one contact."""
    gates = sorted((region(cell, "poly") & region(cell, "diff")).each(), key=lambda gate: gate.bbox().left)
    contacts = cell.shapes["licon"]
    ends = [sum(1 for box in contacts if gate.bbox().left <= box[0] and box[2] <= gate.bbox().right)
            for gate in gates[1:-1]]
    finger = next(finger for finger in cell.fingers if finger.gate == "G")
    half = POLY_OHM_PER_SQUARE * finger.width / finger.length / 2
    return 1 / sum(count / (half + GATE_CONTACT_OHM) for count in ends), ends


def test_output_pmos_gate_resistance_by_hand_against_the_bench():
    cell = out_pmos()
    hand, ends = gate_ohm_by_hand(cell)
    print(f"{len(ends)} fingers contacted at {set(ends)} ends: {hand:.1f} ohm by hand, {BENCH_GATE_OHM} ohm "
          "on the wiring bench")
    assert len(ends) == 90 and set(ends) == {2}
    assert hand == pytest.approx(27.1, abs=0.05)

    # one end contacted would double the count, past these bounds
    assert 0.8 <= BENCH_GATE_OHM / hand <= 1.25


@pytest.mark.parametrize("width", [10, 19, 20, 21, 24, 49, 98])
def test_a_diffusion_contact_sits_at_the_finger_mid_height(width):
    # Magic's resistance extraction attaches a device's source terminal at the middle of its source edge;
    # an odd count of contacts in each diffusion column of a butted region puts one there (widths 20, 24,
    # 49 and 98 um give an even count at the plain inset)
    cell = mos("pfet", width, 0.5, 2, butted=True)
    middle = tech.nm(width) // 2
    taps = region(cell, "tap")
    licons = [array for array in cell.cuts["licon"] if array.nx == 1 and array.ny > 1]
    # the diffusion columns of the butted regions: beside a tap strip, not on it
    columns = [array for array in licons if (db.Region(db.Box(*array.box)) & taps).is_empty()
               and not (db.Region(db.Box(*array.box).enlarged(300, 0)) & taps).is_empty()]
    strips = [polygon for polygon in taps.each() if polygon.bbox().width() == Rule.butted_tap]
    assert strips and len(columns) == 2 * len(strips)
    for array in columns:
        rows = [array.y0 + index * array.pitch_y for index in range(array.ny)]
        print(f"column at x = {array.x0}: {array.ny} contacts")
        assert any(y <= middle <= y + array.size for y in rows)


@pytest.mark.parametrize("width", [10, 20, 49, 98, 100])
def test_li_covers_every_tap_contact(width):
    # at 98 um the diffusion columns move in for their odd count and the tap's column reaches past them
    cell = mos("pfet", width, 0.5, 2, butted=True)
    li = region(cell, "li")
    uncovered = [box for _, box in cell.tap_contacts if not (db.Region(db.Box(*box)) - li).is_empty()]
    print(f"{width} um: {len(cell.tap_contacts)} tap columns, {len(uncovered)} not under li")
    assert cell.tap_contacts and not uncovered
