"""Sizing of the linear amplifier"""

import argparse
import bisect
import contextlib
import json
import math
import sys
import tempfile
from pathlib import Path

from .. import tech
from ..primitives.output_stage import ROWS as OUTPUT_ROWS
from . import gmid

SIZES = Path(__file__).resolve().parent / "linear_amp_sizes.json"
REPORT = Path(__file__).resolve().parent / "linear_amp_sizing.txt"

BOLTZMANN = 1.380649e-23

# Corners (VDD, temperature)
CORNERS = {"tt": (3.3, 27), "ss": (3.135, 85), "ff": (3.465, -40), "sf": (3.3, 27), "fs": (3.3, 27)}

# Load and closed loop
LOAD_OHM = 100.0
GAIN = 3.0
BETA = 1 / GAIN
LOOP_VIN = (0.1, 0.5, 0.9)
BANDWIDTH_HZ = 10e6

# Budgets
PMOS_GATE_V = 0.6                 # lowest gate voltage the class-AB control reaches
PMOS_DROP_V = 0.1                 # channel drop at 30 mA on ss, leaving 65 mV of the 165 mV swing margin to wiring
FULL_LOAD_A = 30e-3
# The output NMOS's gate capacitance and its gm at rest set the output pole pair without the load as much
# as the PMOS does. At L = 1 um it has half the gate area of L = 2 um and runs nearer weak inversion, which
# took the unloaded overshoot at ff from 23.6 to 17.2 % with the 98 um PMOS. Its replica's term in the
# sense sigma at 1 mA is weighted by I_N / I_out, about 0.2, so the replica's 100 um2 add 1 to 2 % to it.
# Its fingers are 5 um wide, because a 10/1 um finger pair carries 1.5 mA at 30 mA down a drain stripe
# rated for 1.0 mA by the project's current rule.
OUTPUT_NMOS_LENGTH = 1.0
OUTPUT_NMOS_FINGER = 5
NMOS_REPLICA_AREA_UM2 = 100.0
SENSE_RATIO = 4                   # the largest replica for a given output device
# One dropped replica finger must read beyond the +-5 % ratio row by half a percent, which covers the
# sense path's own systematic error (-0.2 % on ss at 30 mA), so that a missing finger cannot pass.
RATIO_ROW = 0.05
DROPPED_FINGER_MARGIN = 0.005
# The 1 mA point of the sense ratio rests on the PMOS replica in weak inversion, where its V_T mismatch
# times gm/ID is most of the sense sigma, and gm/ID is highest at ff (-40 C). The replica has twice the
# 440 um2 of the earlier design. By the hand sigma that falls only as about area^-0.35, because a wider
# device runs deeper in weak inversion, and the output gates' capacitance grows with it; see
# doc/linear_amp_design.rst (Output stage) for the lengths and widths that were simulated.
PMOS_REPLICA_AREA_UM2 = 880.0
PMOS_LENGTH = 0.5
LIGHT_LOAD_A = 1e-3
LIGHT_LOAD_NMOS_A = 0.2e-3        # class-AB current left in the NMOS at 1 mA
SIGNAL_NMOS_LENGTH = 2.0          # L and W*L floor of every NMOS in the signal path, for flicker noise
SIGNAL_NMOS_AREA_UM2 = 80.0
DIVIDER_OHM = 15e3
SENSE_OHM = 100.0
PASS_OVERDRIVE_V = 0.3            # pass NMOS at the full sense current on ss
SENSE_AMP_AREA_UM2 = 300.0        # each input device; 150 um2 is the floor for 1.5 mV of sigma

# Own choices, each explained in doc/linear_amp_design.rst
REFERENCE_A = 10e-6
TAIL_A = 100e-6
INPUT_GM_ID = 16.0                # at tt; weak inversion is not reached below 0.05 uA/um
INPUT_LENGTH = 1.0
# With the OTA's output mirrors held out of triode (see ota) the loop bench reaches the hand crossover,
# and the closed-loop -3 dB point lies about 1.5 times above the crossover at 65 to 70 deg of margin.
# 8.4 MHz keeps the loaded bandwidth on ss near 13 MHz and the unloaded overshoot at 50 pF near 20 %.
CROSSOVER_HZ = 8.4e6              # hand loaded crossover at ss, worst VIN
CLOSED_LOOP_RATIO = 1.5           # closed-loop -3 dB point over the loop crossover
UNLOADED_CL_F = 50e-12            # load capacitance of the unloaded rows
# The capacitors are as small as the unloaded margin allows, because the slew rate and the MIM area
# fall with them. The hand margin leaves out the OTA's mirror poles and reads 10 to 12 deg above the
# loop_unloaded bench at ff (62.0 against 51.4 deg at 7f848eb, 59.8 against 48.3 deg with the 98 um PMOS
# and the L = 1 um output NMOS at 59 um). The budget is the row's 45 deg plus 11 deg for that, and the
# layout reserve comes on top, so the bench keeps the reserve above the row.
UNLOADED_MARGIN_DEG = 56.0        # least hand margin at ff without the 100 ohm, before the layout reserve
# Gate poly of the output PMOS, as Magic extracts the kit's poly, and one gate contact
POLY_OHM_PER_SQUARE = 48.2
GATE_CONTACT_OHM = 152.0
OTHER_PARASITICS_DEG = 3.0        # routing capacitance of the gates and the OTA's nodes, before layout
CAPACITOR_SIDES = range(30, 101)

# Slew enhancement
SLEW_V_PER_US = 50.0              # 10-90 % of the full-scale step, both edges, every corner
# The enhancement gives 20 to 30 % less in the loop than in its DC operating point, because the cascodes'
# sources move while it slews, and the hand edge leaves out the output gates' charge, which doubled with
# the 98 um PMOS. With 40 % of margin the step bench gave 54 V/us on ss (8 and 19 fingers), and with 50 %
# it gave 62 V/us (10 and 23). The hand edge nears its loop-limited slope there, so the current grows
# quickly with the target.
SLEW_MARGIN = 1.5                 # on the hand edge at ss
STEP_V = 2.4                      # VOUT step of the step bench, 0.3 to 2.7 V
SE_TAIL_UNITS = 15
SE_SINK_UNITS = 9                 # each threshold sink takes 0.6 of the detector tail
SE_OVERDRIVE_V = 0.4              # input error at which the detector pair is fully steered
SE_RISE_DRAIN_V = 0.45            # the NMOS cascode's source, from ground
SE_FALL_DRAIN_V = 0.55            # the PMOS cascode's source, from VDD
ZETA = 0.4                        # damping of the output pole pair at ff without the 100 ohm
CASCODE_GM_ID = 15.0              # OTA output cascodes at tt
# The standing current keeps each cascode on while its mirror's current swings to zero. Twice as much
# damps the output pole pair a little more (0.9 % less overshoot at ff), but the standing sources mirror
# their reference's noise with twice the gain, and the noise bench read 19.4 against 15.0 nV/rtHz on ss.
STAND_MIN_A = 80e-6
CASCODE_LENGTH = 0.5
# The output pole pair without the load follows the output stage's gm at rest, so the quiescent current
# sits a little above 0.3 mA, which the sense sigma at 1 mA pays for through the NMOS current there. With
# the L = 1 um NMOS, 0.3, 0.35 and 0.4 mA gave 3.55, 3.71 and 3.89 % at 3 sigma over 300 samples at ff,
# and 18.9, 17.2 and 15.8 % of unloaded overshoot. The floating pair's uneven share keeps the NMOS under
# 0.2 mA at 1 mA.
QUIESCENT_A = 0.35e-3
FLOAT_P_SHARE = 0.85              # of the floating pair's current in its PMOS at rest
STACK_A = 10e-6
FLOAT_P_A_PER_UM = 1.25e-6        # floating pair current densities, as in the class-AB stacks
FLOAT_N_A_PER_UM = 2.5e-6
SENSE_LOOP_HZ = 15e6
SENSE_DAMPING_OHM = 2.5e3         # keeps the sense loop damped where the pass device carries microamperes

# Kit values in the hand formulas (sky130_fd_pr__res_high_po and cap_mim_m3_1)
HIGH_PO_SHEET = 325.0
HIGH_PO_HEAD = 345.8
SENSE_RESISTOR_WIDTH = 5.73       # the widest unit, for the fewest units at the project's current rule
MIM_F_PER_UM2 = 2e-15
POLY_WIDTH = 1.41
RESISTOR_LENGTH_MIN = 0.5
DIVIDER_WIDTH = 2.85              # wide units, so the gain spread from unit mismatch stays under 0.25 %
MISMATCH_HIGH_PO = 2.06e-2        # body, per sqrt(w l) in um
MISMATCH_HEAD = 6.3e-2            # head, per sqrt(w) in um
AVT_NFET = 8.2e-3                 # V um a device, the kit's sw_mm_vth0 of nfet_g5v0d10v5
AVT_PFET = 12.0e-3                # V um a device, the kit's sw_mm_vth0 of pfet_g5v0d10v5


class SizingError(ValueError):
    """A budget that the tables cannot meet."""


def fingers_of(width, finger):
    return max(1, math.ceil(width / finger - 1e-9))


def even_fingers(count):
    # The common-centroid pair in two rows (ABBA over BAAB) needs an even count per device
    return count + count % 2


def replica_fingers():
    """Most replica fingers for which one dropped finger reads beyond the ratio row, in shared-drain pairs
    in each row, because a lone finger needs a diffusion break (about 190 ohm)."""
    most = math.floor(1 / (RATIO_ROW + DROPPED_FINGER_MARGIN) + 1e-9)
    step = 2 * OUTPUT_ROWS
    if most < step:
        raise SizingError(f"a dropped finger must read beyond the ratio row with at most {most} replica "
                          f"fingers, under one pair a row ({step})")
    return most // step * step


