"""Sizing predictions against fresh simulations of the schematic"""

import json
import re
import shutil
import subprocess
import time

import pytest

from copies import copy_project
from tritile.sizing import linear_amp as sizing

CONFIG = "signoff/linear_amp.toml"


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    """A copy of the project with its schematic netlist built from the sizes file."""
    assert shutil.which("make"), "make is not on PATH"
    folder = copy_project(tmp_path_factory.mktemp("predictions") / "project")
    print(f"\nbuilding the netlist in {folder}")
    result = subprocess.run(["make", "build/stamp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (folder / "build" / "netlist" / "linear_amp.spice").is_file()

    # the sizing's OTA transconductance at every corner, as the sizing simulates it
    sizes = json.loads((folder / "tritile" / "sizing" / "linear_amp_sizes.json").read_text())
    simulated = sizing.measure_transconductance(folder / "build", sizes)
    print("OTA transconductance per ohm of R_cm: " + ", ".join(f"{corner} {value:.3e} S" for corner, value in simulated.items()))
    return folder


def require_simulators():
    for tool in ("signoff", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"


def sizes_of(project):
    return json.loads((project / "tritile" / "sizing" / "linear_amp_sizes.json").read_text())


def simulate(project, bench, corner):
    """Run one bench on the schematic and return the figures of its log, in order."""
    started = time.monotonic()
    command = ["signoff", "sim", CONFIG, bench, "--schematic", "--corner", corner, "-j", "2"]
    result = subprocess.run(command, cwd=project, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    print(f"{bench} at {corner}: exit {result.returncode} in {time.monotonic() - started:.1f} s")
    print(result.stdout.strip())
    log = project / "build" / "signoff" / f"linear_amp.sim.{bench}" / "spec" / bench / corner / "run.log"
    assert log.is_file(), f"{bench} left no run.log\n{result.stdout}{result.stderr}"
    figures = re.findall(r"^(\w+) = (\S+)\s*$", log.read_text(), re.M)
    return [(name, float(value)) for name, value in figures], log


def values(figures, name, log):
    found = [value for figure, value in figures if figure == name]
    assert found, f"{log} holds no {name}"
    return found


def compare(what, measured, predicted):
    print(f"{what}: measured {measured:.4g}, predicted {predicted:.4g}, ratio {measured / predicted:.3f}")
    return measured / predicted


def test_noise_at_tt(project):
    require_simulators()
    predicted, _ = sizing.noise_budget({}, sizes_of(project), "tt")
    figures, log = simulate(project, "noise", "tt")
    measured = values(figures, "input_noise_nv", log)
    assert len(measured) == 1
    ratio = compare("input noise at 1 MHz, tt (nV/rtHz)", measured[0], predicted * 1e9)
    assert abs(ratio - 1) <= 0.30


def test_loop_crossover_at_ss(project):
    require_simulators()
    sizes = sizes_of(project)
    side = sizes["compensation"]["capacitor"]["width"]
    miller = 2 * side * side * sizing.MIM_F_PER_UM2
    predicted = sizing.crossover_hz("ss", sizes, 0.5, miller)
    figures, log = simulate(project, "loop", "ss")

    # Take the second of the three VIN points, which is VIN = 0.5 V.
    measured = values(figures, "crossover_mhz", log)
    assert len(measured) == 3, f"{log} holds {len(measured)} crossover values, expected 3"
    assert re.findall(r"^loop at vin (\S+)", log.read_text(), re.M)[1] == "0.5"
    ratio = compare("loop crossover at ss, VIN = 0.5 V (MHz)", measured[1], predicted / 1e6)
    assert 1 / 1.5 <= ratio <= 1.5


def test_headroom_at_ss(project, tmp_path):
    require_simulators()
    predicted = sizing.headroom({}, sizes_of(project), tmp_path)["ss"]
    figures, log = simulate(project, "headroom", "ss")
    measured = values(figures, "input_margin_mv", log)
    assert len(measured) == 2, f"{log} holds {len(measured)} margins, expected one per input device"
    for side, margin in zip(("VIN side", "VFB side"), measured):
        ratio = compare(f"input pair margin at ss, {side} (mV)", margin, predicted * 1e3)
        assert abs(ratio - 1) <= 0.15


def miller_of(sizes):
    side = sizes["compensation"]["capacitor"]["width"]
    return 2 * side * side * sizing.MIM_F_PER_UM2


def unloaded_point(figures, log, name, load, vin):
    """One figure of the loop_unloaded bench at a load capacitance and VIN."""
    points = re.findall(r"^unloaded loop at cload (\S+) and vin (\S+)", log.read_text(), re.M)
    measured = values(figures, name, log)
    assert len(measured) == len(points) == 6, f"{log} holds {len(measured)} {name} values for {len(points)} points"
    return measured[points.index((load, vin))]


@pytest.mark.parametrize("corner, name, load, what", [
    ("ss", "crossover_mhz", "0", "unloaded crossover at ss, 0 pF, VIN = 0.5 V (MHz)"),
    ("ff", "phase_margin_deg", "50p", "unloaded phase margin at ff, 50 pF, VIN = 0.5 V (deg)")])
def test_unloaded_loop(project, corner, name, load, what):
    require_simulators()
    sizes = sizes_of(project)
    miller = miller_of(sizes)
    predicted = {"crossover_mhz": sizing.unloaded_crossover_hz(corner, sizes, miller) / 1e6,
                 "phase_margin_deg": sizing.unloaded_margin_deg(corner, sizes, miller)}[name]
    figures, log = simulate(project, "loop_unloaded", corner)
    ratio = compare(what, unloaded_point(figures, log, name, load, "0.5"), predicted)
    assert 1 / 1.5 <= ratio <= 1.5


def test_cascode_transconductance_at_tt(project, tmp_path):
    require_simulators()
    sizes = sizes_of(project)
    predicted = sizing.cascode_gm("tt", sizes)

    # both cascodes at the quiescent point of the block, VFB tied to VOUT and no load
    netlist = project / "build" / "netlist" / "linear_amp.spice"
    device = {"n": "msky130_fd_pr__nfet_g5v0d10v5", "p": "msky130_fd_pr__pfet_g5v0d10v5"}
    measured = sizing.measure(tmp_path, "cascodes", "tt", [
        f".include {netlist}", "Vdd vdd 0 3.3", "Vin vin 0 0.5",
        "Xdut vdd 0 vin vout vout isns 0 sns sns linear_amp"],
        ["op", f"let value = @m.xdut.xota_cas_n.{device['n']}[gm] + @m.xdut.xota_cas_p.{device['p']}[gm]",
         'echo "value = $&value"'])
    ratio = compare("OTA output cascodes' transconductance at tt (mS)", measured * 1e3, predicted * 1e3)
    assert 1 / 1.3 <= ratio <= 1.3


def test_slew_at_tt(project, tmp_path):
    require_simulators()
    predicted = sizing.slew_prediction("tt", sizes_of(project), tmp_path)
    figures, log = simulate(project, "step", "tt")

    # The bench prints the rising edge first. The hand edge takes the DC currents of the enhancement and
    # the mirrors, which sag while the cascodes' sources move, so it reads 20 to 30 % high; the bounds
    # still catch a factor of 2 either way.
    measured = values(figures, "slew_v_per_us", log)
    assert len(measured) == 2, f"{log} holds {len(measured)} slew values, expected 2"
    for edge, value, hand in zip(("rising", "falling"), measured, predicted):
        ratio = compare(f"{edge} 10-90 % slew at tt (V/us)", value, hand)
        assert 0.6 <= ratio <= 1.2


def test_top_crossover_on_ss(project, tmp_path):
    require_simulators()
    sizes = sizes_of(project)
    sizing.measure_transconductance(tmp_path, sizes)
    top = sizing.top_output(tmp_path, sizes, "ss")
    predicted = sizing.top_crossover_hz(sizes, top, miller_of(sizes))

    # the loop bench's probe at the clipped top of the Doherty envelope, VIN = 1.0 V on ss
    netlist = project / "build" / "netlist" / "linear_amp.spice"
    measured = sizing.measure(tmp_path, "top_loop", "ss", [
        f".include {netlist}", f"Vdd vdd 0 {sizing.CORNERS['ss'][0]}", "Vin vin 0 1.0",
        "Xdut vdd 0 vin vout feedback isns isns_rtn sns sns linear_amp",
        "Vout_meter vout load 0", "Rload load 0 100", "Cload load 0 50p", "Vsense_meter isns_rtn 0 0",
        "Vprobe feedback load dc 0 ac 1", "Iprobe 0 feedback dc 0 ac 0"], [
        "op", "alter @vprobe[acmag] = 1", "alter @iprobe[acmag] = 0", "ac dec 20 1k 1g",
        "alter @vprobe[acmag] = 0", "alter @iprobe[acmag] = 1", "ac dec 20 1k 1g",
        "let b = -ac1.i(vprobe)", "let d = ac1.v(feedback)", "let a = -i(vprobe)", "let c = v(feedback)",
        "let loop_gain = (2*(a*d - b*c) - a + d) / (2*(b*c - a*d) + a - d + 1)",
        "let loop_db = db(loop_gain)", "meas ac value when loop_db=0 fall=1", 'echo "value = $&value"'])
    print(f"output PMOS at the top: gate {top['gate']:.3f} V, gm {top['gm'] * 1e3:.1f} mS, "
          f"gds {top['gds'] * 1e3:.1f} mS, gate capacitance {top['cgg'] * 1e12:.2f} pF")
    # The hand crossover reads about half again the bench at the top, as the loaded ones read 10 % high;
    # the bounds still catch a factor of 2 either way.
    ratio = compare("loop crossover at the clipped top on ss, VIN = 1.0 V (MHz)", measured / 1e6, predicted / 1e6)
    assert 0.55 <= ratio <= 1.25


def test_gate_time_constant_of_a_finger(tmp_path):
    """The hand RC of one output finger, contacted at both ends, against a ladder of 40 poly segments."""
    require_simulators()
    sizes = json.loads(sizing.SIZES.read_text())
    pmos = sizes["output"]["pmos"]
    poly = sizing.POLY_OHM_PER_SQUARE * pmos["width"] / pmos["length"]
    predicted = sizing.gate_time_constant(sizes)
    capacitance = predicted / (poly / 12 + sizing.GATE_CONTACT_OHM / 2)

    # each end through its contact, the segments' capacitance to ground
    segments = 40
    lines = ["Vdrive drive 0 dc 0 ac 1", f"Rtop drive n0 {sizing.GATE_CONTACT_OHM}",
             f"Rbottom drive n{segments} {sizing.GATE_CONTACT_OHM}"]
    for index in range(segments):
        lines.append(f"Rseg{index} n{index} n{index + 1} {poly / segments}")
    for index in range(segments + 1):
        share = 0.5 if index in (0, segments) else 1.0
        lines.append(f"Cseg{index} n{index} 0 {capacitance * share / segments}")
    frequency = 1e6
    measured = sizing.measure(tmp_path, "gate_ladder", "tt", lines, [
        f"ac lin 1 {frequency} {frequency}", "let impedance = -1 / i(vdrive)",
        f"let value = real(impedance) * {capacitance}", 'echo "value = $&value"'])
    print(f"finger of {pmos['width']}/{pmos['length']} um: {poly:.0f} ohm of poly, {capacitance * 1e15:.1f} fF")
    ratio = compare("gate time constant of one finger (ps)", measured * 1e12, predicted * 1e12)
    assert 0.9 <= ratio <= 1.1
