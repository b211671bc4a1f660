"""Envelope bench: generator and post script"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "envelope_post.py"
GENERATOR = ROOT / "benches" / "envelope_wave.py"
CASES = ROOT / "tests" / "cases" / "envelope"

STEP = 1e-9
TIME = np.arange(11001) * STEP
GRID = 0.05


def vin_of(time):
    return 0.5 + 0.25 * np.sin(2 * np.pi * 1.1e6 * time) + 0.1 * np.sin(2 * np.pi * 3.7e6 * time + 1.0)


def write(folder, name, vin, vout, time=TIME, header=" time            v(vin)          v(vout)        "):
    rows = [f" {t:.8e}  {a:.8e}  {b:.8e} " for t, a, b in zip(time, vin, vout)]
    (folder / f"envelope_{name}.txt").write_text("\n".join([header, *rows]) + "\n")


def delayed_pair(folder, name, delay, gain=3.0):
    write(folder, name, vin_of(TIME), gain * vin_of(TIME - delay))


def run(folder, *arguments):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, str(POST), *arguments], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    print(f"post: exit {result.returncode}")
    print(result.stdout + result.stderr)
    return result


def figures(text):
    found = {}
    for line in text.split("\n"):
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def measured(folder, *arguments):
    result = run(folder, *arguments)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert sorted(values) == sorted(f"{kind}_{name}_{unit}" for name in ("plain", "doherty")
                                    for kind, unit in (("nmse", "db"), ("delay", "ns"), ("peak_error", "mv")))
    return values


def refused(folder, message):
    result = run(folder)
    assert result.returncode != 0
    assert message in result.stderr
    assert not figures(result.stdout)


# delay search

@pytest.mark.parametrize("plain, doherty", [(7.3, 93.7), (93.7, 7.3), (1.5, 198.5)])
def test_finds_a_pure_delay(tmp_path, plain, doherty):
    print(f"plain delayed {plain} ns, Doherty delayed {doherty} ns")
    delayed_pair(tmp_path, "plain", plain * 1e-9)
    delayed_pair(tmp_path, "doherty", doherty * 1e-9)
    values = measured(tmp_path)
    assert abs(values["delay_plain_ns"] - plain) < GRID
    assert abs(values["delay_doherty_ns"] - doherty) < GRID
    assert values["nmse_plain_db"] < -80
    assert values["nmse_doherty_db"] < -80
    assert values["peak_error_plain_mv"] < 0.1
    assert values["peak_error_doherty_mv"] < 0.1


@pytest.mark.parametrize("delay", [-0.5, 200.5])
def test_refuses_a_delay_at_the_end_of_the_search(tmp_path, delay):
    print(f"Doherty delayed {delay} ns, plain at 20 ns")
    delayed_pair(tmp_path, "plain", 20e-9)
    delayed_pair(tmp_path, "doherty", delay * 1e-9)
    refused(tmp_path, "the search is undecided")


def test_search_range_follows_the_option(tmp_path):
    print("both delayed 120 ns, search up to 100 ns")
    delayed_pair(tmp_path, "plain", 120e-9)
    delayed_pair(tmp_path, "doherty", 120e-9)
    result = run(tmp_path, "--longest-ns", "100")
    assert result.returncode != 0
    assert "the end of the search from 0 to 100 ns" in result.stderr


# NMSE limit

@pytest.mark.parametrize("target", [-39.9, -40.1])
def test_gain_error_on_either_side_of_the_limit(tmp_path, target):
    error = 10 ** (target / 20)
    print(f"gain error {error:.6f}, NMSE {target} dB expected")
    delayed_pair(tmp_path, "plain", 15e-9, 3 * (1 + error))
    delayed_pair(tmp_path, "doherty", 25e-9, 3 * (1 - error))
    values = measured(tmp_path)
    for name in ("plain", "doherty"):
        assert values[f"nmse_{name}_db"] == pytest.approx(target, abs=0.01)
        assert (values[f"nmse_{name}_db"] > -40) == (target > -40)
    assert abs(values["delay_plain_ns"] - 15) < GRID
    assert abs(values["delay_doherty_ns"] - 25) < GRID


@pytest.mark.parametrize("offset", [0.0, 0.5])
def test_low_pass_against_the_hand_figure(tmp_path, offset):
    # Take whole periods of the sine in the window, so the residual power is (1 - |H|)^2 of the sine's power.
    frequency, pole, amplitude = 2e6, 5e6, 0.3
    magnitude = 1 / math.sqrt(1 + (frequency / pole) ** 2)
    phase = math.atan(frequency / pole)
    hand_db = 10 * math.log10((1 - magnitude) ** 2 * (amplitude ** 2 / 2) / (offset ** 2 + amplitude ** 2 / 2))
    hand_delay_ns = phase / (2 * math.pi * frequency) * 1e9
    print(f"sine of {frequency:g} Hz through a pole at {pole:g} Hz, DC {offset} V:"
          f" {hand_db:.3f} dB at {hand_delay_ns:.3f} ns by hand")

    vin = offset + amplitude * np.sin(2 * np.pi * frequency * TIME)
    vout = 3 * (offset + amplitude * magnitude * np.sin(2 * np.pi * frequency * TIME - phase))
    write(tmp_path, "plain", vin, vout)
    write(tmp_path, "doherty", vin, vout)
    values = measured(tmp_path)
    for name in ("plain", "doherty"):
        assert values[f"nmse_{name}_db"] == pytest.approx(hand_db, abs=0.2)
        assert abs(values[f"delay_{name}_ns"] - hand_delay_ns) < GRID
        assert values[f"peak_error_{name}_mv"] == pytest.approx(3e3 * amplitude * (1 - magnitude), rel=0.01)


# bad waveforms

def test_refuses_a_missing_file(tmp_path):
    print("plain only")
    delayed_pair(tmp_path, "plain", 20e-9)
    refused(tmp_path, "envelope_doherty.txt does not exist")


def test_refuses_an_empty_file(tmp_path):
    print("empty Doherty file")
    delayed_pair(tmp_path, "plain", 20e-9)
    (tmp_path / "envelope_doherty.txt").write_text("")
    refused(tmp_path, "does not begin with the columns")


def test_refuses_a_header_alone(tmp_path):
    print("Doherty file of its header alone")
    delayed_pair(tmp_path, "plain", 20e-9)
    write(tmp_path, "doherty", [], [], time=[])
    refused(tmp_path, "holds 0 rows")


def test_refuses_other_columns(tmp_path):
    print("Doherty file with VOUT before VIN")
    delayed_pair(tmp_path, "plain", 20e-9)
    write(tmp_path, "doherty", vin_of(TIME), 3 * vin_of(TIME - 2e-8), header=" time v(vout) v(vin)")
    refused(tmp_path, "does not begin with the columns")


@pytest.mark.parametrize("row, text", [(5000, " 5.00000000e-06  garbled  1.5 "),
                                       (7000, " 7.00000000e-06  nan  1.5 "),
                                       (8000, " 8.00000000e-06  0.5 ")])
def test_refuses_a_garbled_row(tmp_path, row, text):
    print(f"row {row} of the plain file replaced by {text.strip()!r}")
    delayed_pair(tmp_path, "plain", 20e-9)
    delayed_pair(tmp_path, "doherty", 20e-9)
    path = tmp_path / "envelope_plain.txt"
    lines = path.read_text().split("\n")
    lines[row] = text
    path.write_text("\n".join(lines))
    refused(tmp_path, f"line {row + 1} of {path} is not three finite numbers")


def test_refuses_a_file_cut_in_a_row(tmp_path):
    print("plain file cut in the middle of its last row")
    delayed_pair(tmp_path, "plain", 20e-9)
    delayed_pair(tmp_path, "doherty", 20e-9)
    path = tmp_path / "envelope_plain.txt"
    path.write_text(path.read_text()[:-30])
    refused(tmp_path, "is not three finite numbers")


@pytest.mark.parametrize("rows, end", [(9001, "9"), (11000, "10.999")])
def test_refuses_a_truncated_file(tmp_path, rows, end):
    print(f"Doherty file ending at {end} us")
    delayed_pair(tmp_path, "plain", 20e-9)
    write(tmp_path, "doherty", vin_of(TIME[:rows]), 3 * vin_of(TIME[:rows] - 2e-8), time=TIME[:rows])
    refused(tmp_path, f"ends at {end} us, before the window ends at 11 us")


@pytest.mark.parametrize("first, start", [(900, "0.9"), (799, "0.799")])
def test_refuses_a_late_start(tmp_path, first, start):
    print(f"plain file starting at {start} us")
    delayed_pair(tmp_path, "doherty", 20e-9)
    write(tmp_path, "plain", vin_of(TIME[first:]), 3 * vin_of(TIME[first:] - 2e-8), time=TIME[first:])
    refused(tmp_path, f"starts at {start} us, too late for a search of 200 ns")


def test_takes_the_earliest_start(tmp_path):
    # The search of 200 ns and the two rows that the interpolation reads before it need rows from 0.798 us.
    print("plain file starting at 0.798 us")
    delayed_pair(tmp_path, "doherty", 20e-9)
    write(tmp_path, "plain", vin_of(TIME[798:]), 3 * vin_of(TIME[798:] - 2e-8), time=TIME[798:])
    values = measured(tmp_path)
    assert abs(values["delay_plain_ns"] - 20) < GRID


def test_refuses_an_uneven_grid(tmp_path):
    print("plain file with one row moved by 0.3 ns")
    delayed_pair(tmp_path, "doherty", 20e-9)
    time = TIME.copy()
    time[4000] += 0.3e-9
    write(tmp_path, "plain", vin_of(time), 3 * vin_of(time - 2e-8), time=time)
    refused(tmp_path, "is not on a fixed time grid")


def test_refuses_a_zero_input(tmp_path):
    print("plain file with VIN and VOUT at zero")
    delayed_pair(tmp_path, "doherty", 20e-9)
    write(tmp_path, "plain", 0 * TIME, 0 * TIME)
    refused(tmp_path, "is zero over the window")


def test_refuses_without_signoff_dir():
    refused(None, "SIGNOFF_DIR is not set")


# committed envelope files

def read_pwl(path):
    lines = path.read_text().split("\n")
    data = np.array([[float(word) for word in line.split()] for line in lines if line and line[0] not in "*#"])
    return lines, data[:, 0], data[:, 1]


def test_generator_reproduces_the_committed_files(tmp_path):
    result = subprocess.run([sys.executable, str(GENERATOR), "--out", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    for name in ("plain", "doherty"):
        print(f"comparing {name}.pwl")
        assert (tmp_path / f"{name}.pwl").read_bytes() == (CASES / f"{name}.pwl").read_bytes()

    # check the crest factor that the generator reports
    crest = float(re.search(r"crest factor (\S+) dB", result.stdout)[1])
    assert abs(crest - 10.75) <= 0.25


def test_committed_files_hold_the_envelope():
    lines, time, plain = read_pwl(CASES / "plain.pwl")
    _, doherty_time, doherty = read_pwl(CASES / "doherty.pwl")
    assert lines[0].startswith("* Generated by python3 benches/envelope_wave.py")
    assert "do not edit" in lines[0]
    assert np.array_equal(time, doherty_time)

    # check the lead-in, the grid, the length and the size
    assert time[0] == 0 and time[1] == pytest.approx(1e-6) and plain[0] == plain[1]
    steps = np.diff(time[1:])
    assert np.max(steps) <= 2e-9 * 1.001 and np.min(steps) > 0
    assert time[-1] - time[1] >= 10e-6 * 0.999
    for name in ("plain", "doherty"):
        assert (CASES / f"{name}.pwl").stat().st_size < 300e3

    # take the envelope back from the plain shaping
    level = (plain[1:] - 0.1) / 0.8
    crest = 20 * math.log10(level.max() / math.sqrt(np.mean(level ** 2)))
    print(f"crest factor of plain.pwl {crest:.3f} dB")
    assert abs(crest - 10.75) <= 0.25
    assert level.max() == pytest.approx(1, abs=1e-6)
    assert level.min() >= -1e-6

    # check the Doherty shaping against the plain one
    assert np.max(np.abs(doherty[1:] - np.minimum(1.0, 0.1 + 1.8 * level))) < 2e-6
    assert np.mean(doherty[1:] == 1.0) > 0


def test_ngspice_reads_the_committed_files(tmp_path):
    # Read both files through filesource, as the bench does, so the comment lines are known to be taken as comments.
    deck = tmp_path / "read.sp"
    deck.write_text("\n".join([
        "* envelope files through filesource",
        *(f"A{name} %v([{name}]) {name}_wave\n.model {name}_wave filesource (file=\"{CASES / name}.pwl\""
          f" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)\n"
          f"R{name} {name} 0 1k" for name in ("plain", "doherty")),
        ".control",
        "tran 0.1n 11u 0 0.1n",
        *(f"meas tran {name}_{point} find v({name}) at={point}n" for name in ("plain", "doherty")
          for point in (0, 500, 1000, 4002, 10998)),
        ".endc",
        ".end",
    ]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    print(result.stdout[-2000:] + result.stderr[-2000:])
    assert result.returncode == 0
    values = figures(result.stdout)
    for name in ("plain", "doherty"):
        _, time, volts = read_pwl(CASES / f"{name}.pwl")
        for point in (0, 500, 1000, 4002, 10998):
            expected = np.interp(point * 1e-9, time, volts)
            print(f"{name} at {point} ns: {values[f'{name}_{point}']} V, {expected} V in the file")
            assert values[f"{name}_{point}"] == pytest.approx(expected, abs=1e-5)
