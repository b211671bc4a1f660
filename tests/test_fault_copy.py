"""A patch planted in a copy changes what the copy builds"""

import hashlib
import re
import subprocess

from copies import ROOT, copy_project


def digest(path):
    assert path.exists(), f"{path} is missing"
    return hashlib.sha256(path.read_bytes()).hexdigest()


def test_patched_copy_builds_its_own_netlist(tmp_path):
    original = ROOT / "build" / "netlist" / "out_pmos.spice"
    if not original.exists():
        print("building the original, which has no netlist yet")
        subprocess.run(["make", "build/stamp"], cwd=ROOT, check=True)
    before = digest(original)
    project = copy_project(tmp_path / "project")

    print("applying the test patch to the copy")
    patch = ROOT / "tests" / "cases" / "out_pmos_fingers.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=project, check=True)

    print("building in the copy")
    subprocess.run(["make", "build/stamp"], cwd=project, check=True, capture_output=True)
    netlist = (project / "build" / "netlist" / "out_pmos.spice").read_text()
    counts = set(re.findall(r"\bm=(\d+)\b", netlist))
    assert "160" in counts and "176" not in counts
    assert "40" in counts
    assert digest(original) == before
