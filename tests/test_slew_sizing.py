"""Slew budget of the linear amplifier's sizing"""

import json
import math

import pytest

from tritile.sizing import gmid
from tritile.sizing import linear_amp as sizing
from tritile.sizing.linear_amp import SizingError

STEP = sizing.STEP_V


# edge model

def test_edge_slews_throughout_with_a_fast_loop():
    slope = sizing.edge_slope(80e6, 1e-9)
    print(f"80 V/us with a 1 ns loop: {slope / 1e6:.3f} V/us")
    assert slope == pytest.approx(80e6)


def test_edge_is_one_pole_with_a_slow_loop():
    # A first-order edge rises from 10 to 90 % in tau ln 9.
    tau = 20e-9
    slope = sizing.edge_slope(1e9, tau)
    print(f"1000 V/us with a 20 ns loop: {slope / 1e6:.3f} V/us")
    assert slope == pytest.approx(0.8 * STEP / (tau * math.log(9)))


def test_edge_by_hand_between_the_limits():
    # Slew from 10 % to within 1.2 V of the end at 100 V/us, then 10 ns of one pole down to 10 %.
    slope = sizing.edge_slope(100e6, 12e-9)
    by_hand = 0.8 * 2.4 / ((2.16 - 1.2) / 100e6 + 12e-9 * math.log(1.2 / 0.24))
    print(f"100 V/us with a 12 ns loop: {slope / 1e6:.3f} V/us, by hand {by_hand / 1e6:.3f} V/us")
    assert slope == pytest.approx(by_hand, rel=1e-12)


@pytest.mark.parametrize("fraction", [0.1, 0.9])
def test_edge_is_continuous_at_each_knee_limit(fraction):
    tau = 10e-9
    peak = fraction * STEP / tau
    below, above = (sizing.edge_slope(peak * (1 + sign * 1e-9), tau) for sign in (-1, 1))
    print(f"knee at {fraction:.0%} of the step: {below / 1e6:.6f} and {above / 1e6:.6f} V/us")
    assert below == pytest.approx(above, rel=1e-6)


def test_edge_slope_rises_with_the_peak():
    slopes = [sizing.edge_slope(peak, 12e-9) for peak in (20e6, 50e6, 100e6, 200e6)]
    print("slopes:", ", ".join(f"{slope / 1e6:.1f}" for slope in slopes))
    assert all(low < high for low, high in zip(slopes, slopes[1:]))


# table lookup by gate voltage

def test_current_at_a_table_gate_is_the_table_current():
    table = gmid.load("nfet", "tt", 2.0)
    row = table.rows[len(table.rows) // 2]
    current = sizing.current_at_gate(table, row["vgs"])
    print(f"vgs {row['vgs']} V: {current:.4g} A/um against {row['id_a_per_um']:.4g} A/um")
    assert current == pytest.approx(row["id_a_per_um"], rel=1e-9)


@pytest.mark.parametrize("end, step", [(0, -1e-3), (-1, 1e-3)])
def test_gate_just_outside_the_table_is_refused(end, step):
    table = gmid.load("nfet", "tt", 2.0)
    vgs = table.rows[end]["vgs"] + step
    with pytest.raises(SizingError, match="outside the table"):
        sizing.current_at_gate(table, vgs)
    print(f"vgs {vgs:.4f} V refused")


# choice of the capacitor side

def pick(monkeypatch, margins):
    monkeypatch.setattr(sizing, "CAPACITOR_SIDES", range(50, 50 + len(margins)))
    monkeypatch.setattr(sizing, "indirect_stage", lambda sizes, side: margins[side - 50])
    monkeypatch.setattr(sizing, "unloaded_crossover_hz", lambda *arguments: 20e6)
    monkeypatch.setattr(sizing, "output_poles", lambda *arguments: (50e6, 0.4))
    monkeypatch.setattr(sizing, "drain_capacitance", lambda sizes: 0.4e-12)
    monkeypatch.setattr(sizing, "layout_reserve_deg", lambda sizes, miller: 0.0)
    sizes = {"ota": {"cm_resistor": {"length": 30.0}, "cascode_n": {"fingers": 7}, "stand_units": 5}}
    return sizing.compensation({}, sizes)["capacitor"]["width"]


# margins about the sizing's budget, one list per case
@pytest.mark.parametrize("offsets, side", [
    ([-0.01, 0.0, 2.0], 51),
    ([-1.0, 2.0, 0.5], 51),
    ([0.5, 2.0, -1.0], 50),
    ([-5.0, -0.01, 0.01], 52)])
def test_smallest_side_at_the_budget_is_taken(monkeypatch, offsets, side):
    margins = [sizing.UNLOADED_MARGIN_DEG + offset for offset in offsets]
    chosen = pick(monkeypatch, margins)
    print(f"margins {margins}: side {chosen} um")
    assert chosen == side


def test_no_side_at_the_budget_is_refused(monkeypatch):
    budget = sizing.UNLOADED_MARGIN_DEG
    with pytest.raises(SizingError, match=f"under {budget:g} deg"):
        pick(monkeypatch, [budget - 0.1, budget - 0.01, budget - 5.0])
    print("refused")


# enhancement currents

@pytest.mark.parametrize("value", [0.0, -1e-6])
def test_enhancement_current_that_is_not_positive_fails(monkeypatch, tmp_path, value):
    monkeypatch.setattr(sizing, "measure", lambda *arguments: value)
    size = sizing.json.loads(sizing.SIZES.read_text())["slew"]
    with pytest.raises(SizingError, match="finger of the slew enhancement"):
        sizing.enhancement_currents(tmp_path, "ss", size)
    print(f"{value} A refused")


def test_enhancement_run_that_prints_nothing_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sizing.gmid, "run_ngspice", lambda deck, folder: "no figures here\n")
    size = sizing.json.loads(sizing.SIZES.read_text())["slew"]
    with pytest.raises(SizingError, match="printed no value"):
        sizing.enhancement_currents(tmp_path, "ss", size)
    print("empty run refused")


def test_slew_target_past_the_loop_limit_is_refused(monkeypatch, tmp_path):
    sizes = json.loads(sizing.SIZES.read_text())
    monkeypatch.setattr(sizing, "OTA_GM_PER_OHM", {corner: 1.6e-7 for corner in sizing.CORNERS})
    tau = sizing.loop_tau("ss", sizes)
    limit = 0.8 * sizing.STEP_V / (tau * math.log(9)) / 1e6
    monkeypatch.setattr(sizing, "SLEW_MARGIN", limit / sizing.SLEW_V_PER_US)
    print(f"loop limit {limit:.1f} V/us on ss")
    with pytest.raises(SizingError, match="closed loop's own limit"):
        sizing.slew_enhancement({}, sizes, tmp_path)