def snap(value, step=0.05):
    return round(round(value / step) * step, 3)


def high_po_head(width):
    return HIGH_PO_HEAD / (width + 0.1558)


def high_po_length(ohms, width=POLY_WIDTH):
    """Body length of a high-resistance poly unit, from the kit's head and body terms."""
    head = high_po_head(width)
    length = (ohms - head) * width / HIGH_PO_SHEET - 0.247
    if length < RESISTOR_LENGTH_MIN:
        raise SizingError(f"{ohms:.0f} ohm needs a {width} um high_po unit {length:.3f} um long, "
                          f"under the {RESISTOR_LENGTH_MIN} um minimum")
    return snap(length)


def high_po_ohms(length, width=POLY_WIDTH):
    return high_po_head(width) + HIGH_PO_SHEET * (length + 0.247) / width


def device_line(name, kind, nets, part, units=1):
    """One thick-oxide device of a sizing deck, with units times the fingers of part."""
    device = "sky130_fd_pr__pfet_g5v0d10v5" if kind == "p" else "sky130_fd_pr__nfet_g5v0d10v5"
    count = part["fingers"] * units
    return f"X{name} {nets} {device} W={part['width']} L={part['length']} nf=1 m={count} mult={count}"


def compensation_f(sizes):
    """Both compensation capacitors of the sizes, by the kit's area capacitance."""
    return 2 * sizes["compensation"]["capacitor"]["width"] ** 2 * MIM_F_PER_UM2


def measure_figures(folder, run, corner, lines, commands, names):
    """Named figures echoed as "NAME = number" by a short deck on the kit's models at a corner, or a
    SizingError."""
    deck = "\n".join([f"* {run} of the linear amplifier sizing at {corner}", gmid.model_header(corner).rstrip(),
                      *lines, ".control", "set num_threads=1", *commands, ".endc", ".end", ""])
    output = gmid.run_ngspice(deck, Path(folder) / f"{run}_{corner}")
    figures = {}
    for name in names:
        found = [line.split()[2] for line in output.split("\n") if line.startswith(f"{name} =")]
        try:
            figures[name] = float(found[0])
        except (IndexError, ValueError):
            raise SizingError(f"the {run} run at {corner} printed no {name}") from None
        if not math.isfinite(figures[name]):
            raise SizingError(f"the {run} run at {corner} gave {name} = {figures[name]}")
    return figures


def measure(folder, run, corner, lines, figure):
    """One figure echoed as "value = number" by a short deck on the kit's models at a corner."""
    return measure_figures(folder, run, corner, lines, figure, ["value"])["value"]


def triode_current(folder, corner, gate, drop, width):
    """Drain current per um of the output PMOS finger in triode, from one ngspice operating point.

    The tables stop at vds = 0.2 V, and scaling them to 0.1 V by the square law read 3 % low.
    """
    vdd, _ = CORNERS[corner]
    density = measure(folder, "triode", corner, [
        f"Vs source 0 {vdd}", f"Vg gate 0 {gate}", f"Vd drain 0 {vdd - drop}",
        f"Xp drain gate source source sky130_fd_pr__pfet_g5v0d10v5 W={width} L={PMOS_LENGTH} nf=1 m=1 mult=1"],
        ["op", f"let value = i(vd) / {width}", 'echo "value = $&value"'])
    if not density > 0:
        raise SizingError(f"the triode run of the output PMOS gave {density} A/um")
    return density


def replica_vt_sigma(avt, size, ratio):
    """Sigma of the V_T difference between an output device of size and its 1:ratio replica, in V."""
    area = size["width"] * size["length"] * size["fingers"]
    return avt * math.sqrt(ratio / area + 1 / area)


def replica_sigma_pct(corner, finger, replica):
    """Hand sigma of N * I(replica) / I(main) in % with the main device at 1 mA: the V_T mismatch between
    replica and main times the gm/ID at their current density."""
    table = gmid.load("pfet", corner, PMOS_LENGTH)
    main = {"width": finger, "length": PMOS_LENGTH, "fingers": SENSE_RATIO * replica}
    gm_id = gmid.at_current_density(table, LIGHT_LOAD_A / (main["fingers"] * finger))["gm_id"]
    return 100 * gm_id * replica_vt_sigma(AVT_PFET, main, SENSE_RATIO)


def light_nmos_a(load_a, quiescent_a=None, share=None):
    """Class-AB current left in the output NMOS while the output sources load_a.

    The floating PMOS carries share of the floating pair's current at rest and the NMOS the rest, and the
    two share one current. With every device of both translinear loops in weak inversion,
    share * I_Q / I_P + (1 - share) * I_Q / I_N = 1, so the NMOS keeps at least (1 - share) * I_Q.
    """
    quiescent = QUIESCENT_A if quiescent_a is None else quiescent_a
    share = FLOAT_P_SHARE if share is None else share
    low, high = 0.0, quiescent
    for _ in range(100):
        nmos = (low + high) / 2
        if nmos > 0 and share * quiescent / (load_a + nmos) + (1 - share) * quiescent / nmos > 1:
            low = nmos
        else:
            high = nmos
    return (low + high) / 2


def pmos_light_pct(corner, pmos, ratio, load_a):
    """Hand sigma of the sense ratio in % from the PMOS replica at a light sourcing load, where the PMOS
    carries the load and the class-AB current that the NMOS replica takes back out."""
    p_current = load_a + light_nmos_a(load_a)
    table = gmid.load("pfet", corner, pmos["length"])
    gm_id = gmid.at_current_density(table, p_current / (pmos["width"] * pmos["fingers"]))["gm_id"]
    return 100 * replica_vt_sigma(AVT_PFET, pmos, ratio) * gm_id * p_current / load_a


def light_sigma_pct(corner, finger, replica):
    """pmos_light_pct at 1 mA for a replica of that many fingers of that width."""
    pmos = {"width": finger, "length": PMOS_LENGTH, "fingers": SENSE_RATIO * replica}
    return pmos_light_pct(corner, pmos, SENSE_RATIO, LIGHT_LOAD_A)


def replica_finger(replica):
    """Narrowest whole-um finger that gives the replica its floor area."""
    return math.ceil(PMOS_REPLICA_AREA_UM2 / (replica * PMOS_LENGTH) - 1e-9)


def output_stage(record, folder):
    """Output PMOS for the 100 mV drop on ss, with the fewest replica fingers that let one dropped finger
    fail the ratio row and the replica area of the mismatch budget; output NMOS for the replica area."""
    replica = replica_fingers()
    fingers = SENSE_RATIO * replica
    divider = (GAIN * 1.0) / DIVIDER_OHM
    finger = replica_finger(replica)
    for _ in range(3):
        per_um = triode_current(folder, "ss", PMOS_GATE_V, PMOS_DROP_V, finger)
        width = (FULL_LOAD_A + divider) / per_um
        if fingers * finger >= width:
            break
        finger = math.ceil(width / fingers - 1e-9)
    else:
        raise SizingError(f"the output PMOS finger did not settle at {finger} um")
    record[f"output PMOS triode current at ss, L = {PMOS_LENGTH:g} um, gate at 0.6 V, 0.1 V drop"] = f"{per_um * 1e6:.2f} uA/um"
    record["output PMOS replica"] = (
        f"{replica} fingers (one is {100 / replica:.2f} % of the replica, beyond the {100 * RATIO_ROW:g} % "
        f"row by {100 * DROPPED_FINGER_MARGIN:g} % or more), {replica * finger * PMOS_LENGTH:g} um2 of gate, "
        f"hand sigma at 1 mA {light_sigma_pct('tt', finger, replica):.2f} % on tt and "
        f"{light_sigma_pct('ff', finger, replica):.2f} % at ff (floor {PMOS_REPLICA_AREA_UM2:g} um2)")
    record["output PMOS width needed"] = (f"{width:.0f} um, drawn as {fingers} fingers of {finger:g}/{PMOS_LENGTH:g} um "
                                          f"({fingers * finger} um) in {OUTPUT_ROWS} row")

    replica = math.ceil(NMOS_REPLICA_AREA_UM2 / (OUTPUT_NMOS_FINGER * OUTPUT_NMOS_LENGTH))
    record["output NMOS replica"] = (f"{replica} fingers of {OUTPUT_NMOS_FINGER:g}/{OUTPUT_NMOS_LENGTH:g} um "
                                     f"({replica * OUTPUT_NMOS_FINGER * OUTPUT_NMOS_LENGTH:g} um2)")
    return {"sense_ratio": SENSE_RATIO,
            "pmos": {"width": finger, "length": PMOS_LENGTH, "fingers": fingers},
            "nmos": {"width": OUTPUT_NMOS_FINGER, "length": OUTPUT_NMOS_LENGTH, "fingers": SENSE_RATIO * replica}}


def unit_devices(record):
    """Mirror units of the reference current."""
    table = gmid.load("nfet", "tt", 1.0)
    row = gmid.at_current_density(table, REFERENCE_A / 40)
    record["NMOS unit (4 x 10/1 um) at the reference current"] = f"gm/ID = {row['gm_id']:.1f} /V, vgs = {row['vgs']:.3f} V"
    return {"width": 10, "length": 1.0, "fingers": 4}, {"width": 10, "length": 2.0, "fingers": 1}


