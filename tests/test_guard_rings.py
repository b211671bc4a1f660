"""Guard-ring rule against cells with and without their rings"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from tritile import tech
from tritile.cells import catalogue
from tritile.primitives import array, guard_ring, mos
from tritile.rules import guard_rings

ROOT = Path(__file__).resolve().parents[1]


def write(cell, folder):
    return cell.write(folder)["gds"]


def edit(path, layer, remove, out):
    """Copy a GDS with the boxes in remove taken out of one layer."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(True)
    index = layout.find_layer(*tech.LAYERS[layer])
    shapes = db.Region(top.shapes(index))
    for box in remove:
        shapes -= db.Region(db.Box(*box))
    top.shapes(index).clear()
    top.shapes(index).insert(shapes)
    layout.write(str(out))
    return out


def faults(*paths):
    found = guard_rings.check([str(path) for path in paths])
    print("\n".join(found) or "no faults")
    return found


@pytest.fixture
def ringed(tmp_path):
    cell = mos("nfet", 5, 0.5, 2)
    return write(cell, tmp_path / "ringed"), cell


def ring_box(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout.top_cell().bbox()


def test_every_cell_of_the_build_passes(tmp_path):
    cells = catalogue()
    paths = [write(cells[name](), tmp_path) for name in cells if name != "linear_amp"]
    assert len(paths) >= 30
    assert faults(*paths) == []


def test_ring_with_one_side_removed(ringed, tmp_path):
    path, _ = ringed
    box = ring_box(path)
    side = (box.right - 1000, box.bottom - 100, box.right + 100, box.top + 100)
    assert guard_rings.MESSAGE in faults(edit(path, "tap", [side], tmp_path / "side.gds"))[0]


def test_ring_with_a_gap(ringed, tmp_path):
    path, _ = ringed
    box = ring_box(path)
    centre = (box.left + box.right) // 2
    gap = (centre - 200, box.bottom - 100, centre + 200, box.bottom + 1000)
    assert faults(edit(path, "tap", [gap], tmp_path / "gap.gds"))


def test_gap_outside_a_closed_tap_row_is_no_fault(ringed, tmp_path):
    # the tap row above the fingers joins both sides of the ring, so it closes the ring below it
    path, _ = ringed
    box = ring_box(path)
    centre = (box.left + box.right) // 2
    gap = (centre - 200, box.top - 1000, centre + 200, box.top + 100)
    assert faults(edit(path, "tap", [gap], tmp_path / "top_gap.gds")) == []


def test_ring_without_contacts(ringed, tmp_path):
    path, _ = ringed
    box = ring_box(path)
    everywhere = (box.left - 100, box.bottom - 100, box.right + 100, box.top + 100)
    bare = edit(path, "licon", [everywhere], tmp_path / "bare.gds")
    assert faults(bare)


def test_ring_of_the_wrong_type(tmp_path):
    cell = guard_ring(array("nfet", 5, 0.5, "AA", {"A": "D"}), "n", name="nmos_in_nring")
    found = faults(write(cell, tmp_path))
    assert len(found) == 1 and "sky130_fd_pr__nfet_g5v0d10v5" in found[0]


def combine(paths, out):
    """One flat cell of several GDS files side by side, in the given order."""
    layout = db.Layout()
    top = layout.create_cell("both")
    x = 0
    for path in paths:
        part = db.Layout()
        part.read(str(path))
        cell = layout.create_cell(part.top_cell().name)
        cell.copy_tree(part.top_cell())
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, 0)))
        x += box.width() + 5000
    top.flatten(True)
    layout.write(str(out))
    return out


@pytest.mark.parametrize("order", [0, 1])
def test_two_devices_of_which_one_is_ringed(tmp_path, order):
    ringed_path = write(mos("pfet", 5, 0.5, 2, name="ringed"), tmp_path / "ringed")
    box = ring_box(ringed_path)
    everywhere = (box.left - 100, box.bottom - 100, box.right + 100, box.top + 100)
    bare_path = edit(ringed_path, "tap", [everywhere], tmp_path / "bare.gds")
    paths = [ringed_path, bare_path][::1 if order == 0 else -1]
    found = faults(combine(paths, tmp_path / "both.gds"))
    assert len(found) == 1 and "pfet" in found[0]


def test_missing_and_garbled_gds_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x07 not a gds")
    for path in (tmp_path / "absent.gds", garbled):
        with pytest.raises(guard_rings.RuleError):
            guard_rings.check([str(path)])
    with pytest.raises(guard_rings.RuleError, match="no GDS"):
        guard_rings.check([])


def test_command_exit_codes(ringed, tmp_path):
    path, _ = ringed
    box = ring_box(path)
    side = (box.left - 100, box.bottom - 100, box.left + 1000, box.top + 100)
    broken = edit(path, "tap", [side], tmp_path / "open.gds")
    command = [sys.executable, "-m", "tritile.rules.guard_rings"]
    for paths, code, text in (([path], 0, "every device"), ([path, broken], 1, guard_rings.MESSAGE),
                              ([tmp_path / "absent.gds"], 2, "no such GDS")):
        result = subprocess.run(command + [str(item) for item in paths], cwd=ROOT, capture_output=True, text=True,
                                env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
        print(result.returncode, result.stdout, result.stderr)
        assert result.returncode == code
        assert text in result.stdout + result.stderr


@pytest.mark.parametrize("kind", ["pfet", "nfet"])
def test_butted_taps_are_no_second_implant(kind, tmp_path):
    # the tap strips' implant abuts the diffusion on both sides; the cell passes in its ring, and fails
    # with a side of its outer ring removed, because a butted strip encloses nothing
    path = write(mos(kind, 49, 0.5, 4, butted=True), tmp_path / "butted")
    assert faults(path) == []
    box = ring_box(path)
    side = (box.right - 1000, box.bottom - 100, box.right + 100, box.top + 100)
    found = faults(edit(path, "tap", [side], tmp_path / "side.gds"))
    assert found and all(guard_rings.MESSAGE in line for line in found)


def test_diffusion_under_both_implants_is_refused(tmp_path):
    # a device diffusion that one implant covers and the other overlaps by 0.5 um cannot be judged
    path = write(mos("nfet", 5, 0.5, 2), tmp_path / "plain")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    diff = db.Region(top.begin_shapes_rec(layout.find_layer(*tech.LAYERS["diff"]))).merged()
    box = diff.bbox()
    top.shapes(layout.layer(*tech.LAYERS["psdm"])).insert(db.Box(box.left, box.bottom, box.left + 500, box.top))
    layout.write(str(tmp_path / "both.gds"))
    with pytest.raises(guard_rings.RuleError, match="2 source and drain implants"):
        guard_rings.check([str(tmp_path / "both.gds")])
