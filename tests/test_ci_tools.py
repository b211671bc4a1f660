"""CI stops at once when a tool is missing"""

import os
import shutil
import subprocess

from copies import copy_project


def test_ci_fails_without_signoff_before_any_build(tmp_path):
    project = copy_project(tmp_path / "project")
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ("bash", "magic", "netgen", "ngspice", "klayout", "openvaf", "make", "python3"):
        found = shutil.which(tool)
        assert found, f"{tool} is needed for this test"
        os.symlink(found, tools / tool)
    home = tmp_path / "home"
    home.mkdir()

    print("running .ci/run with a PATH that lacks signoff")
    result = subprocess.run([str(tools / "bash"), ".ci/run"], cwd=project, capture_output=True, text=True,
                            env={"PATH": str(tools), "HOME": str(home)}, timeout=60)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "missing tools: signoff" in result.stderr
    assert not (project / "build").exists()
