"""Edge sizes of the primitives and the cells of the build"""

import re
import tomllib
from pathlib import Path

import pytest

from tritile import route
from tritile.cell import Box, Cell, CutArray, DrawError, Transform
from tritile.cells import EDGES, catalogue

ROOT = Path(__file__).resolve().parents[1]


def test_every_entry_draws_the_cell_it_names():
    for name, draw in catalogue().items():
        cell = draw()
        print(f"{name}: {type(cell).__name__}")
        assert cell.name == name


def test_every_primitive_is_signed_off():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    listed = config["library"]["cells"]
    built = [name for name in catalogue() if name != "linear_amp"]
    print(f"{len(listed)} cells listed, {len(built)} built")
    assert sorted(listed) == sorted(built)


def test_edge_bench_reads_every_edge_cell():
    deck = (ROOT / "benches" / "edges.sp").read_text()
    instances = re.findall(r"^X\d+ .* (\S+)$", deck, re.M)
    assert sorted(instances) == sorted(name for name, _ in EDGES)
    assert deck.count('echo "on_current_ua') == len(re.findall(r"^V\S+ ", deck, re.M)) - 1


def test_cut_array_spans_its_cuts():
    array = CutArray(100, 200, 170, 340, 360, 3, 2)
    assert array.box == Box(100, 200, 100 + 2 * 340 + 170, 200 + 360 + 170)
    mirror = Transform.of("MX")
    assert mirror.cuts(array).box == mirror.box(array.box) == Box(100, -730, 950, -200)
    assert array.moved(5, -5).box == array.box.moved(5, -5)


@pytest.mark.parametrize("start, stop, expected", [(0, 170, (0, 1)), (0, 165, (0, 0)), (0, 510, (0, 2)),
                                                   (0, 520, (5, 2))])
def test_cut_positions_at_and_past_a_fit(start, stop, expected):
    print(f"licon in [{start}, {stop}]: first and count {route.positions(start, stop, 170, 340)}")
    assert route.positions(start, stop, 170, 340) == expected


def test_cuts_refuse_an_area_too_small():
    cell = Cell("cuts", [])
    assert route.fits("licon", Box(0, 0, 165, 500)) == 0
    with pytest.raises(DrawError, match="no licon fits"):
        route.cuts(cell, "licon", Box(0, 0, 165, 500), net="N")
    assert "licon" not in cell.cuts
    assert route.cuts(cell, "licon", Box(0, 0, 170, 510)) == 2
    with pytest.raises(DrawError, match="pitch"):
        route.cuts(cell, "licon", Box(0, 0, 170, 510), pitch=300)


def test_bounds_follow_every_shape_in_both_orders():
    for order in ((Box(0, 0, 10, 10), Box(-20, 5, 5, 40)), (Box(-20, 5, 5, 40), Box(0, 0, 10, 10))):
        cell = Cell("bounds", [])
        for box in order:
            cell.add("met1", box)
        assert cell.bbox() == Box(-20, 0, 10, 40)
    empty = Cell("empty", [])
    with pytest.raises(DrawError, match="no drawing"):
        empty.bbox()
