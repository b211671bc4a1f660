"""A 3 mV offset of the VDS-matching amplifier against the hand sensitivity"""

import subprocess

import pytest

from copies import copy_commit
from operating import build, operating_point, probe, sense
from tritile.characterize import NETLIST, read_figures

PATCH = "tests/cases/vds_offset_3mv.patch"
OFFSET_MV = 3
FIGURE = "ratio_error_30ma_pct"

# hand sensitivity of 0.7 to 0.85 % per mV, taken at 3 mV
LOW, HIGH = OFFSET_MV * 0.7, OFFSET_MV * 0.85


class OutsideBand(Exception):
    pass


# Only the band check is the listed miss, so a failed build or run still fails the test. The copy holds the
# files of HEAD and the patch is taken from it, so an edited or untracked file cannot hide a patch that
# does not apply to the commit.
@pytest.mark.xfail(strict=True, raises=OutsideBand, reason=(
    "measured +2.04 % for 3 mV at ss (0.68 %/mV), under the 2.1 % bound: the output PMOS at 30 mA sits at "
    "VSD = 0.129 V, not in deep triode, so its gds/ID (replica figure 2.13 %) is under the 1/VSD of the "
    "hand figure (2.32 %)"))
def test_3mv_offset_shifts_the_30ma_ratio_by_the_hand_figure(tmp_path):
    print("copying the files of HEAD")
    project = copy_commit(tmp_path / "project")
    assert (project / PATCH).is_file(), f"{PATCH} is not committed"

    # unpatched copy first, read before the next run empties the folder
    build(project)
    run = sense(project, "ss")
    before = read_figures(run / "run.log")[FIGURE]
    main, replica = probe("out_p.x1", "pfet", "vds"), probe("out_p.x2", "pfet", "vds")
    conductance = probe("out_p.x2", "pfet", "gds")
    current = probe("out_p.x2", "pfet", "id")
    point = operating_point(run, tmp_path / "op", 30, [main, replica, conductance, current])
    drain_mv = abs(point[main]) * 1e3
    hand = 100 * OFFSET_MV / drain_mv
    slope = 100 * OFFSET_MV * 1e-3 * abs(point[conductance] / point[current])

    print("applying the test patch to the copy")
    subprocess.run(["patch", "-p1", "-i", PATCH], cwd=project, check=True)
    build(project)
    assert "Vsa_offset" in (project / NETLIST).read_text()
    after = read_figures(sense(project, "ss") / "run.log")[FIGURE]

    shift = after - before
    print(f"{FIGURE} at ss: {before:+.4f} % without, {after:+.4f} % with {OFFSET_MV} mV, shift {shift:+.4f} %")
    print(f"hand: VSD of the output PMOS {drain_mv:.1f} mV (replica {abs(point[replica]) * 1e3:.1f} mV),"
          f" {OFFSET_MV} mV / VSD = {hand:.3f} %"
          f" ({hand / OFFSET_MV:.3f} %/mV); replica gds/ID gives {slope:.3f} %")
    print(f"review band {LOW:.2f} to {HIGH:.2f} %")
    if not LOW <= abs(shift) <= HIGH:
        raise OutsideBand(f"shift {shift:+.3f} % is outside {LOW:.2f} to {HIGH:.2f} %")
