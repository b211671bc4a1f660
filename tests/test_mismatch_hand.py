"""Sigma of the sense ratio at 1 mA and tt against a hand estimate"""

import csv
import hashlib
import math
import os
import re
from pathlib import Path

from copies import ROOT, copy_project
from operating import build, operating_point, probe, sense
from tritile.blocks.linear_amp import load_sizes
from tritile.characterize import NETLIST, OUTPUT
from tritile.sizing import gmid

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"
FACTOR = 1.5


def pelgrom(kind):
    """Kit's V_T mismatch of one device in mV um, times the root of the number of draws it takes."""
    switch = f"sw_mm_vth0_sky130_fd_pr__{kind}_g5v0d10v5"
    found = re.search(rf"{switch}\s*=\s*(\S+)", (MODELS / "models_global.spice").read_text())
    assert found, f"{switch} is not in models_global.spice"

    # count the draws in the device's own subcircuit, up to its first model card
    text = (MODELS / "models_fet.spice").read_text()
    start = text.index(f".subckt  sky130_fd_pr__{kind}_g5v0d10v5 ")
    body = text[start:text.index(".model", start)]
    draws = body.count(f"{switch}*mismatch_factor*MC_MM_SWITCH*AGAUSS")
    assert draws >= 1, f"no mismatch draw in the {kind} subcircuit"
    print(f"{kind}: {float(found[1]) * 1e3:g} mV um, {draws} draw(s) a device")
    return float(found[1]) * 1e3 * math.sqrt(draws)


def area(size):
    return size["width"] * size["length"] * size.get("fingers", 1)


def difference_mv(a_vt, first, second):
    """Sigma of the V_T difference of two devices, in mV."""
    return a_vt * math.sqrt(1 / area(first) + 1 / area(second))


def committed_sigma(corner, point):
    lines = [line for line in (ROOT / OUTPUT).read_text().split("\n") if line and not line.startswith("#")]
    for row in csv.DictReader(lines):
        if (row["corner"], row["point"]) == (corner, point):
            assert int(row["samples"]) == 300
            return float(row["sigma_pct"])
    raise AssertionError(f"{OUTPUT} has no row {corner} {point}")


def test_sigma_at_1ma_tt_matches_the_hand_figure(tmp_path):
    simulated = committed_sigma("tt", "1ma")
    sizes = load_sizes()
    output, sense_sizes = sizes["output"], sizes["sense"]
    ratio = output["sense_ratio"]
    a_p, a_n = pelgrom("pfet"), pelgrom("nfet")
    replica = {kind: dict(output[kind], fingers=output[kind]["fingers"] // ratio) for kind in ("pmos", "nmos")}

    # operating point of the 1 mA point at tt
    project = copy_project(tmp_path / "project")
    build(project)
    recorded = next(line for line in (ROOT / OUTPUT).read_text().split("\n") if "sha256" in line).split()[-1]
    current = hashlib.sha256((project / NETLIST).read_bytes()).hexdigest()[:16]
    print(f"netlist sha256 {current}, characterised on {recorded}"
          + ("" if current == recorded else ": the committed table is older than the netlist"))
    devices = {"out_p.x1": "pfet", "out_n.x1": "nfet", "out_p.x2": "pfet", "out_n.x2": "nfet",
               "sa_in_p.x1": "pfet", "sa_in_n.x1": "nfet", "sa_top_a": "pfet", "sa_bot_a": "nfet"}
    probes = {(device, parameter): probe(device, kind, parameter)
              for device, kind in devices.items() for parameter in ("id", "gm", "gds")}
    values = operating_point(sense(project, "tt"), tmp_path / "op", 1, probes.values())
    point = {key: abs(values[name]) for key, name in probes.items()}
    load = abs(values["i(vload)"])
    sensed = point["out_p.x2", "id"] - point["out_n.x2", "id"]
    pmos_current, nmos_current = point["out_p.x1", "id"], point["out_n.x1", "id"]
    print(f"I_out {load * 1e3:.4f} mA, I_P {pmos_current * 1e3:.4f} mA, I_N {nmos_current * 1e3:.4f} mA")

    # output PMOS term, gm/ID from the tables at its current density
    pmos = output["pmos"]
    table = gmid.load("pfet", "tt", pmos["length"])
    gm_id_p = gmid.at_current_density(table, pmos_current / (pmos["fingers"] * pmos["width"]))["gm_id"]
    vt_p = difference_mv(a_p, pmos, replica["pmos"])
    term_p = 100 * pmos_current / load * gm_id_p * vt_p * 1e-3

    # The NMOS sits at VDS = 0.1 V in triode, so its gm/ID is read from the 0.2 V sweep, the nearest
    # in the tables. It overstates the triode value by about a quarter, in a term of a tenth of the PMOS one.
    nmos = output["nmos"]
    table = gmid.load("nfet", "tt", nmos["length"], vds=0.2)
    gm_id_n = gmid.at_current_density(table, nmos_current / (nmos["fingers"] * nmos["width"]))["gm_id"]
    vt_n = difference_mv(a_n, nmos, replica["nmos"])
    term_n = 100 * nmos_current / load * gm_id_n * vt_n * 1e-3

    # VDS-amplifier offset: each pair's V_T difference weighted by its gm, referred to the input pairs,
    # then moved onto the replica currents through their output conductances
    pairs = (("sa_in_p.x1", a_p, sense_sizes["input_p"]), ("sa_in_n.x1", a_n, sense_sizes["input_n"]),
             ("sa_top_a", a_p, sense_sizes["top"]), ("sa_bot_a", a_n, sense_sizes["bottom"]))
    spread = math.sqrt(sum((point[device, "gm"] * difference_mv(a, size, size)) ** 2 for device, a, size in pairs))
    offset_mv = spread / (point["sa_in_p.x1", "gm"] + point["sa_in_n.x1", "gm"])
    slope = (point["out_p.x2", "gds"] + point["out_n.x2", "gds"]) / sensed
    term_offset = 100 * slope * offset_mv * 1e-3

    hand = math.sqrt(term_p ** 2 + term_n ** 2 + term_offset ** 2)
    print(f"PMOS: gm/ID {gm_id_p:.2f} /V, sigma dVT {vt_p:.3f} mV, I_P/I_out {pmos_current / load:.3f}: {term_p:.3f} %")
    print(f"NMOS: gm/ID {gm_id_n:.2f} /V, sigma dVT {vt_n:.3f} mV, I_N/I_out {nmos_current / load:.3f}: {term_n:.3f} %")
    print(f"VDS amplifier: offset {offset_mv:.3f} mV, {slope:.3f} /V: {term_offset:.3f} %")
    print(f"hand sigma {hand:.3f} %, 300 samples {simulated:.3f} %, ratio {simulated / hand:.3f}")
    assert 1 / FACTOR <= simulated / hand <= FACTOR