def bias(record, unit_n, unit_p, folder):
    """Beta multiplier of ratio 4: its resistor from a DC sweep of the reference at tt.

    The tables leave out the body effect of the degenerated device, which adds some 20 % to the
    resistor, so the reference is simulated with the kit's models and a plain resistor.
    """
    ohms = measure(folder, "bias", "tt", [
        "Vdd vdd 0 3.3",
        device_line("n1", "n", "bias_n bias_n 0 0", unit_n),
        device_line("n2", "n", "bias_p bias_n bias_r 0", unit_n, 4),
        device_line("p1", "p", "sense bias_p vdd vdd", unit_p),
        device_line("p2", "p", "bias_p bias_p vdd vdd", unit_p),
        "Vsense sense bias_n 0",
        "Rb bias_r 0 5k",
        ".nodeset v(bias_n)=0.9 v(bias_p)=2"],
        ["dc Rb 2k 16k 50", f"meas dc value when i(vsense)={REFERENCE_A} fall=1", 'echo "value = $&value"'])
    record["bias resistor for 10 uA at tt"] = f"{ohms / 1e3:.2f} kohm"
    return {"unit_n": unit_n, "unit_p": unit_p, "ratio": 4,
            "resistor": {"model": "high_po", "width": POLY_WIDTH, "length": high_po_length(ohms)},
            "startup_pullup": {"width": 0.5, "length": 20},
            "startup_kick": {"width": 2, "length": 1}}


def ota(record, unit_n, unit_p):
    """Input pair at its gm/ID, long NMOS loads and mirrors; the common-mode resistors follow the loop.

    The cascodes' bias diodes (1/2 um NMOS, 2/2 um PMOS) put ota_kn 0.40 to 0.55 V above ground and
    ota_kp 0.45 to 0.60 V under VDD, so the mirrors, standing-current sources and slew-enhancement
    outputs on those nodes keep their drain voltage while the cascodes carry a milliampere on a
    full-scale edge, and the cascodes stay saturated at every VIN. With 2/2 and 4/2 um diodes the
    PMOS mirror sat 0.35 V from VDD and slewing drove it deep into triode. With 1/4 and 2/4 um diodes
    the cascodes left saturation on ss.
    """
    branch = TAIL_A / 2
    table = gmid.load("pfet", "tt", INPUT_LENGTH)
    width = gmid.width_for(table, INPUT_GM_ID, branch)
    needed = fingers_of(width, 10)
    input_fingers = even_fingers(needed)
    drawn_gm_id = gmid.at_current_density(table, branch / (10 * input_fingers))["gm_id"]
    load_width = SIGNAL_NMOS_AREA_UM2 / SIGNAL_NMOS_LENGTH
    loads = fingers_of(load_width, 10)
    record["input pair"] = (f"{input_fingers} fingers of 10/{INPUT_LENGTH:g} um ({needed} for gm/ID {INPUT_GM_ID:g} "
                            f"at tt, rounded up to even), gm/ID {drawn_gm_id:.2f} as drawn")
    return {"unit_p": unit_p, "unit_n": unit_n, "tail_units": round(TAIL_A / REFERENCE_A),
            "input": {"width": 10, "length": INPUT_LENGTH, "fingers": input_fingers},
            "load": {"width": 10, "length": SIGNAL_NMOS_LENGTH, "fingers": loads},
            "out_n": {"width": 10, "length": SIGNAL_NMOS_LENGTH, "fingers": loads},
            "out_p": {"width": 10, "length": 1.0, "fingers": loads},
            "cascode_bias_n": {"width": 1, "length": 2, "fingers": 1},
            "cascode_bias_p": {"width": 2, "length": 2, "fingers": 1},
            "reference_cascode": {"width": 10, "length": CASCODE_LENGTH, "fingers": 1}}


def drain_capacitance(sizes):
    """Capacitance of each OTA drain node, taken as twice the gate capacitance of its NMOS load."""
    loads = sizes["ota"]["load"]["fingers"]
    nfet = gmid.load("nfet", "tt", SIGNAL_NMOS_LENGTH)
    row = gmid.at_current_density(nfet, TAIL_A / 2 / (10 * loads))
    return 2 * row["cgg_f_per_um"] * 10 * loads


# OTA transconductance per ohm of R_cm at each corner, simulated once by measure_transconductance
OTA_GM_PER_OHM = {}
OTA_TRIAL_OHM = 10e3


def ota_deck(corner, sizes, ohms):
    """The OTA from its reference to one output mirror, with the kit's high_po resistors at the corner."""
    vdd, _ = CORNERS[corner]
    reference, ota_size = sizes["bias"], sizes["ota"]
    cm_length = high_po_length(ohms)
    return [f"Vdd vdd 0 {vdd}",
            device_line("ref_n1", "n", "bias_n bias_n 0 0", reference["unit_n"]),
            device_line("ref_n2", "n", "bias_p bias_n bias_r 0", reference["unit_n"], reference["ratio"]),
            device_line("ref_p1", "p", "bias_n bias_p vdd vdd", reference["unit_p"]),
            device_line("ref_p2", "p", "bias_p bias_p vdd vdd", reference["unit_p"]),
            f"Xref_r bias_r 0 0 sky130_fd_pr__res_high_po_1p41 l={reference['resistor']['length']} mult=1 m=1",
            device_line("tail", "p", "tail bias_p vdd vdd", ota_size["unit_p"], ota_size["tail_units"]),
            device_line("in_p", "p", "dp vin tail vdd", ota_size["input"]),
            device_line("in_n", "p", "dn fb tail vdd", ota_size["input"]),
            device_line("load_p", "n", "dp cm 0 0", ota_size["load"]),
            device_line("load_n", "n", "dn cm 0 0", ota_size["load"]),
            f"Xcm_p dp cm 0 sky130_fd_pr__res_high_po_1p41 l={cm_length} mult=1 m=1",
            f"Xcm_n dn cm 0 sky130_fd_pr__res_high_po_1p41 l={cm_length} mult=1 m=1",
            device_line("mirror", "n", "kn dn 0 0", ota_size["out_n"]),
            f"Vkn kn 0 {SE_RISE_DRAIN_V}",
            "Vin vin 0 dc 0.5 ac 0.5", "Vfb fb 0 dc 0.5 ac 0.5 180",
            ".nodeset v(bias_n)=0.9 v(bias_p)=2"]


def measure_transconductance(folder, sizes, ohms=OTA_TRIAL_OHM):
    """Output-mirror current per differential volt of the OTA at every corner, from one AC point each.

    The reference is a constant-gm beta multiplier, so the OTA's transconductance follows the high_po
    resistance over the corners (ff over ss about 1.3) and not the tables' gm/ID at a fixed current (2.0).
    It is taken at 10 kohm and scaled with R_cm, which reads 2 % high at 7 kohm and 3 to 4 % low at
    13 kohm, because the drains' own resistance shunts R_cm.
    """
    for corner in CORNERS:
        single = measure(folder, "ota_gm", corner, ota_deck(corner, sizes, ohms),
                         ["ac lin 1 1k 1k", "let value = abs(i(vkn))", 'echo "value = $&value"'])
        if not single > 0:
            raise SizingError(f"the OTA transconductance run at {corner} gave {single} S")
        OTA_GM_PER_OHM[corner] = single / high_po_ohms(high_po_length(ohms))
    return dict(OTA_GM_PER_OHM)


def table_transconductance(corner, sizes):
    """OTA transconductance gm_in * gm_load * R_cm from the tables at the design currents, and gm_in."""
    ota_size = sizes["ota"]
    branch = TAIL_A / 2
    pfet = gmid.load("pfet", corner, INPUT_LENGTH)
    nfet = gmid.load("nfet", corner, SIGNAL_NMOS_LENGTH)
    gm_in = gmid.at_current_density(pfet, branch / (10 * ota_size["input"]["fingers"]))["gm_id"] * branch
    gm_load = gmid.at_current_density(nfet, branch / (10 * ota_size["load"]["fingers"]))["gm_id"] * branch
    return gm_in * gm_load * high_po_ohms(ota_size["cm_resistor"]["length"]), gm_in


def transconductance(corner, sizes):
    """OTA transconductance at a corner: the tables' figure on ss, where the loop is sized, times the
    simulated OTA's spread from ss to the corner; and the input pair's gm from the tables.

    The tables hold every current fixed, so they put Gm at ff 2.0 times its value on ss. The constant-gm
    reference moves the currents with the resistors, and the simulated OTA gives about 1.3.
    """
    for name in (corner, "ss"):
        if name not in OTA_GM_PER_OHM:
            raise SizingError(f"the OTA transconductance at {name} has not been simulated")
    on_ss, _ = table_transconductance("ss", sizes)
    _, gm_in = table_transconductance(corner, sizes)
    return on_ss * OTA_GM_PER_OHM[corner] / OTA_GM_PER_OHM["ss"], gm_in


def output_gm(corner, sizes, vin):
    """Transconductance of the output PMOS at the load current of a VIN, and its gate capacitance."""
    pmos = sizes["output"]["pmos"]
    width = pmos["width"] * pmos["fingers"]
    vdd, _ = CORNERS[corner]
    vout = GAIN * vin
    table = gmid.load("pfet", corner, 0.5, vds=1.0 if vdd - vout > 1.0 else 0.2)
    row = gmid.at_current_density(table, vout / LOAD_OHM / width)
    return row["gm_id"] * vout / LOAD_OHM, row["cgg_f_per_um"] * width * (1 + 1 / SENSE_RATIO)


def gate_capacitance(corner, sizes, pmos_a, nmos_a):
    """Gate capacitance of both output devices and their replicas at their currents."""
    total = 0.0
    for kind, part, current in (("pfet", "pmos", pmos_a), ("nfet", "nmos", nmos_a)):
        device = sizes["output"][part]
        width = device["width"] * device["fingers"]
        table = gmid.load(kind, corner, device["length"])
        total += gmid.at_current_density(table, current / width)["cgg_f_per_um"] * width * (1 + 1 / SENSE_RATIO)
    return total


