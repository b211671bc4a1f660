"""Description of the linear amplifier: refusals, cells and hierarchy"""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from tritile import cells as cells_module
from tritile.block import Block
from tritile.blocks.linear_amp import MIM_SIDE_MAX, SIZES, linear_amp, load_sizes, mim_units
from tritile.cell import DrawError
from tritile.cells import catalogue
from tritile.passive import mim_cap, resistor
from tritile.primitives import diff_pair

ROOT = Path(__file__).resolve().parents[1]


def refused(folder, describe, match):
    """Describe and write a block into folder; it must fail by name and leave the folder without files."""
    with pytest.raises(DrawError, match=match) as caught:
        describe().write(folder)
    print(f"refused: {caught.value}")
    written = [path for path in folder.rglob("*") if path.is_file()] if folder.exists() else []
    assert written == []


def sizes_without(*keys):
    sizes = load_sizes()
    part = sizes
    for key in keys[:-1]:
        part = part[key]
    del part[keys[-1]]
    return sizes


def small():
    return mim_cap(2, 2, 1, 1, name="small_mim")


def trial():
    return Block("trial", ["A", "B"])


# sizes file

def test_missing_sizes_file(tmp_path):
    refused(tmp_path / "out", lambda: linear_amp(load_sizes(tmp_path / "none.json")), "cannot read the sizes file")


