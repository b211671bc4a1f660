"""Views written from one description"""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from tritile import tiler
from tritile.cell import Cell, DrawError
from tritile.primitives import array, mirror_pattern, mos
from tritile.primitives.output_stage import out_nmos, out_pmos

ROOT = Path(__file__).resolve().parents[1]


def devices(spice):
    """Parse the device lines of a netlist into (drain, gate, source, bulk, model, W, L, m)."""
    result = []
    for line in spice.splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        values = dict(field.split("=") for field in fields[6:])
        assert values["mult"] == values["m"]
        result.append((*fields[1:6], float(values["W"]), float(values["L"]), int(values["m"])))
    return result


def build(names, out):
    command = [sys.executable, "-m", "tritile", "build", *names, "--out", str(out)]
    subprocess.run(command, cwd=ROOT, check=True, env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})


def test_rebuild_is_byte_identical(tmp_path):
    names = ["pmos_w5_l0p5_f7", "nmos_w5_l0p5_f1"]
    build(names, tmp_path / "first")
    build(names, tmp_path / "second")
    for name in names:
        for view in (f"gds/{name}.gds", f"netlist/{name}.spice", f"lef/{name}.lef"):
            first = (tmp_path / "first" / view).read_bytes()
            print(f"compared {view}: {len(first)} bytes")
            assert first == (tmp_path / "second" / view).read_bytes()


def test_refused_build_writes_nothing(tmp_path):
    cell = mos("nfet", 5, 0.5, 2)
    cell.ports.append("FLOATING")
    with pytest.raises(DrawError, match="port FLOATING has no pin"):
        cell.write(tmp_path)
    assert not [path for path in tmp_path.rglob("*") if path.is_file()]


def test_cli_refusal_exits_non_zero(tmp_path):
    command = [sys.executable, "-m", "tritile", "build", "no_such_cell", "--out", str(tmp_path)]
    result = subprocess.run(command, cwd=ROOT, env={"PYTHONPATH": str(ROOT)}, capture_output=True, text=True)
    assert result.returncode == 1
    assert "no cell named no_such_cell" in result.stderr
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("fingers", [1, 7, 40])
def test_mos_netlist_counts(fingers):
    cell = mos("pfet", 5, 0.5, fingers)
    active = [line for line in devices(cell.spice()) if line[1] == "G"]
    assert sum(line[7] for line in active) == fingers
    assert sum(line[5] * line[7] for line in active) == pytest.approx(5 * fingers)
    dummies = [line for line in devices(cell.spice()) if line[1] != "G"]
    assert sum(line[7] for line in dummies) == 2
    assert all(line[2] == "S" for line in dummies)


def test_output_arrays_match_their_pattern():
    for cell, width, main, replica in ((out_pmos(), 98, 72, 18), (out_nmos(), 5, 80, 20)):
        lines = devices(cell.spice())
        total = {}
        for drain, gate, source, bulk, model, w, length, count in lines:
            if gate == "G":
                total[drain] = total.get(drain, 0) + w * count
        print(f"{cell.name}: {total}")
        assert total == {"D": width * main, "DS": width * replica}
        assert total["D"] == 4 * total["DS"]


def test_mirror_pattern_symmetric_in_both_orders():
    for counts in ({"A": 168, "B": 42}, {"A": 42, "B": 168}):
        pattern = mirror_pattern(counts)
        assert pattern == pattern[::-1]
        assert {letter: pattern.count(letter) for letter in counts} == counts
        assert all(pair[0] == pair[1] for pair in re.findall("..", pattern))


def test_shared_diffusion_needs_no_break_for_abba():
    sides = tiler.assign_regions(list(".ABBA."))
    assert not any(broken for _, _, broken in sides)
    sides = tiler.assign_regions(list(".ABA."))
    assert sum(broken for _, _, broken in sides) == 1


def test_region_choice_in_both_orders():
    for pattern in (".AAB.", ".BAA."):
        sides = tiler.assign_regions(list(pattern))
        assert not any(broken for _, _, broken in sides)
        edges = [sides[0][0], sides[-1][1]]
        beside_dummies = [sides[0][1], sides[-1][0]]
        print(f"{pattern}: {sides}")
        assert edges == [tiler.SOURCE, tiler.SOURCE]
        assert sum(key != tiler.SOURCE for key in beside_dummies) == 1


def test_stripes_beside_a_break_keep_their_width():
    cell = array("nfet", 5, 0.5, "ABA", {"A": "D", "B": "E"})
    stripes = db.Region()
    for box in cell.shapes["met1"]:
        if box.y0 > -100 and box.y1 > 5000:
            stripes.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    widths = [polygon.bbox().width() for polygon in stripes.merged().each()]
    print(f"stripe widths {widths}")
    assert widths == [510] * len(widths)
    diffusion = db.Region([db.Box(box.x0, box.y0, box.x1, box.y1) for box in cell.shapes["diff"]]).merged()
    assert diffusion.count() == 2
    assert not diffusion.space_check(500).count()
    assert diffusion.space_check(505).count()


def test_every_port_has_a_pin_in_the_gds(tmp_path):
    cell = out_nmos()
    targets = cell.write(tmp_path)
    layout = db.Layout()
    layout.read(str(targets["gds"]))
    texts = set()
    for index in layout.layer_indexes():
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                texts.add(shape.text.string)
    assert texts == set(cell.ports)
