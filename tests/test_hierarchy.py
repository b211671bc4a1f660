"""Placed cells, their pins and the views of a parent"""

import itertools

import klayout.db as db
import pytest

from tritile import cell as cell_module
from tritile.cell import ORIENTATIONS, Box, Cell, CutArray, DrawError, Transform
from tritile.primitives import array, guard_ring, mirror, mos, pattern_tag


def child(name="leaf"):
    """A small cell with two pins of unequal size, so that every turn and mirror shows."""
    cell = Cell(name, ["A", "B"])
    cell.pin("A", "met1", Box(0, 0, 400, 200))
    cell.pin("B", "met2", Box(1000, 600, 1300, 1400))
    cell.add("met1", Box(0, 0, 1300, 100), "A")
    cell.add_cuts("via1", CutArray(1050, 700, 150, 320, 320, 1, 2), "B")
    return cell


def labels_in_top(path):
    """Label text and position of every pin label, flattened into the top cell by KLayout."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = []
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        if info.datatype != 5:
            continue
        iterator = top.begin_shapes_rec(layer)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                disp = shape.text.trans.disp
                point = iterator.trans() * db.Point(disp.x, disp.y)
                found.append((shape.text.string, info.layer, point.x, point.y))
            iterator.next()
    return layout, sorted(found)


@pytest.mark.parametrize("orient", list(ORIENTATIONS))
def test_placed_pins_land_where_the_drawing_puts_them(orient, tmp_path):
    leaf = child()
    parent = Cell("parent", ["P", "Q"])
    instance = parent.place(leaf, "x1", at=(5000, 3000), orient=orient, nets={"A": "P", "B": "Q"})
    assert instance.bbox().x0 == 5000 and instance.bbox().y0 == 3000
    for pin in instance.pins:
        parent.pin(pin.net, pin.layer, pin.box)
    parent.write(tmp_path)

    # the parent's labels and the child's, as KLayout flattens them, sit at the same points
    layout, labels = labels_in_top(tmp_path / "gds" / "parent.gds")
    print(orient, labels)
    by_name = {}
    for text, layer, x, y in labels:
        by_name.setdefault((text, layer), []).append((x, y))
    for net in ("P", "Q"):
        layer = 68 if net == "P" else 69
        points = by_name[(net, layer)] + by_name[("A" if net == "P" else "B", layer)]
        assert len(points) == 2 and points[0] == points[1]
    assert sum(1 for cell in layout.each_cell() if cell.name == "leaf") == 1


def test_each_orientation_matches_klayout():
    box = Box(100, 200, 700, 500)
    for orient, (turns, mirror) in ORIENTATIONS.items():
        ours = Transform.of(orient, 30, -40).box(box)
        theirs = db.Trans(turns, mirror, 30, -40) * db.Box(*box)
        print(orient, ours, theirs)
        assert tuple(ours) == (theirs.left, theirs.bottom, theirs.right, theirs.top)
    with pytest.raises(DrawError, match="orientation 'R45'"):
        Transform.of("R45")


def test_transforms_compose_as_klayout_does():
    point = (170, -230)
    for first, second in itertools.product(ORIENTATIONS, repeat=2):
        a, b = Transform.of(first, 15, 25), Transform.of(second, -35, 45)
        composed = a.then(b).point(*point)
        expected = b.klayout() * a.klayout() * db.Point(*point)
        assert composed == (expected.x, expected.y), (first, second)


def test_turned_cut_array_keeps_its_cuts():
    array_ = CutArray(100, 200, 170, 340, 500, 3, 2)
    cell = Cell("cuts", [])
    cell.add_cuts("licon", array_)
    for orient in ORIENTATIONS:
        transform = Transform.of(orient, 1000, 0)
        turned = transform.cuts(array_)
        ours = sorted(tuple(transform.box(Box(array_.x0 + i * 340, array_.y0 + j * 500, array_.x0 + i * 340 + 170,
                                              array_.y0 + j * 500 + 170))) for i in range(3) for j in range(2))
        theirs = sorted((turned.x0 + i * turned.pitch_x, turned.y0 + j * turned.pitch_y,
                         turned.x0 + i * turned.pitch_x + 170, turned.y0 + j * turned.pitch_y + 170)
                        for i in range(turned.nx) for j in range(turned.ny))
        assert ours == theirs, orient


def test_one_definition_for_many_placements(tmp_path):
    leaf = child()
    parent = Cell("pair_of_leaves", ["P", "Q", "R"])
    left = parent.place(leaf, "left", at=(0, 0), nets={"A": "P", "B": "Q"})
    right = parent.place(leaf, "right", at=(3000, 0), orient="MY", nets={"A": "R", "B": "Q"})
    for pin in (left.pin("A"), right.pin("A"), left.pin("B")):
        parent.pin(pin.net, pin.layer, pin.box)
    targets = parent.write(tmp_path)
    netlist = targets["netlist"].read_text()
    print(netlist)
    assert netlist.count(".subckt leaf ") == 1
    assert "Xleft P Q leaf" in netlist and "Xright R Q leaf" in netlist
    assert netlist.index(".subckt leaf") < netlist.index(".subckt pair_of_leaves")

    # the child's metal is an obstruction of the parent, outside its pins
    lef = targets["lef"].read_text()
    assert "LAYER met1 ;" in lef.split("  OBS")[1]
    layout = db.Layout()
    layout.read(str(targets["gds"]))
    top = layout.top_cell()
    print([(layout.cell(instance.cell_index).name, str(instance.trans)) for instance in top.each_inst()])
    assert top.name == "pair_of_leaves" and top.child_cells() == 1


def test_write_leaves_the_cell_as_drawn(tmp_path):
    leaf = child()
    leaf.add("met1", Box(-500, -700, -300, -500))
    before = (leaf.bbox(), [pin.box for pin in leaf.pins])
    leaf.write(tmp_path)
    assert (leaf.bbox(), [pin.box for pin in leaf.pins]) == before
    lef = (tmp_path / "lef" / "leaf.lef").read_text()
    assert "SIZE 1.800 BY 2.100 ;" in lef


def test_placement_refusals():
    leaf = child()
    parent = Cell("parent", ["P"])
    with pytest.raises(DrawError, match=r"leaves ports \['B'\] without a net"):
        parent.place(leaf, "x1", nets={"A": "P"})
    with pytest.raises(DrawError, match=r"has no ports \['C'\]"):
        parent.place(leaf, "x1", nets={"A": "P", "B": "Q", "C": "R"})
    with pytest.raises(DrawError, match="instance name '1x'"):
        parent.place(leaf, "1x", nets={"A": "P", "B": "Q"})
    with pytest.raises(DrawError, match="is not a net name"):
        parent.place(leaf, "x1", nets={"A": "P", "B": "Q R"})
    for at in ((1002, 0), (1000.0, 0), (1000,)):
        with pytest.raises(DrawError, match="is not a point in nm"):
            parent.place(leaf, "x1", at=at, nets={"A": "P", "B": "Q"})
    parent.place(leaf, "x1", nets={"A": "P", "B": "Q"})
    with pytest.raises(DrawError, match="instance x1 placed twice"):
        parent.place(leaf, "x1", nets={"A": "P", "B": "Q"})
    with pytest.raises(DrawError, match="no pin C"):
        parent.instance("x1").pin("C")
    with pytest.raises(DrawError, match="holds instances"):
        Cell("flat", []).paste(parent)


def test_two_drawings_under_one_name_are_refused(tmp_path):
    first, second = child("same"), child("same")
    second.add("met2", Box(0, 2000, 500, 2500), "B")
    parent = Cell("parent", ["P"])
    parent.place(first, "x1", nets={"A": "P", "B": "Q"})
    parent.place(second, "x2", at=(5000, 0), nets={"A": "P", "B": "R"})
    parent.pin("P", "met1", parent.instance("x1").pin("A").box)
    with pytest.raises(DrawError, match="two different cells are named same"):
        parent.write(tmp_path)
    print(sorted(tmp_path.rglob("*")))
    assert not any(path.is_file() for path in tmp_path.rglob("*"))

    # equal drawings under one name are one cell
    twin = Cell("parent", ["P"])
    twin.place(child("same"), "x1", nets={"A": "P", "B": "Q"})
    twin.place(child("same"), "x2", at=(5000, 0), nets={"A": "P", "B": "R"})
    twin.pin("P", "met1", twin.instance("x1").pin("A").box)
    assert twin.spice().count(".subckt same ") == 1


def test_placed_primitive_keeps_its_gds_cell(tmp_path):
    device = mos("nfet", 0.42, 0.5, 1)
    parent = Cell("two_devices", ["D", "G"])
    one = parent.place(device, "m1", nets={"D": "D", "G": "G", "S": "VSS", "B": "VSS"})
    parent.place(device, "m2", at=(one.bbox().x1 + 2000, 0), orient="MY",
                 nets={"D": "D", "G": "G", "S": "VSS", "B": "VSS"})
    parent.pin("D", "met4", one.pin("D").box)
    parent.pin("G", "met3", one.pin("G").box)
    parent.write(tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "two_devices.gds"))
    names = sorted(cell.name for cell in layout.each_cell())
    print(names)
    assert "nmos_w0p42_l0p5_f1" in names and layout.top_cell().name == "two_devices"


# names that follow from every parameter of the drawing

def test_patterns_past_eight_fingers_get_their_own_names():
    first = array("nfet", 1, 0.5, "AAAABBBBA", {"A": "D", "B": "E"})
    second = array("nfet", 1, 0.5, "AAAABBBBB", {"A": "D", "B": "E"})
    print(first.name, second.name)
    assert first.name != second.name
    assert pattern_tag("AAAABBBBA") == "a4b4a" and pattern_tag("ABBA") == "abba"
    assert pattern_tag("ABABABABAB") == "ababababab"


def test_nets_and_currents_change_the_name():
    base = array("nfet", 1, 0.5, "AB", {"A": "D", "B": "E"})
    swapped = array("nfet", 1, 0.5, "AB", {"A": "E", "B": "D"})
    loaded = array("nfet", 1, 0.5, "AB", {"A": "D", "B": "E"}, currents={"A": 0.1})
    again = array("nfet", 1, 0.5, "AB", {"A": "D", "B": "E"})
    print(base.name, swapped.name, loaded.name)
    assert len({base.name, swapped.name, loaded.name}) == 3 and again.name == base.name
    one = mirror("nfet", 2, 1, 3, [3, 2], ["D", "DS"])
    other = mirror("nfet", 2, 1, 3, [3, 2], ["DS", "D"])
    assert one.name != other.name


def test_a_ring_is_not_named_as_its_core():
    core = array("nfet", 1, 0.5, "AB", {"A": "D", "B": "E"})
    ringed = guard_ring(core, "p")
    double = guard_ring(array("pfet", 1, 0.5, "AB", {"A": "D", "B": "E"}), "n", double=True)
    print(core.name, ringed.name, double.name)
    assert ringed.name != core.name and ringed.name.endswith("_pring") and double.name.endswith("_nring2")
    assert mos("nfet", 1, 0.5, 2).name == "nmos_w1_l0p5_f2"


@pytest.mark.parametrize("kind, use", [("nfet", "GROUND"), ("pfet", "POWER")])
def test_supply_pins_marked_in_lef(kind, use, tmp_path):
    cell = mos(kind, 1, 0.5, 1)
    lef = cell.write(tmp_path)["lef"].read_text()
    block = lef.split("  PIN B\n")[1].split("  END B")[0]
    print(block)
    assert f"USE {use} ;" in block
    assert "USE SIGNAL ;" in lef.split("  PIN D\n")[1].split("  END D")[0]
    double = mos("pfet", 1, 0.5, 1, double=True).lef()
    assert "USE GROUND ;" in double.split("  PIN SUB\n")[1]
    with pytest.raises(DrawError, match="use 'SUPPLY'"):
        cell.use("B", "SUPPLY")


def test_cell_named_as_a_cut_cell_is_refused(tmp_path):
    leaf = child()
    impostor = Cell("leaf_via1_150", ["A"])
    impostor.pin("A", "met1", Box(0, 0, 200, 200))
    parent = Cell("parent", ["P"])
    parent.place(leaf, "x1", nets={"A": "P", "B": "Q"})
    parent.place(impostor, "x2", at=(3000, 0), nets={"A": "P"})
    parent.pin("P", "met1", parent.instance("x2").pin("A").box)
    with pytest.raises(DrawError, match="cell name leaf_via1_150 is both a cell"):
        parent.write(tmp_path)
    assert not any(path.is_file() for path in tmp_path.rglob("*"))


def test_a_net_with_a_trailing_newline_is_refused():
    parent = Cell("parent", ["P"])
    with pytest.raises(DrawError, match="is not a net name"):
        parent.place(child(), "x1", nets={"A": "P", "B": "Q\n"})


@pytest.mark.parametrize("order", [1, -1])
def test_instance_pin_is_the_largest_of_its_port(order):
    boxes = [Box(0, 0, 300, 300), Box(1000, 0, 1500, 800)][::order]
    leaf = Cell("two_pins", ["A"])
    for box in boxes:
        leaf.pin("A", "met1", box)
    parent = Cell("parent", ["P"])
    instance = parent.place(leaf, "x1", at=(0, 0), orient="R180", nets={"A": "P"})
    chosen = instance.pin("A")
    print(order, chosen)
    assert (chosen.box.width, chosen.box.height) == (500, 800) and chosen.name == "x1.A" and chosen.net == "P"
    with pytest.raises(DrawError, match="no pin A on met2"):
        instance.pin("A", "met2")


def test_names_that_differ_only_in_case_are_refused(tmp_path):
    # SPICE reads Leaf and leaf as one subcircuit
    parent = Cell("parent", ["P"])
    parent.place(child("leaf"), "x1", nets={"A": "P", "B": "Q"})
    parent.place(child("Leaf"), "x2", at=(5000, 0), nets={"A": "P", "B": "R"})
    parent.pin("P", "met1", parent.instance("x1").pin("A").box)
    with pytest.raises(DrawError, match="two different cells are named Leaf and leaf"):
        parent.write(tmp_path)
    assert not any(path.is_file() for path in tmp_path.rglob("*"))


def test_failed_rename_leaves_no_temporary_file(tmp_path, monkeypatch):
    def refuse(source, destination):
        raise OSError("rename refused")
    monkeypatch.setattr(cell_module.os, "replace", refuse)
    with pytest.raises(OSError, match="rename refused"):
        child().write(tmp_path)
    left = sorted(path.name for path in tmp_path.rglob("*") if path.is_file())
    print(left)
    assert left == []
