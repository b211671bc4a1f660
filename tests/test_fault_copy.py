"""A patch planted in a copy changes what the copy builds"""

import hashlib
import re
import subprocess

from copies import ROOT, copy_commit, copy_project

PATCH = "tests/cases/out_pmos_fingers.patch"


def digest(path):
    assert path.exists(), f"{path} is missing"
    return hashlib.sha256(path.read_bytes()).hexdigest()


# The build test copies HEAD and takes the patch from that copy, because the patch must apply to the
# committed files and an edited or untracked file in the work tree could hide a patch that does not.
def test_patched_copy_builds_its_own_netlist(tmp_path):
    original = ROOT / "build" / "netlist" / "out_pmos.spice"
    if not original.exists():
        print("building the original, which has no netlist yet")
        subprocess.run(["make", "build/stamp"], cwd=ROOT, check=True)
    before = digest(original)

    print("copying the files of HEAD")
    project = copy_commit(tmp_path / "project")
    assert (project / PATCH).is_file(), f"{PATCH} is not committed"

    print("applying the test patch to the copy")
    subprocess.run(["patch", "-p1", "-i", PATCH], cwd=project, check=True)

    print("building in the copy")
    subprocess.run(["make", "build/stamp"], cwd=project, check=True, capture_output=True)
    netlist = (project / "build" / "netlist" / "out_pmos.spice").read_text()
    counts = set(re.findall(r"\bm=(\d+)\b", netlist))
    assert "64" in counts and "72" not in counts
    assert "16" in counts and "18" not in counts
    assert digest(original) == before


# Check the edited tree as well, so an uncommitted change that breaks the patch shows before the commit
def test_patch_applies_to_the_tracked_work_tree(tmp_path):
    print("copying the tracked files of the work tree")
    project = copy_project(tmp_path / "project")
    assert (project / PATCH).is_file(), f"{PATCH} is not tracked"

    print("applying the test patch to the copy")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", PATCH], cwd=project, capture_output=True, text=True)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stdout + result.stderr
