"""Netlist writer and the linear amplifier's netlist"""

import re

import pytest

from tritile import cell as cell_module
from tritile.block import Block
from tritile.blocks.linear_amp import PORTS, linear_amp
from tritile.cell import DrawError

IDEAL = "RCLVIEFGH"


def block():
    return Block("trial", ["A", "B"])


def add_mos(schematic, name="m1", kind="nfet", width=10, length=1, fingers=1):
    schematic.mos(name, kind, "A", "B", "A", "A", width, length, fingers)
    return schematic.parts[-1].line()


# device model range

@pytest.mark.parametrize("refused, accepted", [(0.415, 0.42), (100.005, 100)])
def test_finger_width_limits(refused, accepted):
    print(f"finger width {refused} um refused, {accepted} um accepted")
    with pytest.raises(DrawError, match=f"finger width {refused} um"):
        add_mos(block(), width=refused)
    assert f" W={accepted:g} " in add_mos(block(), width=accepted)


def test_length_limit():
    print("length 0.495 um refused, 0.5 um accepted")
    with pytest.raises(DrawError, match="length 0.495 um is under 0.5 um"):
        add_mos(block(), length=0.495)
    assert " L=0.5 " in add_mos(block(), length=0.5)


def test_off_grid_sizes():
    print("width 1.0025 um and length 1.0025 um refused, 1.005 um accepted")
    with pytest.raises(DrawError, match="width 1.0025 um is off the 5 nm grid"):
        add_mos(block(), width=1.0025)
    with pytest.raises(DrawError, match="length 1.0025 um is off the 5 nm grid"):
        add_mos(block(), length=1.0025)
    assert " W=1.005 L=1.005 " in add_mos(block(), width=1.005, length=1.005)


@pytest.mark.parametrize("fingers", [0, 1.5])
def test_finger_count(fingers):
    print(f"fingers = {fingers!r} refused")
    with pytest.raises(DrawError, match="fingers"):
        add_mos(block(), fingers=fingers)
    assert " m=3 mult=3" in add_mos(block(), fingers=3)


def test_unknown_device():
    print("device nokit_fet refused")
    with pytest.raises(DrawError, match="unknown device nokit_fet"):
        add_mos(block(), kind="nokit_fet")


def test_repeated_part_name():
    print("second part m1, and M1, refused")
    schematic = block()
    add_mos(schematic)
    for name in ("m1", "M1"):
        with pytest.raises(DrawError, match=f"part {name} appears twice"):
            add_mos(schematic, name=name)
    assert len(schematic.parts) == 1


def test_port_without_device():
    print("port C with no device refused when the netlist is written out")
    schematic = Block("trial", ["A", "B", "C"])
    add_mos(schematic)
    with pytest.raises(DrawError, match=r"ports \['C'\] reach no device"):
        schematic.spice()


# atomic write

def leftovers(folder):
    return sorted(path.name for path in folder.rglob(".trial.spice.*"))


def test_write_into_a_file_leaves_nothing(tmp_path):
    print("netlist folder is a plain file")
    (tmp_path / "netlist").write_text("not a folder\n")
    schematic = block()
    add_mos(schematic)
    with pytest.raises(OSError):
        schematic.write(tmp_path)
    assert (tmp_path / "netlist").read_text() == "not a folder\n"
    assert leftovers(tmp_path) == []


def test_failed_write_keeps_the_old_netlist(tmp_path, monkeypatch):
    print("write a netlist, then fail to put a second one in its place")
    schematic = block()
    add_mos(schematic)
    target = schematic.write(tmp_path)["netlist"]
    before = target.read_text()

    # fail the rename, after the new text has been written to its temporary file
    def refuse(source, destination):
        raise OSError("rename refused")
    monkeypatch.setattr(cell_module.os, "replace", refuse)
    changed = block()
    add_mos(changed, fingers=2)
    with pytest.raises(OSError, match="rename refused"):
        changed.write(tmp_path)
    assert target.read_text() == before
    assert leftovers(tmp_path) == []


def test_target_that_is_a_folder_leaves_nothing(tmp_path):
    print("netlist path taken by a folder")
    (tmp_path / "netlist" / "trial.spice").mkdir(parents=True)
    schematic = block()
    add_mos(schematic)
    with pytest.raises(OSError):
        schematic.write(tmp_path)
    assert (tmp_path / "netlist" / "trial.spice").is_dir()
    assert leftovers(tmp_path) == []


# linear amplifier

def subcircuits(text):
    """Lines of each subcircuit of a netlist, by name, with its header."""
    found = {}
    lines = text.split("\n")
    for index, line in enumerate(lines):
        if line.lower().startswith(".subckt"):
            name = line.split()[1]
            assert name not in found, f"subcircuit {name} appears twice"
            end = next(end for end in range(index, len(lines)) if lines[end].lower().startswith(".ends"))
            found[name] = (line.split(), lines[index + 1:end])
    return found


def test_linear_amp_netlist(tmp_path):
    print("writing linear_amp from the committed sizes")
    target = linear_amp().write(tmp_path)["netlist"]
    found = subcircuits(target.read_text())
    header, body = found.pop("linear_amp")
    assert header == [".subckt", "linear_amp", *PORTS]
    print(f"{len(found)} cells: {', '.join(found)}")
    assert {"out_pmos", "out_nmos", "ppair_w10_l1_f28", "npair_w15_l2_f10", "fb_divider", "cc_mim"} <= set(found)

    # every element is a kit device or an instance of a cell written above
    devices = [line for line in body if line.strip() and not line.startswith("*")]
    for _, lines in found.values():
        devices += [line for line in lines if line.strip() and not line.startswith("*")]
    ideal = [line for line in devices if line[0].upper() in IDEAL]
    print(f"{len(devices)} elements, {len(ideal)} ideal")
    assert devices and ideal == []
    for line in devices:
        model = line.split()[-1]
        assert re.match(r"X\S+ .* sky130_fd_pr__\w+ ", line) or model in found, line
        if model in found:
            assert len(line.split()) - 2 == len(found[model][0]) - 2, f"{line} against {found[model][0]}"
