"""Sizing of the linear amplifier"""

import json
import math
import shutil
import subprocess
import sys

import pytest

from copies import ROOT
from tritile.sizing import gmid
from tritile.sizing import linear_amp as sizing
from tritile.sizing.linear_amp import SizingError


def run_check(sizes, report):
    print(f"checking {sizes.name} and {report.name} against a fresh sizing")
    command = [sys.executable, "-m", "tritile.sizing.linear_amp", "--check", "--sizes", str(sizes), "--report", str(report)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    print(f"exit {result.returncode}: {result.stderr.strip() or result.stdout.strip()[-200:]}")
    return result


def committed_sizes():
    return json.loads(sizing.SIZES.read_text())


# committed sizes file

def test_check_passes_on_committed_sizes():
    result = run_check(sizing.SIZES, sizing.REPORT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "agree with a fresh sizing" in result.stdout


def test_check_fails_on_a_changed_value(tmp_path):
    sizes = committed_sizes()
    sizes["ota"]["input"]["fingers"] += 1
    copy = tmp_path / "linear_amp_sizes.json"
    copy.write_text(json.dumps(sizes, indent=1, sort_keys=True) + "\n")
    report = tmp_path / "linear_amp_sizing.txt"
    shutil.copy(sizing.REPORT, report)
    result = run_check(copy, report)
    assert result.returncode != 0
    assert str(copy) in result.stderr and "from a fresh sizing" in result.stderr


# input pair finger count

@pytest.mark.parametrize("count, drawn", [(1, 2), (27, 28), (2, 2), (28, 28)])
def test_even_fingers_rounds_odd_counts_up(count, drawn):
    print(f"{count} fingers drawn as {sizing.even_fingers(count)}")
    assert sizing.even_fingers(count) == drawn


def test_committed_input_pair_is_even():
    fingers = committed_sizes()["ota"]["input"]["fingers"]
    print(f"input pair: {fingers} fingers a device")
    assert fingers % 2 == 0


# output PMOS finger count

@pytest.mark.parametrize("row, margin, fingers", [(0.05, 0.005, 18), (0.05, 0.0056, 16), (0.05, 0.0055, 18),
                                                   (0.05, 0.0, 20), (0.1, 0.0, 10), (0.1, 0.0001, 8)])
def test_replica_fingers_are_the_most_that_a_dropped_finger_fails(monkeypatch, row, margin, fingers):
    # 1 / 18 = 5.56 % reaches 5.5 %, 1 / 17 would be odd, so 5.56 % or more past 5 % leaves 16
    monkeypatch.setattr(sizing, "RATIO_ROW", row)
    monkeypatch.setattr(sizing, "DROPPED_FINGER_MARGIN", margin)
    print(f"row {row}, margin {margin}: {sizing.replica_fingers()} replica fingers")
    assert sizing.replica_fingers() == fingers
    assert 1 / fingers >= row + margin - 1e-12


def test_replica_fingers_refuse_a_row_no_pair_can_fail(monkeypatch):
    monkeypatch.setattr(sizing, "RATIO_ROW", 0.6)
    with pytest.raises(SizingError, match="under one pair a row"):
        sizing.replica_fingers()


@pytest.mark.parametrize("area, finger", [(440.0, 49), (441.0, 49), (441.5, 50), (432.0, 48)])
def test_replica_finger_gives_the_floor_area_at_and_past_a_whole_um(monkeypatch, area, finger):
    # 18 fingers of L = 0.5 um hold 9 um2 a um of finger width
    monkeypatch.setattr(sizing, "PMOS_REPLICA_AREA_UM2", area)
    print(f"{area} um2: {sizing.replica_finger(18)} um fingers")
    assert sizing.replica_finger(18) == finger


def test_replica_sigma_follows_area_and_corner():
    # four times the area at a quarter of the current density: sigma halves, times the ratio of gm/ID
    narrow, wide = sizing.replica_sigma_pct("tt", 20, 18), sizing.replica_sigma_pct("tt", 80, 18)
    table = sizing.gmid.load("pfet", "tt", sizing.PMOS_LENGTH)
    gm_id = [sizing.gmid.at_current_density(table, sizing.LIGHT_LOAD_A / (72 * width))["gm_id"] for width in (20, 80)]
    print(f"20 um {narrow:.3f} %, 80 um {wide:.3f} %, gm/ID {gm_id}")
    assert wide == pytest.approx(narrow / 2 * gm_id[1] / gm_id[0], rel=1e-9)
    # gm/ID rises as the temperature falls, so ff (-40 C) reads above tt
    assert sizing.replica_sigma_pct("ff", 49, 18) > sizing.replica_sigma_pct("tt", 49, 18)


def test_committed_output_pmos_meets_the_replica_rules():
    output = committed_sizes()["output"]
    pmos = output["pmos"]
    replica = pmos["fingers"] // output["sense_ratio"]
    area = replica * pmos["width"] * pmos["length"]
    print(f"output PMOS: {pmos['fingers']} + {replica} fingers of {pmos['width']}/{pmos['length']} um, "
          f"replica {area:g} um2, one finger {100 / replica:.2f} %")
    assert pmos["fingers"] % output["sense_ratio"] == 0 and replica % (2 * sizing.OUTPUT_ROWS) == 0
    assert 1 / replica >= sizing.RATIO_ROW + sizing.DROPPED_FINGER_MARGIN
    assert area >= sizing.PMOS_REPLICA_AREA_UM2
    # the next finger narrower would miss the replica area
    assert replica * (pmos["width"] - 1) * pmos["length"] < sizing.PMOS_REPLICA_AREA_UM2


# high-resistance poly units

def shortest_ohms():
    """Resistance of a 1.41 um high_po unit at the minimum drawn length."""
    return sizing.high_po_ohms(sizing.RESISTOR_LENGTH_MIN)


@pytest.mark.parametrize("under", [1, 200, 400])
def test_high_po_length_refuses_under_the_shortest_unit(under):
    value = shortest_ohms() - under
    print(f"{value:.2f} ohm against {shortest_ohms():.2f} ohm for the shortest unit")
    with pytest.raises(SizingError, match="minimum"):
        sizing.high_po_length(value)


def test_high_po_length_accepts_the_shortest_unit():
    value = shortest_ohms() + 1
    length = sizing.high_po_length(value)
    print(f"{value:.4f} ohm gives {length} um")
    assert length >= sizing.RESISTOR_LENGTH_MIN


@pytest.mark.parametrize("ohms", [400, 947, 2500, 5940, 8210, 20e3])
def test_high_po_round_trip(ohms):
    length = sizing.high_po_length(ohms)
    back = sizing.high_po_ohms(length)
    step = sizing.HIGH_PO_SHEET * 0.05 / sizing.POLY_WIDTH
    print(f"{ohms:g} ohm -> {length} um -> {back:.1f} ohm (half step {step / 2:.2f} ohm)")
    assert abs(back - ohms) <= step / 2 + 1e-9


def kit_ohms(folder, width, length):
    """Resistance of one high_po unit at tt, from an ngspice operating point on the kit's models."""
    deck = "\n".join([f"* high_po unit {width}/{length} um at tt", gmid.model_header("tt").rstrip(),
                      "Vr top 0 1", f"Xr top 0 0 sky130_fd_pr__res_high_po w={width} l={length} m=1 mult=1",
                      ".control", "op", "let value = -1 / i(vr)", 'echo "value = $&value"', ".endc", ".end", ""])
    output = gmid.run_ngspice(deck, folder)
    found = [line.split()[2] for line in output.split("\n") if line.startswith("value =")]
    assert found, f"ngspice printed no resistance, see {folder / 'ngspice.log'}"
    return float(found[0])


# high_po units against the kit's models

@pytest.mark.parametrize("ohms", [5940, 12.3e3])
def test_high_po_length_draws_the_target_in_the_kit(tmp_path, ohms):
    length = sizing.high_po_length(ohms)
    simulated = kit_ohms(tmp_path, sizing.POLY_WIDTH, length)
    print(f"{ohms:g} ohm -> {sizing.POLY_WIDTH}/{length} um -> {simulated:.1f} ohm in the kit at tt "
          f"({100 * (simulated / ohms - 1):+.2f} %)")
    assert simulated == pytest.approx(ohms, rel=0.01)


# Check the head term on minimum-length units, because a 5 % head error moves the long units above
# by 0.2 % at most.
@pytest.mark.parametrize("width", [0.69, sizing.POLY_WIDTH, sizing.DIVIDER_WIDTH, sizing.SENSE_RESISTOR_WIDTH])
def test_high_po_ohms_of_the_shortest_unit_matches_the_kit(tmp_path, width):
    length = sizing.RESISTOR_LENGTH_MIN
    hand = sizing.high_po_ohms(length, width)
    simulated = kit_ohms(tmp_path, width, length)
    print(f"{width}/{length} um: {hand:.2f} ohm by hand, {simulated:.2f} ohm in the kit at tt "
          f"({100 * (hand / simulated - 1):+.2f} %)")
    assert hand == pytest.approx(simulated, rel=0.01)


# class-AB quiescent current

def light_load_limit():
    """Quiescent current that leaves exactly the light-load NMOS current at the light load."""
    light, share = sizing.LIGHT_LOAD_NMOS_A, sizing.FLOAT_P_SHARE
    return 1 / (share / (sizing.LIGHT_LOAD_A + light) + (1 - share) / light)


def test_class_ab_refuses_just_over_the_light_load_limit(monkeypatch):
    quiescent = light_load_limit() * (1 + 1e-6)
    print(f"quiescent {quiescent * 1e3:.6f} mA")
    monkeypatch.setattr(sizing, "QUIESCENT_A", quiescent)
    with pytest.raises(SizingError, match="in the NMOS at 1 mA"):
        sizing.class_ab({}, committed_sizes())


def test_class_ab_accepts_just_under_the_light_load_limit(monkeypatch):
    quiescent = light_load_limit() * (1 - 1e-6)
    print(f"quiescent {quiescent * 1e3:.6f} mA")
    monkeypatch.setattr(sizing, "QUIESCENT_A", quiescent)
    record = {}
    assert sizing.class_ab(record, committed_sizes())["stack_p1"]["fingers"] >= 1
    assert f"{sizing.LIGHT_LOAD_NMOS_A * 1e3:.3f} mA" in " ".join(record.values())


@pytest.mark.parametrize("share", [0.5, 0.85])
def test_light_nmos_current_solves_the_floating_pair_law(share):
    quiescent = 0.4e-3
    light = sizing.light_nmos_a(sizing.LIGHT_LOAD_A, quiescent, share)
    residual = share * quiescent / (sizing.LIGHT_LOAD_A + light) + (1 - share) * quiescent / light - 1
    print(f"share {share}: {light * 1e3:.4f} mA in the NMOS at 1 mA, residual {residual:.2e}")
    assert abs(residual) < 1e-9
    assert (1 - share) * quiescent < light < quiescent


def test_light_nmos_current_falls_with_the_load_and_the_share():
    heavy, light = sizing.light_nmos_a(3e-3, 0.4e-3, 0.5), sizing.light_nmos_a(1e-3, 0.4e-3, 0.5)
    uneven = sizing.light_nmos_a(1e-3, 0.4e-3, 0.85)
    print(f"{heavy * 1e3:.4f} mA at 3 mA, {light * 1e3:.4f} mA at 1 mA, {uneven * 1e3:.4f} mA with 0.85")
    assert heavy < light and uneven < light


# sizing constants and simulated transconductance

def test_unknown_sizing_constant_is_refused():
    with pytest.raises(SizingError, match="no sizing constant NOT_A_CONSTANT"):
        with sizing.constants({"QUIESCENT_A": 1e-3, "NOT_A_CONSTANT": 1}):
            pass
    print("refused")


def test_constants_are_restored_after_a_lever(monkeypatch):
    monkeypatch.setattr(sizing, "OTA_GM_PER_OHM", {"ss": 1.0})
    before = sizing.QUIESCENT_A
    with sizing.constants({"QUIESCENT_A": 1e-3}):
        assert sizing.QUIESCENT_A == 1e-3
        sizing.OTA_GM_PER_OHM["ss"] = 2.0
    print(f"quiescent {sizing.QUIESCENT_A}, OTA {sizing.OTA_GM_PER_OHM}")
    assert sizing.QUIESCENT_A == before and sizing.OTA_GM_PER_OHM == {"ss": 1.0}


@pytest.mark.parametrize("simulated", [{}, {"ff": 2e-7}, {"ss": 2e-7}])
def test_transconductance_without_its_simulation_is_refused(monkeypatch, simulated):
    monkeypatch.setattr(sizing, "OTA_GM_PER_OHM", simulated)
    corner = "ff" if "ss" in simulated else "ss" if "ff" in simulated else "tt"
    with pytest.raises(SizingError, match="has not been simulated"):
        sizing.transconductance(corner, committed_sizes())
    print(f"refused with {simulated} at {corner}")


@pytest.mark.parametrize("value", [0.0, -1e-3])
def test_transconductance_run_that_is_not_positive_fails(monkeypatch, tmp_path, value):
    monkeypatch.setattr(sizing, "OTA_GM_PER_OHM", {})
    monkeypatch.setattr(sizing, "measure", lambda *arguments: value)
    with pytest.raises(SizingError, match="OTA transconductance run at tt gave"):
        sizing.measure_transconductance(tmp_path, committed_sizes())
    print(f"refused {value} S")


def test_transconductance_takes_the_simulated_spread_from_ss(monkeypatch):
    monkeypatch.setattr(sizing, "OTA_GM_PER_OHM", {"ss": 1e-7, "ff": 1.3e-7})
    sizes = committed_sizes()
    on_ss, _ = sizing.transconductance("ss", sizes)
    at_ff, _ = sizing.transconductance("ff", sizes)
    print(f"Gm on ss {on_ss * 1e3:.3f} mS, at ff {at_ff * 1e3:.3f} mS")
    assert on_ss == pytest.approx(sizing.table_transconductance("ss", sizes)[0], rel=1e-12)
    assert at_ff / on_ss == pytest.approx(1.3, rel=1e-12)


# gm/ID tables

@pytest.mark.parametrize("missing", ["pfet_g5v0d10v5_ss.csv", "nfet_g5v0d10v5_fs.csv"])
def test_missing_table_stops_the_sizing(tmp_path, monkeypatch, capsys, missing):
    tables = tmp_path / "tables"
    shutil.copytree(gmid.TABLES, tables)
    (tables / missing).unlink()
    monkeypatch.setattr(gmid, "TABLES", tables)
    sizes = tmp_path / "linear_amp_sizes.json"
    report = tmp_path / "linear_amp_sizing.txt"

    with capsys.disabled():
        print(f"\nsizing without {missing}")
    assert sizing.main(["--sizes", str(sizes), "--report", str(report)]) == 1
    error = capsys.readouterr().err
    with capsys.disabled():
        print(error.strip())
    assert f"{missing} is missing" in error
    assert not sizes.exists() and not report.exists()


# figures of one sizing run

@pytest.mark.parametrize("echoes, names, message", [
    (['echo "first = 1.5"'], ("first", "second"), "printed no second"),
    (['echo "first = nan"'], ("first",), "gave first = nan"),
    (['echo "first = none"'], ("first",), "printed no first")])
def test_run_missing_or_garbled_figure_fails(tmp_path, echoes, names, message):
    with pytest.raises(SizingError, match=message):
        sizing.measure_figures(tmp_path, "figures", "tt", ["Vone one 0 1", "Rone one 0 1k"], ["op", *echoes], names)
    print(f"{echoes}: refused")


def test_run_reads_every_named_figure(tmp_path):
    figures = sizing.measure_figures(tmp_path, "figures", "tt", ["Vone one 0 1", "Rone one 0 1k"],
                                     ["op", 'echo "current = $&i(vone)"', 'echo "voltage = $&v(one)"'],
                                     ("voltage", "current"))
    print(figures)
    assert figures["voltage"] == pytest.approx(1.0) and figures["current"] == pytest.approx(-1e-3)
