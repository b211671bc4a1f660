"""Offset sigma of the differential pairs against Pelgrom"""

import json
import shutil
import statistics
import subprocess
import tomllib
from pathlib import Path

import pytest

from test_mismatch_hand import difference_mv, pelgrom
from tritile.characterize import CharacterizeError, read_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pair_offset"
SAMPLES = 50
BOUNDS = (0.7, 1.4)
PAIRS = {
    "pmos_offset_mv": ("ppair_w10_l1_f28", "pfet", {"width": 10, "length": 1, "fingers": 28}),
    "nmos_offset_mv": ("npair_w15_l2_f10", "nfet", {"width": 15, "length": 2, "fingers": 10}),
}



OffsetLogError = CharacterizeError


def read_offsets(path):
    """Both offsets of one run log, each printed exactly once as a finite number."""
    return read_figures(path, tuple(PAIRS))


def read_samples(folder, corner, count):
    return [read_offsets(Path(folder) / f"{corner}_sample_{number}" / "run.log") for number in range(1, count + 1)]


def check_ratio(cell, ratio):
    if not BOUNDS[0] <= ratio <= BOUNDS[1]:
        raise AssertionError(f"{cell}: sigma is {ratio:.3f} times the hand figure, outside {BOUNDS[0]} to {BOUNDS[1]}")


def project(folder):
    """A project of its own: both pair schematics, the offset bench and the tt corner of the primitives."""
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    corner = next(corner for corner in config["corner"] if corner["name"] == "tt")
    for cell, _, _ in PAIRS.values():
        source = ROOT / "netlist" / f"{cell}.spice"
        assert source.is_file(), f"{source} is missing"
        (folder / "netlist").mkdir(parents=True, exist_ok=True)
        shutil.copy(source, folder / "netlist")
    (folder / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "offset.sp", folder / "benches")
    (folder / "signoff").mkdir()
    cells = ", ".join(f'"{cell}"' for cell, _, _ in PAIRS.values())
    (folder / "signoff" / "pairs.toml").write_text(
        f'kind = "analog"\nkit = "sky130"\n\n[library]\ncells = [{cells}]\nlayout = ""\n'
        f'schematic = "netlist/{{cell}}.spice"\n\n[[corner]]\n'
        + "".join(f"{key} = {json.dumps(value)}\n" for key, value in corner.items())
        + '\n[[bench]]\nname = "offset"\ndeck = "benches/offset.sp"\n')
    return folder


def test_offset_sigma_at_tt_matches_pelgrom(tmp_path):
    folder = project(tmp_path / "project")
    arguments = ["signoff", "sim", "signoff/pairs.toml", "offset", "--schematic", "--corner", "tt",
                 "--samples", str(SAMPLES), "-j", "2"]
    print(f"running {' '.join(arguments)} in {folder}", flush=True)
    result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, f"signoff sim exited with {result.returncode}"
    samples = read_samples(folder / "build/signoff/pairs.sim.offset/spec/offset", "tt", SAMPLES)

    # compare each pair's sample sigma with the V_T term of Pelgrom
    ratios = {}
    for name, (cell, kind, size) in PAIRS.items():
        values = [sample[name] for sample in samples]
        hand = difference_mv(pelgrom(kind), size, size)
        sigma = statistics.stdev(values)
        ratios[cell] = sigma / hand
        print(f"{cell}: {SAMPLES} samples, mean {statistics.fmean(values):+.3f} mV, sigma {sigma:.3f} mV,"
              f" hand {hand:.3f} mV, ratio {ratios[cell]:.3f}")
    for cell, ratio in ratios.items():
        check_ratio(cell, ratio)


@pytest.mark.parametrize("ratio, passes", [(0.699, False), (0.7, True), (1.4, True), (1.401, False)])
def test_ratio_bounds(ratio, passes):
    if passes:
        check_ratio("pair", ratio)
    else:
        with pytest.raises(AssertionError, match="outside"):
            check_ratio("pair", ratio)


def test_reads_both_offsets():
    figures = read_offsets(CASES / "good.txt")
    print(figures)
    assert figures == {"pmos_offset_mv": -0.869912, "nmos_offset_mv": 1.07937}


@pytest.mark.parametrize("case, message", [
    ("garbled", "'0.2.5' is not a finite number"),
    ("empty", "'' is not a finite number"),
    ("nan", "'nan' is not a finite number"),
    ("absent", "no value of nmos_offset_mv"),
    ("twice", "pmos_offset_mv is printed twice"),
    ("nofile", "cannot read"),
])
def test_refuses_a_bad_log(case, message):
    with pytest.raises(OffsetLogError) as error:
        read_offsets(CASES / f"{case}.txt")
    print(f"{case}: {error.value}")
    assert message in str(error.value)


def test_refuses_a_missing_sample(tmp_path):
    for number in (1, 3):
        (tmp_path / f"tt_sample_{number}").mkdir()
        shutil.copy(CASES / "good.txt", tmp_path / f"tt_sample_{number}" / "run.log")
    assert len(read_samples(tmp_path, "tt", 1)) == 1
    with pytest.raises(OffsetLogError, match="tt_sample_2"):
        read_samples(tmp_path, "tt", 3)
