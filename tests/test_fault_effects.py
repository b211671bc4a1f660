"""Each planted fault changes what a copy builds, in the way its first lines say"""

import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from copies import copy_project

TAP = (65, 44)
HVI = (75, 20)


def build(project, cells):
    """Build some cells in a project folder and return its build folder."""
    command = [sys.executable, "-m", "tritile", "build", *cells, "--out", "build"]
    subprocess.run(command, cwd=project, check=True, capture_output=True, env={"PYTHONPATH": ".", "PATH": ""})
    return project / "build"


def counts(netlist, pattern):
    """m= of every line of a netlist that matches a pattern."""
    return [int(found) for found in re.findall(rf"^{pattern}.* m=(\d+)", netlist, re.M)]


def area(gds, layer):
    layout = db.Layout()
    layout.read(str(gds))
    index = layout.find_layer(*layer)
    return 0 if index is None else db.Region(layout.top_cell().begin_shapes_rec(index)).area()


def replica_fingers(folder, cell):
    """Fingers of the device on DS of an output array."""
    return counts((folder / "netlist" / f"{cell}.spice").read_text(), r"X\d+ DS ")


def pair_fingers(folder, cell):
    """Fingers of the active device on D1 of a pair, its gate on G1."""
    return counts((folder / "netlist" / f"{cell}.spice").read_text(), r"X\d+ D1 G1 ")


def tail_fingers(folder, cell):
    return counts((folder / "netlist" / f"{cell}.spice").read_text(), r"Xota_tail ")


# Fault, cells to build, what to read, and the figure without and with the fault: None for a count that
# halves, "less" for an area that shrinks (the ring's taps go and the tap row's stay; hvi moves in to the tap)
FAULTS = [
    ("faults/sense_finger_dropped.patch", ["out_pmos"], lambda f: replica_fingers(f, "out_pmos"), [18], [17]),
    ("faults/replica_finger_dropped.patch", ["out_pmos", "out_nmos"],
     lambda f: replica_fingers(f, "out_pmos") + replica_fingers(f, "out_nmos"), [18, 20], [17, 19]),
    ("faults/nmos_replica_finger_dropped.patch", ["out_nmos"], lambda f: replica_fingers(f, "out_nmos"), [20], [19]),
    ("faults/pair_finger_dropped.patch", ["ppair_w10_l1_f28"], lambda f: pair_fingers(f, "ppair_w10_l1_f28"),
     [28], [27]),
    ("faults/ota_tail_halved.patch", ["linear_amp"], lambda f: tail_fingers(f, "linear_amp"), None, None),
    ("faults/ring_deleted.patch", ["nmos_w5_l0p5_f7"], lambda f: [area(f / "gds" / "nmos_w5_l0p5_f7.gds", TAP)],
     "less", None),
    ("faults/hvi_at_tap_edge.patch", ["nmos_w5_l0p5_f7"],
     lambda f: [area(f / "gds" / "nmos_w5_l0p5_f7.gds", HVI)], "less", None),
]


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    print("copying the tracked files of the work tree")
    return copy_project(tmp_path_factory.mktemp("faults") / "project")


@pytest.mark.parametrize("patch, cells, read, before, after", FAULTS, ids=[fault[0] for fault in FAULTS])
def test_fault_changes_the_build(patch, cells, read, before, after, project, tmp_path):
    clean = tmp_path / "clean"
    shutil.copytree(project, clean)
    original = read(build(clean, cells))

    planted = tmp_path / "planted"
    shutil.copytree(project, planted)
    subprocess.run(["patch", "-p1", "-i", str(planted / "tests" / patch)], cwd=planted, check=True,
                   capture_output=True)
    changed = read(build(planted, cells))
    print(f"{patch}: {original} without, {changed} with the fault")
    if before is None:
        assert len(original) == 1 and changed == [original[0] // 2]
    elif before == "less":
        assert len(original) == 1 and 0 < changed[0] < original[0]
    else:
        assert original == before and changed == after