def test_sizes_file_that_is_not_json(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text(SIZES.read_text()[:-40])
    refused(tmp_path / "out", lambda: linear_amp(load_sizes(path)), "cannot read the sizes file")


def test_sizes_file_that_is_a_list(tmp_path):
    refused(tmp_path / "out", lambda: linear_amp([1, 2]), "must be a table")


@pytest.mark.parametrize("keys", [("slew",), ("ota", "input"), ("sense", "miller", "width"),
                                  ("output", "sense_ratio"), ("feedback", "unit", "model"),
                                  ("ota", "tail_units")])
def test_missing_key_is_named(tmp_path, keys):
    sizes = sizes_without(*keys)
    refused(tmp_path / "out", lambda: linear_amp(sizes), r"\b" + r"\.".join(keys) + r"\b")


def test_entry_of_the_wrong_kind(tmp_path):
    sizes = load_sizes()
    sizes["ota"]["input"] = 28
    refused(tmp_path / "out", lambda: linear_amp(sizes), r"ota\.input must be a table, not 28")
    sizes = load_sizes()
    sizes["ota"]["input"]["width"] = "10"
    refused(tmp_path / "out", lambda: linear_amp(sizes), r"ota\.input\.width = '10' must be a number")
    sizes = load_sizes()
    sizes["bias"]["resistor"]["model"] = "nokit_po"
    refused(tmp_path / "out", lambda: linear_amp(sizes), r"bias\.resistor\.model = 'nokit_po'")


@pytest.mark.parametrize("keys, value", [(("sense", "resistor", "parallel"), 14.0), (("feedback", "top_units"), 4.5),
                                         (("ota", "tail_units"), 0), (("ota", "input", "fingers"), 28.0)])
def test_count_that_is_not_whole(tmp_path, keys, value):
    sizes = load_sizes()
    part = sizes
    for key in keys[:-1]:
        part = part[key]
    part[keys[-1]] = value
    refused(tmp_path / "out", lambda: linear_amp(sizes), r"\.".join(keys) + " = .* must be a whole number")


# instances

def test_nets_that_leave_out_a_port(tmp_path):
    def describe():
        block = trial()
        block.cell("c1", small(), {"TOP": "A"})
        return block
    refused(tmp_path, describe, r"instance c1 of small_mim leaves ports \['BOT'\] without a net")


def test_nets_that_name_a_port_the_cell_lacks(tmp_path):
    def describe():
        block = trial()
        block.cell("c1", small(), {"TOP": "A", "BOT": "B", "SUB": "B"})
        return block
    refused(tmp_path, describe, r"instance c1 of small_mim has no ports \['SUB'\]")


@pytest.mark.parametrize("net", ["a b", "1st", "n(1)", "x=y", "", "gnd", "GND", 0])
def test_net_that_is_no_spice_node(tmp_path, net):
    def describe():
        block = trial()
        block.cell("c1", small(), {"TOP": "A", "BOT": net})
        return block
    refused(tmp_path, describe, "is not a SPICE name|is not a net name|is ground to ngspice")


def test_net_names_that_differ_only_in_case(tmp_path):
    def describe():
        block = trial()
        block.cell("c1", small(), {"TOP": "A", "BOT": "mid"})
        block.cell("c2", small(), {"TOP": "MID", "BOT": "B"})
        return block
    refused(tmp_path, describe, "nets mid and MID are one node to SPICE")


def test_loose_device_net_that_is_no_spice_node(tmp_path):
    def describe():
        block = trial()
        block.mos("m1", "nfet", "A", "B", "A", "bulk node", 10, 1)
        return block
    refused(tmp_path, describe, "'bulk node' is not a SPICE name")


def test_two_different_cells_of_one_name(tmp_path):
    def describe():
        block = trial()
        nets = {"D1": "A", "D2": "A", "G1": "B", "G2": "B", "S": "A", "B": "B"}
        block.cell("p1", diff_pair("nfet", 1, 1, 2, name="pair"), nets)
        block.cell("p2", diff_pair("nfet", 2, 1, 2, name="pair"), nets)
        return block
    refused(tmp_path, describe, "two different cells are named pair")


def test_cell_named_as_the_block(tmp_path):
    def describe():
        block = trial()
        block.cell("c1", mim_cap(2, 2, 1, 1, name="trial"), {"TOP": "A", "BOT": "B"})
        return block
    refused(tmp_path, describe, "has the block's own name")


def test_equal_cells_drawn_twice_are_one_subcircuit(tmp_path):
    print("two instances of one cell object and one of an equal cell drawn again")
    block = trial()
    block.cell("c1", small(), {"TOP": "A", "BOT": "B"})
    block.cell("c2", small(), {"BOT": "A", "TOP": "B"})
    text = block.write(tmp_path)["netlist"].read_text()
    assert text.count(".subckt small_mim ") == 1
    assert "Xc1 A B small_mim\n" in text and "Xc2 B A small_mim\n" in text


def body(view):
    """A cell's SPICE view without its title line: its subcircuit as the block's netlist holds it."""
    return view.split("\n", 1)[1]


def test_cell_subcircuits_come_first_as_their_own_views():
    block = trial()
    divider = resistor(1.41, 10, "AB", {"A": ("P", "M"), "B": ("M", "N")}, name="trial_divider")
    block.cell("r1", divider, {"N": "B", "B": "B", "M": "mid", "P": "A"})
    text = block.spice()
    assert body(divider.spice()) in text
    assert text.index(".subckt trial_divider") < text.index(".subckt trial ")
    assert "Xr1 A mid B B trial_divider\n" in text


# MIM units at the kit's largest side

@pytest.mark.parametrize("side, columns", [(MIM_SIDE_MAX, 1), (MIM_SIDE_MAX + 0.01, 2), (MIM_SIDE_MAX + 0.02, 2),
                                           (44, 2), (58, 2)])
def test_mim_units_stay_within_the_kit(side, columns):
    cell = mim_units("unit_trial", {"width": side, "length": side})
    widths = {float(part.split("W=")[1].split()[0]) for _, _, part in cell.elements}
    print(f"{side} um side: {len(cell.elements)} units of {widths} um")
    assert len(cell.elements) == columns * columns
    assert max(widths) <= MIM_SIDE_MAX


# the block's cells and the catalogue

def test_catalogue_takes_the_block_cells():
    cells = catalogue()
    block = cells["linear_amp"]()
    names = [cell.name for cell in block.cells]
    print(f"block cells: {', '.join(names)}")
    for name in ("out_pmos", "out_nmos", "ppair_w10_l1_f28", "npair_w15_l2_f10", "ppair_w15_l2_f10",
                 "ppair_w10_l1_f4", "fb_divider", "bias_resistor", "sense_resistor", "cm_resistor",
                 "nulling_resistor", "damping_resistor", "cc_mim", "sense_mim"):
        assert name in names
        assert cells[name]() is {cell.name: cell for cell in block.cells}[name]


def test_catalogue_refuses_a_name_taken_twice(monkeypatch):
    monkeypatch.setattr(cells_module, "EDGES", cells_module.EDGES + [("cc_mim", lambda: small())])
    with pytest.raises(DrawError, match="two cells of the build are named cc_mim"):
        catalogue()


def test_block_holds_each_cell_view(tmp_path):
    print("building the views of the block and of its output PMOS")
    command = [sys.executable, "-m", "tritile", "build", "linear_amp", "out_pmos", "sense_mim", "--out", str(tmp_path)]
    subprocess.run(command, cwd=ROOT, check=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    netlist = (tmp_path / "netlist" / "linear_amp.spice").read_text()
    for name in ("out_pmos", "sense_mim"):
        assert body((tmp_path / "netlist" / f"{name}.spice").read_text()) in netlist


def test_committed_sizes_describe_the_block():
    sizes = json.loads(SIZES.read_text())
    block = linear_amp(sizes)
    output = [instance for instance in block.instances if instance.name == "out_p"][0]
    assert output.nets == {"D": "VOUT", "DS": "sns_x", "G": "gp", "S": "VDD", "SUB": "VSS"}
    assert sizes == json.loads(SIZES.read_text())


# the layout from the same description

def drawn_block():
    """A small block whose every part has a cell: a divider, and a capacitor from its middle to the input."""
    block = Block("drawn", ["A", "B"], ground=["B"])
    divider = resistor(1.41, 10, "AB", {"A": ("P", "M"), "B": ("M", "N")}, name="trial_divider")
    block.cell("r1", divider, {"P": "A", "M": "mid", "N": "B", "B": "B"})
    block.cell("c1", mim_cap(5, 5, 1, 1, name="trial_cap"), {"TOP": "mid", "BOT": "A"})
    return block


def test_layout_holds_what_the_netlist_holds(tmp_path):
    block = drawn_block()
    layout = block.layout({"r1": (0, 0, "R0"), "c1": (20000, 0, "R90")})
    for port, instance in (("A", "r1"), ("B", "r1")):
        pin = layout.instance(instance).pin(port if port == "B" else "P")
        layout.pin(port, pin.layer, pin.box)
    views = layout.write(tmp_path)
    drawn = views["netlist"].read_text()
    schematic = block.spice()
    print(drawn)
    assert body(drawn).strip() == schematic.split("\n", 2)[2].strip()
    assert layout.instance("c1").bbox().x0 == 20000
    lef = views["lef"].read_text()
    assert "USE GROUND ;" in lef.split("  PIN B\n")[1].split("  END B")[0]
    assert "USE SIGNAL ;" in lef.split("  PIN A\n")[1].split("  END A")[0]


def test_layout_refusals():
    block = drawn_block()
    with pytest.raises(DrawError, match=r"instances \['c1'\] have no place"):
        block.layout({"r1": (0, 0, "R0")})
    with pytest.raises(DrawError, match=r"places name no instance \['c2'\]"):
        block.layout({"r1": (0, 0, "R0"), "c1": (0, 20000, "R0"), "c2": (0, 0, "R0")})
    with pytest.raises(DrawError, match="orientation 'R45'"):
        block.layout({"r1": (0, 0, "R0"), "c1": (0, 20000, "R45")})
    with pytest.raises(DrawError, match=r"linear_amp: \d+ devices have no cell yet \(b_n1, "):
        linear_amp().layout({})


def test_supplies_must_be_ports_of_one_kind():
    with pytest.raises(DrawError, match=r"supplies \['VCC'\] are not ports"):
        Block("trial", ["A", "VSS"], power=["VCC"])
    with pytest.raises(DrawError, match=r"supplies \['VSS'\] are not ports, or are both"):
        Block("trial", ["A", "VSS"], power=["VSS"], ground=["VSS"])