def crossover_hz(corner, sizes, vin, miller_f):
    """Loaded crossover with indirect compensation, beta Gm / (Cc + C1 G2/gm2)."""
    gm_total, _ = transconductance(corner, sizes)
    gm2, gate_c = output_gm(corner, sizes, vin)
    nmos = sizes["output"]["nmos"]
    width = nmos["width"] * nmos["fingers"]
    table = gmid.load("nfet", corner, nmos["length"])
    gate_c += gmid.at_current_density(table, QUIESCENT_A / width)["cgg_f_per_um"] * width * (1 + 1 / SENSE_RATIO)
    ratio = (1 / LOAD_OHM) / gm2
    return BETA * gm_total / (miller_f + gate_c * ratio) / (2 * math.pi)


def top_output(folder, sizes, corner="ss"):
    """gm, gds and gate capacitance of the output PMOS and its replica at the clipped top of the Doherty
    envelope (VIN = 1.0 V, VOUT = 3.0 V into 100 ohm), where it runs in triode; one operating point.

    The gate is found by a sweep for the full load current, then the operating point is read there.
    """
    vdd, _ = CORNERS[corner]
    pmos = sizes["output"]["pmos"]
    vout = GAIN * 1.0
    current = vout / LOAD_OHM + vout / DIVIDER_OHM
    device = f"W={pmos['width']} L={pmos['length']} nf=1 m={pmos['fingers']} mult={pmos['fingers']}"
    replica = pmos["fingers"] // SENSE_RATIO
    probe = "@m.xp.msky130_fd_pr__pfet_g5v0d10v5"
    lines = [f"Vs source 0 {vdd}", "Vg gate 0 1", f"Vd drain 0 {vout}",
             f"Xp drain gate source source sky130_fd_pr__pfet_g5v0d10v5 {device}",
             f"Xr drain gate source source sky130_fd_pr__pfet_g5v0d10v5 W={pmos['width']} L={pmos['length']} "
             f"nf=1 m={replica} mult={replica}"]
    names = ("gm", "gds", "cgg")
    figures = measure_figures(folder, "top", corner, lines, [
        f"dc vg 0 {vdd} 0.005", f"meas dc gate_v when i(vd)={current:.6g} fall=1", 'set gate = "$&gate_v"',
        'echo "gate = $gate"', "alter vg dc = $gate", "op",
        *(f'echo "{name} = $&{probe}[{name}]"' for name in names)], (*names, "gate"))
    scale = 1 + 1 / SENSE_RATIO
    return {"gm": figures["gm"] * scale, "gds": figures["gds"] * scale, "cgg": abs(figures["cgg"]) * scale,
            "gate": figures["gate"], "current": current}


def top_crossover_hz(sizes, top, miller_f, corner="ss"):
    """Loop crossover at the clipped top, beta Gm / (Cc + C1 G2/gm2) with the triode PMOS's gm and gds."""
    gm_total, _ = transconductance(corner, sizes)
    nmos = sizes["output"]["nmos"]
    width = nmos["width"] * nmos["fingers"]
    table = gmid.load("nfet", corner, nmos["length"])
    gate_c = top["cgg"] + gmid.at_current_density(table, QUIESCENT_A / width)["cgg_f_per_um"] * width * (1 + 1 / SENSE_RATIO)
    ratio = (1 / LOAD_OHM + top["gds"]) / top["gm"]
    return BETA * gm_total / (miller_f + gate_c * ratio) / (2 * math.pi)


def gate_time_constant(sizes, corner="ff"):
    """Distributed RC of one output PMOS finger's gate, contacted at both ends, at rest: a twelfth of its
    poly in series with two contacts in parallel, against the finger's gate capacitance."""
    pmos = sizes["output"]["pmos"]
    resistance = POLY_OHM_PER_SQUARE * pmos["width"] / pmos["length"] / 12 + GATE_CONTACT_OHM / 2
    table = gmid.load("pfet", corner, pmos["length"])
    density = QUIESCENT_A / (pmos["width"] * pmos["fingers"])
    return resistance * gmid.at_current_density(table, density)["cgg_f_per_um"] * pmos["width"]


def layout_reserve_deg(sizes, miller_f):
    """Phase that the layout will take at the unloaded crossover at ff: the gate's own RC and an allowance
    for the routing capacitance of the gates and the OTA's nodes."""
    crossover = unloaded_crossover_hz("ff", sizes, miller_f)
    gate = math.degrees(math.atan(2 * math.pi * crossover * gate_time_constant(sizes)))
    return gate + OTHER_PARASITICS_DEG


def unloaded_crossover_hz(corner, sizes, miller_f):
    """Crossover without the 100 ohm, where the output stage gain is large: beta Gm / Cc."""
    gm_total, _ = transconductance(corner, sizes)
    return BETA * gm_total / miller_f / (2 * math.pi)


def quiescent_output(corner, sizes):
    """Transconductance and gate capacitance of the output stage at its quiescent current."""
    total = 0.0
    for kind, part in (("pfet", "pmos"), ("nfet", "nmos")):
        device = sizes["output"][part]
        width = device["width"] * device["fingers"]
        table = gmid.load(kind, corner, device["length"])
        total += gmid.at_current_density(table, QUIESCENT_A / width)["gm_id"] * QUIESCENT_A
    return total, gate_capacitance(corner, sizes, QUIESCENT_A, QUIESCENT_A)


def cascode_gm(corner, sizes):
    """Transconductance of both OTA output cascodes at the mirror and standing current."""
    ota_size = sizes["ota"]
    current = TAIL_A / 2 + ota_size["stand_units"] * REFERENCE_A
    total = 0.0
    for kind, part in (("nfet", "cascode_n"), ("pfet", "cascode_p")):
        device = ota_size[part]
        width = device["width"] * device["fingers"]
        table = gmid.load(kind, corner, device["length"])
        total += gmid.at_current_density(table, current / width)["gm_id"] * current
    return total


def output_poles(corner, sizes, miller_f, load_f=UNLOADED_CL_F):
    """Output pole pair without the 100 ohm: s^2 + (gmc/Cc) s + gm2 gmc / (CL C1), as (f0, zeta)."""
    gm2, gate_c = quiescent_output(corner, sizes)
    gmc = cascode_gm(corner, sizes)
    natural = math.sqrt(gm2 * gmc / (load_f * gate_c))
    return natural / (2 * math.pi), gmc / miller_f / (2 * natural)


def unloaded_margin_deg(corner, sizes, miller_f):
    """Hand phase margin without the 100 ohm: the OTA drain pole and the output pole pair."""
    crossover = unloaded_crossover_hz(corner, sizes, miller_f)
    drain_pole = 1 / (2 * math.pi * high_po_ohms(sizes["ota"]["cm_resistor"]["length"]) * drain_capacitance(sizes))
    natural, zeta = output_poles(corner, sizes, miller_f)
    ratio = crossover / natural
    pair = math.degrees(math.atan2(2 * zeta * ratio, 1 - ratio * ratio))
    return 90 - math.degrees(math.atan(crossover / drain_pole)) - pair


def indirect_stage(sizes, side):
    """Common-mode resistors, standing current and cascodes for one capacitor side, in place."""
    ota_size = sizes["ota"]
    miller = 2 * side * side * MIM_F_PER_UM2

    # Size the common-mode resistors for the crossover target at the worst VIN on ss. Gm scales with
    # R_cm, so one trial value gives the length.
    ota_size["cm_resistor"] = {"model": "high_po", "width": POLY_WIDTH, "length": high_po_length(2e3)}
    ohms = high_po_ohms(ota_size["cm_resistor"]["length"])
    scale = max(CROSSOVER_HZ / crossover_hz("ss", sizes, vin, miller) for vin in LOOP_VIN)
    ota_size["cm_resistor"]["length"] = high_po_length(ohms * scale)

    # standing current that damps the output pole pair at ff to ZETA
    gm2, gate_c = quiescent_output("ff", sizes)
    gmc = 4 * ZETA ** 2 * gm2 * miller ** 2 / (UNLOADED_CL_F * gate_c)
    current = gmc / 2 / CASCODE_GM_ID
    ota_size["stand_units"] = max(round(STAND_MIN_A / REFERENCE_A), math.ceil((current - TAIL_A / 2) / REFERENCE_A - 1e-9))

    # cascodes at their gm/ID with the mirror and standing current
    table = gmid.load("nfet", "tt", CASCODE_LENGTH)
    width = gmid.width_for(table, CASCODE_GM_ID, TAIL_A / 2 + ota_size["stand_units"] * REFERENCE_A)
    cascode = {"width": 10, "length": CASCODE_LENGTH, "fingers": fingers_of(width, 10)}
    ota_size["cascode_n"], ota_size["cascode_p"] = cascode, dict(cascode)
    return unloaded_margin_deg("ff", sizes, miller)


