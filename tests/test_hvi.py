"""Thick-oxide marking rule diff/tap.22 against cells with hvi drawn at and around its limit"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from tritile import tech
from tritile.cells import catalogue
from tritile.primitives import mos
from tritile.rules import RuleError, hvi

ROOT = Path(__file__).resolve().parents[1]


def write(cell, folder):
    return cell.write(folder)["gds"]


def redraw_hvi(path, sides, out):
    """Copy a GDS with its hvi redrawn as one box past the tap's outer edge by sides = (left, bottom, right,
    top) in nm, or with no hvi for sides = None."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(True)
    tap = db.Region(top.shapes(layout.find_layer(*tech.LAYERS["tap"]))).bbox()
    shapes = top.shapes(layout.find_layer(*tech.LAYERS["hvi"]))
    shapes.clear()
    if sides is not None:
        left, bottom, right, top_side = sides
        shapes.insert(db.Box(tap.left - left, tap.bottom - bottom, tap.right + right, tap.top + top_side))
    layout.write(str(out))
    return out


def faults(*paths):
    found, judged = hvi.check([str(path) for path in paths])
    print("\n".join(found) or "no faults")
    return found, judged


@pytest.fixture(scope="module")
def ringed(tmp_path_factory):
    """An NMOS in a p+ ring, whose tap is the cell's outermost diffusion."""
    return write(mos("nfet", 5, 0.5, 2), tmp_path_factory.mktemp("ringed"))


def test_every_cell_of_the_build_passes(tmp_path):
    cells = catalogue()
    paths = [write(cells[name](), tmp_path) for name in cells if name != "linear_amp"]
    found, judged = faults(*paths)
    assert found == []
    # the three MIM cells have no diffusion or tap; every other cell is judged
    assert judged == len(paths) - 3


def test_enclosure_at_the_limit_passes(ringed, tmp_path):
    limit = tech.Rule.hvi_over_difftap
    assert limit == 180
    assert faults(redraw_hvi(ringed, (limit,) * 4, tmp_path / "limit.gds")) == ([], 1)


def test_enclosure_just_under_the_limit_fails(ringed, tmp_path):
    found, _ = faults(redraw_hvi(ringed, (180, 180, 175, 180), tmp_path / "under.gds"))
    assert len(found) == 1
    assert "diff/tap.22: 1 edges" in found[0] and "the least 0.175 um" in found[0]


def test_hvi_at_the_tap_edge_fails_on_every_side(ringed, tmp_path):
    # hvi on the ring's outer edge, 0 um past the tap on all four sides
    found, _ = faults(redraw_hvi(ringed, (0, 0, 0, 0), tmp_path / "edge.gds"))
    assert len(found) == 1
    assert "4 edges" in found[0] and "the least 0.000 um" in found[0]


@pytest.mark.parametrize("sides", [(100, 180, 150, 180), (150, 180, 100, 180)])
def test_least_of_two_short_sides_in_both_orders(ringed, tmp_path, sides):
    found, _ = faults(redraw_hvi(ringed, sides, tmp_path / "sides.gds"))
    assert len(found) == 1
    assert "2 edges" in found[0] and "the least 0.100 um" in found[0]


def test_tap_outside_hvi_fails(ringed, tmp_path):
    found, _ = faults(redraw_hvi(ringed, None, tmp_path / "bare.gds"))
    assert any("outside hvi" in line for line in found)


def test_cell_without_diffusion_is_not_judged(tmp_path):
    path = write(catalogue()["cc_mim"](), tmp_path)
    assert faults(path) == ([], 0)


def test_missing_and_garbled_gds_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x07 not a gds")
    for path in (tmp_path / "absent.gds", garbled):
        with pytest.raises(RuleError):
            hvi.check([str(path)])
    with pytest.raises(RuleError, match="no GDS"):
        hvi.check([])


def test_command_exit_codes(ringed, tmp_path):
    def run(*paths):
        return subprocess.run([sys.executable, "-m", "tritile.rules.hvi", *map(str, paths)], cwd=ROOT,
                              capture_output=True, text=True)
    passed = run(ringed)
    assert passed.returncode == 0 and "of the 1 of 1 cells" in passed.stdout and hvi.RULE not in passed.stdout
    failed = run(redraw_hvi(ringed, (0, 0, 0, 0), tmp_path / "edge.gds"))
    assert failed.returncode == 1 and "diff/tap.22" in failed.stdout
    assert run(tmp_path / "absent.gds").returncode == 2
    assert run().returncode == 2