def compensation(record, sizes):
    """Smallest capacitor side whose hand margin at ff without the 100 ohm reaches the budget.

    A larger capacitor lowers the unloaded crossover against the loaded one, but it needs larger
    common-mode resistors, which pull the OTA drain pole down, so the margin has a maximum.
    """
    margins, reserves = {}, {}
    for side in CAPACITOR_SIDES:
        margins[side] = indirect_stage(sizes, side)
        reserves[side] = layout_reserve_deg(sizes, 2 * side * side * MIM_F_PER_UM2)
    passing = [side for side in CAPACITOR_SIDES if margins[side] >= UNLOADED_MARGIN_DEG + reserves[side]]
    if not passing:
        best = max(margins, key=lambda side: (margins[side] - reserves[side], -side))
        raise SizingError(f"the best hand margin at ff without the load is {margins[best]:.1f} deg "
                          f"(capacitor side {best} um), under {UNLOADED_MARGIN_DEG:g} deg and its "
                          f"{reserves[best]:.1f} deg layout reserve")
    chosen = passing[0]
    indirect_stage(sizes, chosen)

    ota_size = sizes["ota"]
    miller = 2 * chosen * chosen * MIM_F_PER_UM2
    natural, zeta = output_poles("ff", sizes, miller)
    record["compensation capacitors"] = f"2 x {chosen} x {chosen} um ({miller * 1e12:.2f} pF in all)"
    record["common-mode resistors"] = (f"{high_po_ohms(ota_size['cm_resistor']['length']) / 1e3:.2f} kohm, "
                                       f"OTA drain capacitance {drain_capacitance(sizes) * 1e15:.0f} fF")
    record["OTA output cascodes"] = (f"{ota_size['cascode_n']['fingers']} fingers of 10/{CASCODE_LENGTH:g} um each, "
                                     f"{ota_size['stand_units'] * REFERENCE_A * 1e6:.0f} uA of standing current a side")
    record["output pole pair at ff without the 100 ohm"] = f"{natural / 1e6:.1f} MHz, damping {zeta:.2f}"
    record["unloaded crossover at ff"] = f"{unloaded_crossover_hz('ff', sizes, miller) / 1e6:.2f} MHz"
    best = max(margins, key=lambda side: (margins[side], -side))
    record["unloaded hand margin at ff"] = (f"{margins[chosen]:.2f} deg, smallest capacitor side of 30 to 100 um "
                                            f"at {UNLOADED_MARGIN_DEG:g} deg and its layout reserve "
                                            f"({reserves[chosen]:.2f} deg) or more (best {margins[best]:.1f} deg "
                                            f"at {best} um)")
    return {"capacitor": {"width": chosen, "length": chosen}}


def current_at_gate(table, vgs):
    """Drain current per um of a table device at a gate voltage, interpolated on a log scale."""
    gates = table.column("vgs")
    if not gates[0] <= vgs <= gates[-1]:
        raise SizingError(f"vgs = {vgs:.3f} V is outside the table of {table.device} at {table.corner}")
    index = max(0, min(bisect.bisect_left(gates, vgs) - 1, len(gates) - 2))
    low, high = table.rows[index], table.rows[index + 1]
    fraction = (vgs - low["vgs"]) / (high["vgs"] - low["vgs"])
    return math.exp(math.log(low["id_a_per_um"]) + fraction * math.log(high["id_a_per_um"] / low["id_a_per_um"]))


def mirror_peak(corner, sizes):
    """Largest current of an OTA output mirror, with the whole tail current through R_cm."""
    ota_size = sizes["ota"]
    nfet = gmid.load("nfet", corner, SIGNAL_NMOS_LENGTH)
    quiescent = gmid.at_current_density(nfet, TAIL_A / 2 / (10 * ota_size["load"]["fingers"]))["vgs"]
    swing = TAIL_A / 2 * high_po_ohms(ota_size["cm_resistor"]["length"])
    return current_at_gate(nfet, quiescent + swing) * 10 * ota_size["out_n"]["fingers"]


def edge_slope(peak, tau, step=STEP_V):
    """10-90 % slope of an edge that slews at peak (V/s) until one time constant tau takes over."""
    knee = peak * tau
    if knee <= 0.1 * step:
        return peak
    if knee >= 0.9 * step:
        return 0.8 * step / (tau * math.log(9))
    return 0.8 * step / ((0.9 * step - knee) / peak + tau * math.log(knee / (0.1 * step)))


def loop_tau(corner, sizes):
    """Time constant of the closed loop from the hand crossover at VIN = 0.5 V."""
    miller = compensation_f(sizes)
    return 1 / (2 * math.pi * CLOSED_LOOP_RATIO * crossover_hz(corner, sizes, 0.5, miller))


def enhancement_currents(folder, corner, size):
    """Output current of one rising and one falling finger of the slew enhancement, fully steered.

    The detector runs from an ideal 10 uA reference through the block's cascoded reference diode, whose
    drain sits where the NMOS cascode's source does, and each output drain is held where its cascode's
    source sits, so one operating point gives each edge.
    """
    vdd, _ = CORNERS[corner]
    unit_p, unit_n = size["unit_p"], size["unit_n"]
    one = {edge: dict(size[edge], fingers=1) for edge in ("rise", "fall")}
    cell = [f"Vdd vdd 0 {vdd}", "Iref bias_p 0 10u",
            device_line("bias", "p", "bias_p bias_p vdd vdd", unit_p),
            device_line("ref_src", "p", "refn bias_p vdd vdd", unit_p),
            device_line("ref_cascode", "n", "refn vcn refk 0", size["reference_cascode"]),
            device_line("ref_diode", "n", "refk refn 0 0", unit_n),
            device_line("vcn_src", "p", "vcn bias_p vdd vdd", unit_p),
            device_line("vcn_diode", "n", "vcn vcn 0 0", size["cascode_bias_n"]),
            device_line("tail", "p", "tail bias_p vdd vdd", unit_p, size["tail_units"]),
            device_line("in_a", "p", "da vin tail vdd", size["input"]),
            device_line("in_b", "p", "db fb tail vdd", size["input"]),
            device_line("sink_a", "n", "da refn 0 0", unit_n, size["sink_units"]),
            device_line("sink_b", "n", "db refn 0 0", unit_n, size["sink_units"]),
            device_line("diode_a", "n", "da da 0 0", size["diode"]),
            device_line("diode_b", "n", "db db 0 0", size["diode"]),
            device_line("rise", "n", "kn db 0 0", one["rise"]),
            device_line("fold", "n", "pf da 0 0", size["fold"]),
            device_line("fold_diode", "p", "pf pf vdd vdd", size["fold_diode"]),
            device_line("fall", "p", "kp pf vdd vdd", one["fall"]),
            f"Vkn kn 0 {SE_RISE_DRAIN_V}", f"Vkp kp 0 {vdd - SE_FALL_DRAIN_V}", "Vin vin 0 0.5"]
    currents = []
    for edge, error, probe in (("rise", SE_OVERDRIVE_V, "-i(vkn)"), ("fall", -SE_OVERDRIVE_V, "i(vkp)")):
        current = measure(folder, f"enhancement_{edge}", corner, cell + [f"Vfb fb 0 {0.5 - error}"],
                          ["op", f"let value = {probe}", 'echo "value = $&value"'])
        if not current > 0:
            raise SizingError(f"the {edge} finger of the slew enhancement gave {current} A at {corner}")
        currents.append(current)
    return tuple(currents)


def slew_prediction(corner, sizes, folder):
    """Hand 10-90 % slew of the step bench on each edge, in V/us: enhancement and mirror current into Cc."""
    size = sizes["slew"]
    rise, fall = enhancement_currents(folder, corner, size)
    miller = compensation_f(sizes)
    main = mirror_peak(corner, sizes)
    tau = loop_tau(corner, sizes)
    return tuple(edge_slope((finger * size[edge]["fingers"] + main) / miller, tau) / 1e6
                 for edge, finger in (("rise", rise), ("fall", fall)))


def slew_enhancement(record, sizes, folder):
    """Detector pair with threshold sinks, and output mirrors into the cascodes' sources.

    Each sink takes 0.6 of the detector tail, so no output current flows until the input error
    steers more than that to one side (80 to 120 mV on the schematic), and the small-signal loop
    is the OTA's alone. The output fingers come from ss, where each edge of the enhancement must by
    itself carry the capacitor current of the slew budget. The OTA's mirror current is left as margin,
    because the mirrors approach triode at the end of an edge.
    """
    unit_n, unit_p = sizes["bias"]["unit_n"], sizes["bias"]["unit_p"]
    size = {"unit_n": unit_n, "unit_p": unit_p, "tail_units": SE_TAIL_UNITS, "sink_units": SE_SINK_UNITS,
            "reference_cascode": sizes["ota"]["reference_cascode"], "cascode_bias_n": sizes["ota"]["cascode_bias_n"],
            "input": {"width": 10, "length": 1.0, "fingers": 4},
            "diode": {"width": 2, "length": 0.5, "fingers": 1},
            "fold": {"width": 2, "length": 0.5, "fingers": 2},
            "fold_diode": {"width": 10, "length": 0.5, "fingers": 1},
            "rise": {"width": 10, "length": 0.5, "fingers": 1},
            "fall": {"width": 10, "length": 0.5, "fingers": 1}}
    rise, fall = enhancement_currents(folder, "ss", size)
    miller = compensation_f(sizes)
    tau = loop_tau("ss", sizes)
    target = SLEW_MARGIN * SLEW_V_PER_US * 1e6
    limit = 0.8 * STEP_V / (tau * math.log(9))
    if target >= 0.99 * limit:
        raise SizingError(f"the slew target of {target / 1e6:.1f} V/us is at the closed loop's own limit "
                          f"of {limit / 1e6:.1f} V/us on ss, which no current reaches")
    low, high = 1e6, 1e10
    while high / low > 1.0001:
        middle = math.sqrt(low * high)
        low, high = (middle, high) if edge_slope(middle, tau) < target else (low, middle)
    needed = high * miller
    size["rise"]["fingers"] = fingers_of(needed, rise)
    size["fall"]["fingers"] = fingers_of(needed, fall)
    record["slew enhancement at ss"] = (
        f"{needed * 1e6:.0f} uA for {SLEW_MARGIN * SLEW_V_PER_US:g} V/us with a {tau * 1e9:.1f} ns loop, "
        f"{rise * 1e6:.0f} uA a rising finger ({size['rise']['fingers']} drawn), "
        f"{fall * 1e6:.0f} uA a falling finger ({size['fall']['fingers']} drawn)")
    sizes["slew"] = size
    for corner in ("ss", "tt", "ff"):
        rising, falling = slew_prediction(corner, sizes, folder)
        record[f"hand slew at {corner}"] = (f"rising {rising:.0f} V/us, falling {falling:.0f} V/us, "
                                            f"OTA mirror {mirror_peak(corner, sizes) * 1e6:.0f} uA")
    return size


def slew_levers(record, sizes, folder):
    """Hand figures of each slew lever: 10-90 % slew on each edge at ss and ff, crossovers, noise, current.

    Every lever keeps the sized loop, so the crossovers are those of the chosen stage unless the lever
    changes Gm or Cc. The edge slope is edge_slope with the lever's peak current into both capacitors.
    """
    miller = compensation_f(sizes)
    loaded = min(crossover_hz("ss", sizes, vin, miller) for vin in LOOP_VIN)
    unloaded = unloaded_crossover_hz("ff", sizes, miller)
    noise = noise_budget({}, sizes, "ss")[0]

    def line(name, slopes, loaded_hz, unloaded_hz, noise_v, extra_a, note=""):
        edges = ", ".join(f"{corner} {rise:.0f}/{fall:.0f}" for corner, (rise, fall) in slopes.items())
        record[f"slew lever, {name}"] = (
            f"rising/falling V/us {edges}; loaded crossover on ss {loaded_hz / 1e6:.1f} MHz, unloaded at ff "
            f"{unloaded_hz / 1e6:.1f} MHz; noise on ss {noise_v * 1e9:.1f} nV/rtHz; "
            f"quiescent {extra_a * 1e6:+.0f} uA" + (f"; {note}" if note else ""))

    def mirror_only(corner, capacitance=miller, size=sizes):
        slope = edge_slope(mirror_peak(corner, size) / capacitance, loop_tau(corner, size)) / 1e6
        return slope, slope

    # OTA mirrors alone, as before the change
    line("class-A OTA", {corner: mirror_only(corner) for corner in ("ss", "ff")}, loaded, unloaded, noise, 0)

    # Adaptive tail: the flipped voltage follower's sensing device needs the tail node a saturation
    # voltage (0.1 V) above its drain, which sits one tail-device VSG under VDD, so the input common
    # mode has a floor. Both VSGs come from operating points, the input device with its well at VDD.
    floors = []
    for corner in ("ss", "ff"):
        vdd, _ = CORNERS[corner]
        tail, pair = sizes["ota"]["unit_p"], sizes["ota"]["input"]
        input_vsg = measure(folder, "input_vsg", corner, [
            f"Vdd vdd 0 {vdd}", f"Idd vdd source {TAIL_A / 2}", "Vgate gate 0 0.1",
            device_line("in", "p", "0 gate source vdd", pair)],
            ["op", "let value = v(source) - 0.1", 'echo "value = $&value"'])
        tail_vsg = measure(folder, "tail_vsg", corner, [
            f"Vdd vdd 0 {vdd}", f"Itail node 0 {TAIL_A}",
            device_line("tail", "p", "node node vdd vdd", tail, sizes["ota"]["tail_units"])],
            ["op", f"let value = {vdd} - v(node)", 'echo "value = $&value"'])
        floors.append(f"{corner} {vdd - tail_vsg - input_vsg + 0.1:.2f} V")
    line("adaptive tail (flipped voltage follower)", {corner: mirror_only(corner) for corner in ("ss", "ff")},
         loaded, unloaded, noise, 2 * REFERENCE_A,
         f"rejected: its sensing device leaves saturation below VIN of {', '.join(floors)}, and the input "
         "runs from 0 V; the slew shown is that of the mirrors")

    # Class-AB standing currents: currents that follow the OTA drains add to Gm as much as to the slew
    # current, so the capacitors grow with them and the slew per crossover is unchanged.
    line("class-AB standing currents, gain 2", {corner: mirror_only(corner) for corner in ("ss", "ff")},
         loaded, unloaded, noise, 2 * 2 * TAIL_A / 2, "capacitors 3 times larger for the same crossovers")

    # Smaller capacitors with Gm scaled down to hold the unloaded crossover
    half = json.loads(json.dumps(sizes))
    half["compensation"]["capacitor"]["width"] = round(sizes["compensation"]["capacitor"]["width"] / math.sqrt(2))
    ohms = high_po_ohms(sizes["ota"]["cm_resistor"]["length"]) / 2
    half["ota"]["cm_resistor"]["length"] = high_po_length(ohms)
    small = compensation_f(half)
    line("half capacitors, half R_cm", {corner: mirror_only(corner, small, half) for corner in ("ss", "ff")},
         min(crossover_hz("ss", half, vin, small) for vin in LOOP_VIN), unloaded_crossover_hz("ff", half, small),
         noise_budget({}, half, "ss")[0], 0)

    # slew enhancement, as sized
    slopes = {corner: slew_prediction(corner, sizes, folder) for corner in ("ss", "ff")}
    line("slew enhancement (chosen)", slopes, loaded, unloaded, noise, SE_TAIL_UNITS * REFERENCE_A,
         "off in small signal, so it adds no noise and leaves the crossovers")


def resistor_spread(folder):
    """R at ss over R at ff of a high_po unit, from two operating points on the kit's models."""
    ohms = {corner: measure(folder, "resistor", corner, [
        "Vr top 0 1", "Xr top 0 0 sky130_fd_pr__res_high_po w=1.41 l=20 m=1 mult=1"],
        ["op", "let value = -1 / i(vr)", 'echo "value = $&value"']) for corner in ("ss", "ff")}
    return ohms["ss"] / ohms["ff"]


def levers(record, sizes, folder):
    """Hand figures of each compensation lever at the same loaded crossover target on ss.

    Each lever keeps CROSSOVER_HZ at the worst VIN on ss and reports the unloaded crossover and
    output pole at ff. Miller levers keep the capacitors of the Miller design (2 x 41 x 41 um).
    """
    miller = 2 * 41 * 41 * MIM_F_PER_UM2
    gm2, gate_c = quiescent_output("ff", sizes)
    node_c = drain_capacitance(sizes)
    spread = transconductance("ff", sizes)[0] / transconductance("ss", sizes)[0]
    floor = resistor_spread(folder)

    def loaded_gm(capacitance, gate, indirect):
        needed = []
        for vin in LOOP_VIN:
            gm_out, _ = output_gm("ss", sizes, vin)
            ratio = (1 / LOAD_OHM) / gm_out
            series = capacitance if indirect else capacitance * (1 + ratio)
            needed.append(2 * math.pi * CROSSOVER_HZ * (series + gate * ratio) / BETA)
        return max(needed)

    def miller_pole(capacitance, gate):
        return gm2 * capacitance / (gate * UNLOADED_CL_F + capacitance * (gate + UNLOADED_CL_F)) / (2 * math.pi)

    def line(name, gm_ss, ff_spread, capacitance, pole):
        crossover = BETA * gm_ss * ff_spread / capacitance / (2 * math.pi)
        record[f"lever, {name}"] = (f"unloaded crossover at ff {crossover / 1e6:.1f} MHz, output pole at ff "
                                    f"{pole / 1e6:.1f} MHz, ratio {pole / crossover:.2f}")

    # gate capacitance seen by the loop at full load on ss, for the Miller levers
    _, full_gate = output_gm("ss", sizes, LOOP_VIN[-1])
    gm_ss = loaded_gm(miller, full_gate, False)
    line("Miller to the gates", gm_ss, spread, miller, miller_pole(miller, gate_c))
    line("Miller, bias at the resistor floor", gm_ss, floor, miller, miller_pole(miller, gate_c))
    gm_ss = loaded_gm(miller, node_c, False)
    line("Miller through a gate driver", gm_ss, spread, miller, miller_pole(miller, node_c))
    chosen = compensation_f(sizes)
    natural, _ = output_poles("ff", sizes, chosen)
    line("indirect, as sized", loaded_gm(chosen, full_gate, True), spread, chosen, natural)
    record["OTA transconductance ff over ss"] = f"{spread:.2f} from the simulated OTA, high_po resistance ss over ff {floor:.2f}"


def class_ab(record, sizes):
    """Stacked diodes set the quiescent current through the output devices' width ratio."""
    pmos, nmos = sizes["output"]["pmos"], sizes["output"]["nmos"]
    p_width = pmos["width"] * pmos["fingers"] * STACK_A / QUIESCENT_A
    n_width = nmos["width"] * nmos["fingers"] * STACK_A / QUIESCENT_A
    light = light_nmos_a(LIGHT_LOAD_A)
    if light > LIGHT_LOAD_NMOS_A:
        raise SizingError(f"{QUIESCENT_A * 1e3:.2f} mA of quiescent current leaves {light * 1e3:.2f} mA in the NMOS at 1 mA")
    # The floating pair carries the mirror and standing current of the cascodes. Each device is sized for
    # half of it, and the stacks' densities set the uneven share at rest.
    floating = TAIL_A / 2 + sizes["ota"]["stand_units"] * REFERENCE_A
    float_p_a, float_n_a = FLOAT_P_SHARE * floating, (1 - FLOAT_P_SHARE) * floating
    float_p = fingers_of(floating / 2 / FLOAT_P_A_PER_UM, 10)
    float_n = fingers_of(floating / 2 / FLOAT_N_A_PER_UM, 10)
    record["class-AB NMOS current at 1 mA, weak-inversion floating pair"] = (
        f"{light * 1e3:.3f} mA ({light_nmos_a(LIGHT_LOAD_A, share=0.5) * 1e3:.3f} mA with an even split)")
    return {"float_p": {"width": 10, "length": 0.5, "fingers": float_p},
            "float_n": {"width": 10, "length": 0.5, "fingers": float_n},
            "stack_p1": {"width": 10, "length": 0.5, "fingers": fingers_of(p_width, 10)},
            "stack_p2": {"width": snap(10 * float_p * STACK_A / float_p_a, 0.5), "length": 0.5, "fingers": 1},
            "stack_sink": sizes["bias"]["unit_n"],
            "stack_source": sizes["bias"]["unit_p"],
            "stack_n1": {"width": snap(n_width, 0.5), "length": nmos["length"], "fingers": 1},
            "stack_n2": {"width": snap(10 * float_n * STACK_A / float_n_a, 0.5), "length": 0.5, "fingers": 1}}


def sense(record, sizes):
    """Pass NMOS, sense resistor and the VDS-matching amplifier."""
    current = FULL_LOAD_A / SENSE_RATIO
    table = gmid.load("nfet", "ss", 0.5)
    rows = [row for row in table.rows if row["vgs"] - row["vth"] >= PASS_OVERDRIVE_V]
    pass_fingers = fingers_of(current / rows[0]["id_a_per_um"], 20)
    record["pass NMOS"] = f"{pass_fingers} fingers of 20/0.5 um for {current * 1e3:.1f} mA at {PASS_OVERDRIVE_V} V overdrive on ss"
    input_fingers = fingers_of(SENSE_AMP_AREA_UM2 / 2.0, 15)

    # Miller capacitor of the sense loop from both input pairs at their tail current
    tail = 2 * REFERENCE_A
    nfet = gmid.load("nfet", "tt", 2.0)
    gm = gmid.at_current_density(nfet, tail / 2 / (15 * input_fingers))["gm_id"] * tail / 2
    miller = 2 * gm / (2 * math.pi * SENSE_LOOP_HZ)
    side = round(math.sqrt(miller / MIM_F_PER_UM2))
    miller = side * side * MIM_F_PER_UM2

    # nulling zero at the loop's unity-gain frequency
    nulling = 1 / (2 * math.pi * SENSE_LOOP_HZ * miller)
    record["sense amplifier"] = (f"{gm * 1e6:.0f} uS a pair, Miller {side} x {side} um, "
                                 f"nulling {nulling / 1e3:.2f} kohm")

    # sense resistor as parallel high-po units, each within the project's current rule
    units = math.ceil(current * 1e3 / (tech.RESISTOR_MA_PER_UM * SENSE_RESISTOR_WIDTH) - 1e-9)
    unit_length = high_po_length(SENSE_OHM * units, SENSE_RESISTOR_WIDTH)
    record["sense resistor"] = (f"{units} parallel units of {SENSE_RESISTOR_WIDTH}/{unit_length:g} um high_po, "
                                f"{current * 1e3 / units:.3f} mA a unit at full load")
    return {"pass": {"width": 20, "length": 0.5, "fingers": pass_fingers},
            "resistor": {"model": "high_po", "width": SENSE_RESISTOR_WIDTH, "length": unit_length, "parallel": units},
            "miller": {"width": side, "length": side},
            "nulling": {"model": "high_po", "width": POLY_WIDTH, "length": high_po_length(nulling)},
            "damping": {"model": "high_po", "width": 0.69, "length": high_po_length(SENSE_DAMPING_OHM, 0.69)},
            "unit_p": sizes["bias"]["unit_p"], "unit_n": sizes["bias"]["unit_n"], "tail_units": 2,
            "input_p": {"width": 15, "length": 2, "fingers": input_fingers},
            "input_n": {"width": 15, "length": 2, "fingers": input_fingers},
            "top": {"width": 10, "length": 8, "fingers": 8},
            "bottom": {"width": 10, "length": 8, "fingers": 4},
            "cascode_p": {"width": 10, "length": 1, "fingers": 3},
            "cascode_n": {"width": 10, "length": 1, "fingers": 2},
            "cascode_bias_p": {"width": 2, "length": 4, "fingers": 1},
            "cascode_bias_n": {"width": 2, "length": 4, "fingers": 1}}


def feedback(record):
    """Six equal units, four above the tap and two below."""
    unit = DIVIDER_OHM / 6
    length = high_po_length(unit, DIVIDER_WIDTH)
    head = high_po_head(DIVIDER_WIDTH)
    body = high_po_ohms(length, DIVIDER_WIDTH) - head
    spread = math.hypot(head * MISMATCH_HEAD / math.sqrt(DIVIDER_WIDTH),
                        body * MISMATCH_HIGH_PO / math.sqrt(DIVIDER_WIDTH * length)) / (head + body)
    ratio_sigma = math.hypot(spread / math.sqrt(4), spread / math.sqrt(2))
    gain_sigma = (GAIN - 1) * ratio_sigma
    record["divider unit"] = (f"{high_po_ohms(length, DIVIDER_WIDTH):.0f} ohm ({length} um of {DIVIDER_WIDTH} um high_po), "
                              f"unit sigma {100 * spread:.2f} %, gain sigma {gain_sigma:.4f} V/V")
    return {"top_units": 4, "bottom_units": 2,
            "unit": {"model": "high_po", "width": DIVIDER_WIDTH, "length": length}}


def thermal(ohms, corner="tt"):
    return 4 * BOLTZMANN * (CORNERS[corner][1] + 273.15) * ohms


def noise_budget(record, sizes, corner="tt"):
    """Input-referred noise density at 1 MHz, device by device, in V/sqrt(Hz)."""
    ota_size = sizes["ota"]
    branch = TAIL_A / 2
    gm_total, gm_in = transconductance(corner, sizes)
    terms = {}
    unit = high_po_ohms(sizes["feedback"]["unit"]["length"], DIVIDER_WIDTH)
    top, bottom = sizes["feedback"]["top_units"] * unit, sizes["feedback"]["bottom_units"] * unit
    terms["divider"] = thermal(top * bottom / (top + bottom), corner)
    for name, kind, length, part, referred in (
            ("input pair", "pfet", INPUT_LENGTH, "input", gm_in),
            ("loads", "nfet", SIGNAL_NMOS_LENGTH, "load", gm_in),
            ("NMOS mirrors", "nfet", SIGNAL_NMOS_LENGTH, "out_n", gm_total),
            ("PMOS mirrors", "pfet", 1.0, "out_p", gm_total)):
        width = 10 * ota_size[part]["fingers"]
        table = gmid.load(kind, corner, length)
        current = gmid.drain_noise(table, branch / width, width)
        terms[name] = 2 * current ** 2 / referred ** 2
    terms["common-mode resistors"] = 2 * thermal(1 / high_po_ohms(ota_size["cm_resistor"]["length"]), corner) \
        / gm_in ** 2

    # standing-current sources, whose noise the cascodes pass to the output gates
    stand = ota_size["stand_units"] * REFERENCE_A
    terms["standing-current sources"] = 0.0
    for kind, unit in (("nfet", ota_size["unit_n"]), ("pfet", ota_size["unit_p"])):
        width = unit["width"] * unit["fingers"] * ota_size["stand_units"]
        if width:
            table = gmid.load(kind, corner, unit["length"])
            terms["standing-current sources"] += gmid.drain_noise(table, stand / width, width) ** 2 / gm_total ** 2
    total = math.sqrt(sum(terms.values()))
    record[f"noise budget at 1 MHz, {corner}"] = ", ".join(
        f"{name} {math.sqrt(value) * 1e9:.2f}" for name, value in terms.items()) + f", total {total * 1e9:.2f} nV/rtHz"
    return total, terms


def headroom(record, sizes, folder):
    """Input pair source-drain voltage over its saturation voltage at VIN = 0, at every corner.

    The tables hold no body effect, and the pair's n-well at VDD raises |VT| by some 0.4 V, so the
    input device is simulated alone with its well at VDD, its gate at ground, the branch current
    into its source and its drain at the load's VGS from the tables.
    """
    branch = TAIL_A / 2
    size = sizes["ota"]["input"]
    margins = {}
    for corner, (vdd, _) in CORNERS.items():
        nfet = gmid.load("nfet", corner, SIGNAL_NMOS_LENGTH)
        drain = gmid.at_current_density(nfet, branch / (10 * sizes["ota"]["load"]["fingers"]))["vgs"]
        margins[corner] = measure(folder, "headroom", corner, [
            f"Vdd vdd 0 {vdd}",
            f"Idd vdd source {branch}",
            f"Xin drain 0 source vdd sky130_fd_pr__pfet_g5v0d10v5 W={size['width']} L={size['length']} "
            f"nf=1 m={size['fingers']} mult={size['fingers']}",
            f"Vdrain drain 0 {drain:.4f}"],
            ["op", "let value = v(source) - v(drain) - abs(@m.xin.msky130_fd_pr__pfet_g5v0d10v5[vdsat])",
             'echo "value = $&value"'])
        if margins[corner] <= 0:
            raise SizingError(f"the input pair leaves saturation at VIN = 0 on {corner}")
    record["input pair saturation margin at VIN = 0"] = ", ".join(
        f"{corner} {value * 1e3:.0f} mV" for corner, value in margins.items())
    return margins


def sense_budget(record, sizes):
    """Sigma of the sense ratio, term by term, at 1 mA (tt and ss) and 30 mA (ss), in %."""
    pmos, nmos = sizes["output"]["pmos"], sizes["output"]["nmos"]
    ratio = sizes["output"]["sense_ratio"]
    amplifier = sizes["sense"]["input_n"]
    offset = AVT_NFET * math.sqrt(2 / (amplifier["width"] * amplifier["length"] * amplifier["fingers"]))
    budgets = {}
    for corner, load, vds_p in (("tt", LIGHT_LOAD_A, None), ("ss", LIGHT_LOAD_A, None), ("ff", LIGHT_LOAD_A, None),
                                ("ss", FULL_LOAD_A, True)):
        light = light_nmos_a(load)
        p_current = load + light
        terms = {}
        if vds_p:
            vdd, _ = CORNERS[corner]
            drop = vdd - load * LOAD_OHM
            table = gmid.load("pfet", corner, pmos["length"], vds=0.2)
            overdrive = vdd - PMOS_GATE_V - table.rows[0]["vth"]
            terms["PMOS replica"] = 100 * replica_vt_sigma(AVT_PFET, pmos, ratio) / overdrive
            terms["amplifier offset"] = 100 * offset / drop
        else:
            nfet = gmid.load("nfet", corner, nmos["length"])
            gm_n = gmid.at_current_density(nfet, light / (nmos["width"] * nmos["fingers"]))["gm_id"]
            terms["PMOS replica"] = pmos_light_pct(corner, pmos, ratio, load)
            terms["NMOS replica"] = 100 * replica_vt_sigma(AVT_NFET, nmos, ratio) * gm_n * light / load
            terms["amplifier offset"] = 100 * offset / (load * LOAD_OHM) * light / load
        terms["damping resistor"] = 100 * offset / SENSE_DAMPING_OHM / (load / ratio)
        total = math.sqrt(sum(value ** 2 for value in terms.values()))
        key = f"{corner} {load * 1e3:g} mA"
        budgets[key] = (total, terms)
        record[f"sense sigma at {key}"] = ", ".join(f"{name} {value:.2f}" for name, value in terms.items()) \
            + f", total {total:.2f} %"
    return budgets


# Output-stage levers of the margin revision, each a set of sizing constants against the chosen stage;
# the first is the design of 7f848eb, and the next four add one change each.
OUTPUT_LEVERS = (
    ("49/0.5 um fingers, even floating share, 0.3 mA, output NMOS of 10/2 um (7f848eb)",
     {"PMOS_REPLICA_AREA_UM2": 440.0, "FLOAT_P_SHARE": 0.5, "QUIESCENT_A": 0.3e-3, "SLEW_MARGIN": 1.4,
      "OUTPUT_NMOS_LENGTH": 2.0, "OUTPUT_NMOS_FINGER": 10, "NMOS_REPLICA_AREA_UM2": 200.0}),
    ("98/0.5 um fingers alone", {"FLOAT_P_SHARE": 0.5, "QUIESCENT_A": 0.3e-3, "SLEW_MARGIN": 1.4,
                                 "OUTPUT_NMOS_LENGTH": 2.0, "OUTPUT_NMOS_FINGER": 10, "NMOS_REPLICA_AREA_UM2": 200.0}),
    ("and the floating pair's 0.85 share", {"QUIESCENT_A": 0.3e-3, "SLEW_MARGIN": 1.4, "OUTPUT_NMOS_LENGTH": 2.0,
                                            "OUTPUT_NMOS_FINGER": 10, "NMOS_REPLICA_AREA_UM2": 200.0}),
    ("and 0.4 mA, more enhancement (541e723)", {"QUIESCENT_A": 0.4e-3, "OUTPUT_NMOS_LENGTH": 2.0,
                                                "OUTPUT_NMOS_FINGER": 10, "NMOS_REPLICA_AREA_UM2": 200.0}),
    ("and the output NMOS of 5/1 um, 0.35 mA (chosen)", {}),
    ("chosen, with 160 uA standing current", {"STAND_MIN_A": 160e-6}),
    ("chosen, with 74/0.75 um fingers", {"PMOS_LENGTH": 0.75, "PMOS_REPLICA_AREA_UM2": 985.0}),
    ("chosen, with twice the OTA tail current", {"TAIL_A": 200e-6, "INPUT_GM_ID": 13.5}),
)


@contextlib.contextmanager
def constants(changes):
    """Sizing constants changed for the body of the block, then restored with the simulated OTA."""
    module = sys.modules[__name__]
    unknown = [name for name in changes if not hasattr(module, name)]
    if unknown:
        raise SizingError(f"no sizing constant {', '.join(unknown)}")
    saved = {name: getattr(module, name) for name in changes}
    simulated = dict(OTA_GM_PER_OHM)
    try:
        for name, value in changes.items():
            setattr(module, name, value)
        yield
    finally:
        for name, value in saved.items():
            setattr(module, name, value)
        OTA_GM_PER_OHM.clear()
        OTA_GM_PER_OHM.update(simulated)


def lever_supply_a(sizes):
    """Supply current that the levers change: output stage, OTA tail and mirrors, standing current."""
    return QUIESCENT_A + 2 * TAIL_A + sizes["ota"]["stand_units"] * REFERENCE_A


def output_levers(record, folder, chosen):
    """Hand figures of each output-stage lever at the chosen capacitor side: unloaded margin at ff and the
    layout reserve, loaded and top crossovers on ss, slew, noise, supply current, MIM area and the sense
    sigma at 1 mA."""
    side = chosen["compensation"]["capacitor"]["width"]
    first = None
    for name, changes in OUTPUT_LEVERS:
        with constants({**changes, "CAPACITOR_SIDES": range(side, side + 1), "UNLOADED_MARGIN_DEG": -math.inf}):
            sizes = size({}, folder, with_levers=False)
            miller = compensation_f(sizes)
            pmos = sizes["output"]["pmos"]
            replica = pmos["fingers"] // SENSE_RATIO
            slews = {corner: slew_prediction(corner, sizes, folder) for corner in ("ss", "ff")}
            top = top_crossover_hz(sizes, top_output(folder, sizes), miller)
            supply = lever_supply_a(sizes)
            first = supply if first is None else first
            record[f"output lever, {name}"] = (
                f"{pmos['fingers']} x {pmos['width']:g}/{pmos['length']:g} um; unloaded hand margin at ff "
                f"{unloaded_margin_deg('ff', sizes, miller):.1f} deg less {layout_reserve_deg(sizes, miller):.1f} "
                f"deg of layout; loaded crossover on ss "
                f"{min(crossover_hz('ss', sizes, vin, miller) for vin in LOOP_VIN) / 1e6:.1f} MHz, at the top "
                f"{top / 1e6:.2f} MHz; slew V/us " + ", ".join(f"{corner} {rise:.0f}/{fall:.0f}" for corner, (rise, fall)
                                                                in slews.items())
                + f"; noise on ss {noise_budget({}, sizes, 'ss')[0] * 1e9:.1f} nV/rtHz; supply "
                f"{(supply - first) * 1e6:+.0f} uA; MIM {2 * side * side:,} um2; sense sigma at 1 mA "
                f"tt {light_sigma_pct('tt', pmos['width'], replica):.2f} %, ff {light_sigma_pct('ff', pmos['width'], replica):.2f} %")


def size(record, folder, with_levers=True):
    sizes = {"output": output_stage(record, folder)}
    unit_n, unit_p = unit_devices(record)
    sizes["bias"] = bias(record, unit_n, unit_p, folder)
    sizes["ota"] = ota(record, unit_n, unit_p)
    simulated = measure_transconductance(folder, sizes)
    record["OTA transconductance per kohm of R_cm, both outputs, simulated"] = ", ".join(
        f"{corner} {2 * value * 1e6:.3f} mS" for corner, value in simulated.items())
    sizes["compensation"] = compensation(record, sizes)
    sizes["class_ab"] = class_ab(record, sizes)
    if with_levers:
        levers(record, sizes, folder)
    sizes["sense"] = sense(record, sizes)
    sizes["feedback"] = feedback(record)
    slew_enhancement(record, sizes, folder)
    if with_levers:
        slew_levers(record, sizes, folder)
    for corner in ("tt", "ss"):
        noise_budget(record, sizes, corner)
    headroom(record, sizes, folder)
    sense_budget(record, sizes)
    for vin in LOOP_VIN:
        miller = compensation_f(sizes)
        record[f"loop crossover on ss at VIN = {vin} V"] = f"{crossover_hz('ss', sizes, vin, miller) / 1e6:.2f} MHz"
    if with_levers:
        miller = compensation_f(sizes)
        top = top_output(folder, sizes)
        record["output PMOS at the clipped top on ss (VOUT = 3.0 V)"] = (
            f"gate {top['gate']:.3f} V, gm {top['gm'] * 1e3:.1f} mS, gds {top['gds'] * 1e3:.1f} mS, "
            f"gate capacitance {top['cgg'] * 1e12:.2f} pF with the replica")
        record["loop crossover on ss at the clipped top, VIN = 1.0 V"] = f"{top_crossover_hz(sizes, top, miller) / 1e6:.2f} MHz"
        record["output PMOS gate time constant a finger, both ends contacted"] = f"{gate_time_constant(sizes) * 1e12:.0f} ps"
        output_levers(record, folder, sizes)
    return sizes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tritile.sizing.linear_amp")
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--check", action="store_true",
                        help="fail if the sizes file or the report differs from a fresh sizing")
    arguments = parser.parse_args(argv)
    record = {}
    try:
        with tempfile.TemporaryDirectory(prefix="sizing-") as folder:
            sizes = size(record, folder)
    except (SizingError, gmid.TableError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    lines = ["# Sizing of the linear amplifier, generated by python3 -m tritile.sizing.linear_amp",
             "# from the gm/ID tables in tritile/sizing/tables; do not edit by hand."]
    lines += [f"{item}: {value}" for item, value in record.items()]
    report = "\n".join(lines) + "\n"
    text = json.dumps(sizes, indent=1, sort_keys=True) + "\n"
    print(report, end="")
    if arguments.check:
        stale = [path for path, fresh in ((arguments.sizes, text), (arguments.report, report))
                 if not Path(path).is_file() or Path(path).read_text() != fresh]
        if stale:
            print(f"sizing: {', '.join(stale)} differ from a fresh sizing", file=sys.stderr)
            return 1
        print("the sizes file and the report agree with a fresh sizing")
        return 0
    Path(arguments.sizes).write_text(text)
    Path(arguments.report).write_text(report)
    print(f"wrote {arguments.sizes} and {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
