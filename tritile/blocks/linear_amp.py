"""Linear amplifier of the supply modulator"""

import json
import math
from pathlib import Path

from ..block import Block
from ..cell import DrawError
from ..passive import MIM_SIDE_MAX, mim_cap, resistor
from ..primitives import diff_pair
from ..primitives.output_stage import out_nmos, out_pmos

PORTS = ["VDD", "VSS", "VIN", "VOUT", "VFB", "ISNS", "ISNS_RTN", "SNS_DRV", "SNS_GATE"]
SIZES = Path(__file__).resolve().parents[1] / "sizing" / "linear_amp_sizes.json"


def load_sizes(path=SIZES):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise DrawError(f"cannot read the sizes file {path}: {error}") from None


class Sizes(dict):
    """One table of the sizes file; a missing or wrong entry is refused by its full name."""

    def __init__(self, values, path=""):
        if not isinstance(values, dict):
            raise DrawError(f"sizes: {path.rstrip('.') or 'the file'} must be a table, not {values!r}")
        super().__init__(values)
        self.path = path

    def entry(self, key):
        if key not in self:
            raise DrawError(f"sizes: no entry {self.path}{key}")
        return dict.__getitem__(self, key)

    def __getitem__(self, key):
        value = self.entry(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DrawError(f"sizes: {self.path}{key} = {value!r} must be a number")
        return value

    def count(self, key):
        value = self[key]
        if not isinstance(value, int) or value < 1:
            raise DrawError(f"sizes: {self.path}{key} = {value!r} must be a whole number of at least 1")
        return value

    def table(self, key):
        return Sizes(self.entry(key), f"{self.path}{key}.")

    def device(self, key, units=1):
        """Width, length and fingers of a transistor entry, its fingers times units."""
        part = self.table(key)
        fingers = part.count("fingers") if "fingers" in part else 1
        return {"width": part["width"], "length": part["length"], "fingers": fingers * units}

    def poly(self, key):
        """A high-resistance poly entry, the only model that the library draws."""
        part = self.table(key)
        if part.get("model") != "high_po":
            raise DrawError(f"sizes: {part.path}model = {part.get('model')!r}, but the resistors are drawn "
                            "as high_po units")
        return part


def linear_amp(sizes=None):
    """The whole block: drawn cells where the library has them, loose transistors elsewhere."""
    sizes = Sizes(load_sizes() if sizes is None else sizes)
    block = Block("linear_amp", PORTS, power=["VDD"], ground=["VSS"])
    bias(block, sizes.table("bias"))
    ota(block, sizes.table("ota"))
    slew_enhancement(block, sizes.table("slew"))
    class_ab(block, sizes.table("class_ab"))
    output_stage(block, sizes.table("output"))
    compensation(block, sizes.table("compensation"))
    sense(block, sizes.table("sense"))
    feedback(block, sizes.table("feedback"))
    return block


def divider_pattern(top, bottom):
    """Units of R_f (A) and R_g (B) symmetric about the centre, R_g in the middle."""
    outer = "A" * (top // 2)
    return outer + "B" * bottom + outer


def mim_units(name, size):
    """A MIM capacitor of width by length um as the fewest equal units that the kit allows."""
    width, length = size["width"], size["length"]
    columns, rows = max(1, math.ceil(width / MIM_SIDE_MAX)), max(1, math.ceil(length / MIM_SIDE_MAX))
    return mim_cap(width / columns, length / rows, columns, rows, name=name)


def bias(block, size):
    """Constant-gm reference with its start-up branch."""

    # beta multiplier
    block.mos("b_n1", "nfet", "bias_n", "bias_n", "VSS", "VSS", **size.device("unit_n"))
    block.mos("b_n2", "nfet", "bias_p", "bias_n", "bias_r", "VSS", **size.device("unit_n", size.count("ratio")))
    block.mos("b_p1", "pfet", "bias_n", "bias_p", "VDD", "VDD", **size.device("unit_p"))
    block.mos("b_p2", "pfet", "bias_p", "bias_p", "VDD", "VDD", **size.device("unit_p"))
    part = size.poly("resistor")
    block.cell("b_r", resistor(part["width"], part["length"], "A", {"A": ("P", "N")}, name="bias_resistor"),
               {"P": "bias_r", "N": "VSS", "B": "VSS"})

    # start-up: a weak pull-up that the running reference overrides
    block.mos("st_pu", "pfet", "bias_st", "VSS", "VDD", "VDD", **size.device("startup_pullup"))
    block.mos("st_sense", "nfet", "bias_st", "bias_n", "VSS", "VSS", **size.device("unit_n"))
    block.mos("st_kick", "nfet", "bias_p", "bias_st", "VSS", "VSS", **size.device("startup_kick"))


def pair(kind, size):
    return diff_pair(kind, size["width"], size["length"], size.count("fingers"))


def ota(block, size):
    """Class-AB OTA with local common-mode feedback and cascoded push-pull outputs to both output gates."""
    block.mos("ota_tail", "pfet", "ota_tail", "bias_p", "VDD", "VDD", **size.device("unit_p", size.count("tail_units")))

    # input pair, VIN on the side that drives the high-side gate
    block.cell("ota_in", pair("pfet", size.table("input")),
               {"D1": "ota_dp", "D2": "ota_dn", "G1": "VIN", "G2": "fb", "S": "ota_tail", "B": "VDD"})

    # loads with local common-mode feedback
    block.mos("ota_ld_p", "nfet", "ota_dp", "ota_cm", "VSS", "VSS", **size.device("load"))
    block.mos("ota_ld_n", "nfet", "ota_dn", "ota_cm", "VSS", "VSS", **size.device("load"))
    part = size.poly("cm_resistor")
    block.cell("ota_rcm", resistor(part["width"], part["length"], "AB", {"A": ("P", "CM"), "B": ("N", "CM")},
                                   name="cm_resistor"),
               {"P": "ota_dp", "N": "ota_dn", "CM": "ota_cm", "B": "VSS"})

    # output mirrors
    block.mos("ota_mo_p", "nfet", "ota_fold", "ota_dp", "VSS", "VSS", **size.device("out_n"))
    block.mos("ota_mo_n", "nfet", "ota_kn", "ota_dn", "VSS", "VSS", **size.device("out_n"))
    block.mos("ota_fold_d", "pfet", "ota_fold", "ota_fold", "VDD", "VDD", **size.device("out_p"))
    block.mos("ota_fold_o", "pfet", "ota_kp", "ota_fold", "VDD", "VDD", **size.device("out_p"))

    # Cascodes into the output gates. Their sources take the compensation current, and a standing
    # current raises their transconductance, which damps the output poles without the load.
    block.mos("ota_cas_n", "nfet", "gn", "ota_vcn", "ota_kn", "VSS", **size.device("cascode_n"))
    block.mos("ota_cas_p", "pfet", "gp", "ota_vcp", "ota_kp", "VDD", **size.device("cascode_p"))
    standing = size.count("stand_units")
    block.mos("ota_stand_n", "nfet", "ota_kn", "ota_refn", "VSS", "VSS", **size.device("unit_n", standing))
    block.mos("ota_stand_p", "pfet", "ota_kp", "ota_refp", "VDD", "VDD", **size.device("unit_p", standing))

    # Derive both standing currents from one reference current, through wide-swing diodes whose drains
    # sit where the cascodes' sources do. Any difference between them flows into the output gates and
    # appears as input offset (1.3 mV at ff and -1.6 mV at fs with separate references).
    block.mos("ota_refn_src", "pfet", "ota_refn", "bias_p", "VDD", "VDD", **size.device("unit_p"))
    block.mos("ota_refn_cas", "nfet", "ota_refn", "ota_vcn", "ota_refn_k", "VSS", **size.device("reference_cascode"))
    block.mos("ota_refn_d", "nfet", "ota_refn_k", "ota_refn", "VSS", "VSS", **size.device("unit_n"))
    block.mos("ota_refp_sink", "nfet", "ota_refp_x", "ota_refn", "VSS", "VSS", **size.device("unit_n"))
    block.mos("ota_refp_ncas", "nfet", "ota_refp", "ota_vcn", "ota_refp_x", "VSS", **size.device("reference_cascode"))
    block.mos("ota_refp_cas", "pfet", "ota_refp", "ota_vcp", "ota_refp_k", "VDD", **size.device("reference_cascode"))
    block.mos("ota_refp_d", "pfet", "ota_refp_k", "ota_refp", "VDD", "VDD", **size.device("unit_p"))

    # cascode gate voltages
    block.mos("ota_vcn_src", "pfet", "ota_vcn", "bias_p", "VDD", "VDD", **size.device("unit_p"))
    block.mos("ota_vcn_d", "nfet", "ota_vcn", "ota_vcn", "VSS", "VSS", **size.device("cascode_bias_n"))
    block.mos("ota_vcp_src", "nfet", "ota_vcp", "bias_n", "VSS", "VSS", **size.device("unit_n"))
    block.mos("ota_vcp_d", "pfet", "ota_vcp", "ota_vcp", "VDD", "VDD", **size.device("cascode_bias_p"))


def slew_enhancement(block, size):
    """Detector pair whose threshold sinks keep it off in small signal, driving both cascodes' sources.

    A rising edge sinks current from ota_kn and a falling edge sources it into ota_kp. Both add to the
    current through the cascodes, so neither cascode is starved while the capacitors slew.
    """
    block.mos("se_tail", "pfet", "se_tail", "bias_p", "VDD", "VDD", **size.device("unit_p", size.count("tail_units")))
    block.cell("se_in", pair("pfet", size.table("input")),
               {"D1": "se_da", "D2": "se_db", "G1": "VIN", "G2": "fb", "S": "se_tail", "B": "VDD"})

    # threshold sinks from the PMOS-fed reference, so the threshold tracks the tail
    block.mos("se_sink_a", "nfet", "se_da", "ota_refn", "VSS", "VSS", **size.device("unit_n", size.count("sink_units")))
    block.mos("se_sink_b", "nfet", "se_db", "ota_refn", "VSS", "VSS", **size.device("unit_n", size.count("sink_units")))
    block.mos("se_diode_a", "nfet", "se_da", "se_da", "VSS", "VSS", **size.device("diode"))
    block.mos("se_diode_b", "nfet", "se_db", "se_db", "VSS", "VSS", **size.device("diode"))

    # outputs: rising edge into the NMOS cascode's source, falling edge through a fold into the PMOS one
    block.mos("se_rise", "nfet", "ota_kn", "se_db", "VSS", "VSS", **size.device("rise"))
    block.mos("se_fold", "nfet", "se_fold", "se_da", "VSS", "VSS", **size.device("fold"))
    block.mos("se_fold_d", "pfet", "se_fold", "se_fold", "VDD", "VDD", **size.device("fold_diode"))
    block.mos("se_fall", "pfet", "ota_kp", "se_fold", "VDD", "VDD", **size.device("fall"))


def class_ab(block, size):
    """Floating class-AB control between the output gates, biased by stacked diodes."""
    block.mos("ab_fp", "pfet", "gn", "ab_p", "gp", "VDD", **size.device("float_p"))
    block.mos("ab_fn", "nfet", "gp", "ab_n", "gn", "VSS", **size.device("float_n"))

    # high-side stack: output PMOS copy, then floating PMOS copy
    block.mos("ab_sp1", "pfet", "ab_p1", "ab_p1", "VDD", "VDD", **size.device("stack_p1"))
    block.mos("ab_sp2", "pfet", "ab_p", "ab_p", "ab_p1", "VDD", **size.device("stack_p2"))
    block.mos("ab_sp_sink", "nfet", "ab_p", "bias_n", "VSS", "VSS", **size.device("stack_sink"))

    # low-side stack
    block.mos("ab_sn_src", "pfet", "ab_n", "bias_p", "VDD", "VDD", **size.device("stack_source"))
    block.mos("ab_sn2", "nfet", "ab_n", "ab_n", "ab_n1", "VSS", **size.device("stack_n2"))
    block.mos("ab_sn1", "nfet", "ab_n1", "ab_n1", "VSS", "VSS", **size.device("stack_n1"))


def output_stage(block, size):
    """Output PMOS and NMOS arrays, each with its 1:N replica on the sense node."""
    ratio = size.count("sense_ratio")
    pmos, nmos = size.table("pmos"), size.table("nmos")
    block.cell("out_p", out_pmos(ratio, pmos["width"], pmos["length"], pmos.count("fingers")),
               {"D": "VOUT", "DS": "sns_x", "G": "gp", "S": "VDD", "SUB": "VSS"})
    block.cell("out_n", out_nmos(ratio, nmos["width"], nmos["length"], nmos.count("fingers")),
               {"D": "VOUT", "DS": "sns_x", "G": "gn", "S": "VSS", "B": "VSS"})


def compensation(block, size):
    """Indirect compensation: capacitors from VOUT to the sources of the OTA's output cascodes."""
    capacitor = mim_units("cc_mim", size.table("capacitor"))
    for side in ("p", "n"):
        block.cell("cc_" + side, capacitor, {"TOP": "ota_k" + side, "BOT": "VOUT"})


def sense(block, size):
    """VDS-matching amplifier, pass NMOS and sense resistor."""
    block.mos("sns_pass", "nfet", "sns_x", "SNS_GATE", "ISNS", "VSS", **size.device("pass"))

    # 7.5 mA of sense current at full load, shared by parallel units
    part = size.poly("resistor")
    units = resistor(part["width"], part["length"], "A" * part.count("parallel"), {"A": ("ISNS", "ISNS_RTN")},
                     connection="parallel", currents={"A": 7.5}, name="sense_resistor")
    block.cell("sns_r", units, {"ISNS": "ISNS", "ISNS_RTN": "ISNS_RTN", "B": "VSS"})

    # Miller capacitor with its nulling resistor
    block.cell("sns_cm", mim_units("sense_mim", size.table("miller")), {"TOP": "sns_cz", "BOT": "sns_x"})
    part = size.poly("nulling")
    block.cell("sns_rz", resistor(part["width"], part["length"], "A", {"A": ("P", "N")}, name="nulling_resistor"),
               {"P": "sns_cz", "N": "SNS_GATE", "B": "VSS"})

    # Tie the replica drains to VOUT through a resistor. It carries only the loop's offset
    # current, and it damps the sense loop where the pass device carries microamperes, which a
    # switcher that supplies nearly all the load current leaves it.
    part = size.poly("damping")
    block.cell("sns_rd", resistor(part["width"], part["length"], "A", {"A": ("P", "N")}, name="damping_resistor"),
               {"P": "sns_x", "N": "VOUT", "B": "VSS"})

    # complementary input pairs: replica drain on the first side, VOUT on the second
    block.mos("sa_tail_p", "pfet", "sa_tp", "bias_p", "VDD", "VDD", **size.device("unit_p", size.count("tail_units")))
    block.cell("sa_in_p", pair("pfet", size.table("input_p")),
               {"D1": "sa_ba", "D2": "sa_bb", "G1": "sns_x", "G2": "VOUT", "S": "sa_tp", "B": "VDD"})
    block.mos("sa_tail_n", "nfet", "sa_tn", "bias_n", "VSS", "VSS", **size.device("unit_n", size.count("tail_units")))
    block.cell("sa_in_n", pair("nfet", size.table("input_n")),
               {"D1": "sa_ta", "D2": "sa_tb", "G1": "sns_x", "G2": "VOUT", "S": "sa_tn", "B": "VSS"})

    # folded-cascode summing stage
    block.mos("sa_top_a", "pfet", "sa_ta", "bias_p", "VDD", "VDD", **size.device("top"))
    block.mos("sa_top_b", "pfet", "sa_tb", "bias_p", "VDD", "VDD", **size.device("top"))
    block.mos("sa_cp_a", "pfet", "sa_oa", "sa_vcp", "sa_ta", "VDD", **size.device("cascode_p"))
    block.mos("sa_cp_b", "pfet", "SNS_DRV", "sa_vcp", "sa_tb", "VDD", **size.device("cascode_p"))
    block.mos("sa_cn_a", "nfet", "sa_oa", "sa_vcn", "sa_ba", "VSS", **size.device("cascode_n"))
    block.mos("sa_cn_b", "nfet", "SNS_DRV", "sa_vcn", "sa_bb", "VSS", **size.device("cascode_n"))
    block.mos("sa_bot_a", "nfet", "sa_ba", "sa_oa", "VSS", "VSS", **size.device("bottom"))
    block.mos("sa_bot_b", "nfet", "sa_bb", "sa_oa", "VSS", "VSS", **size.device("bottom"))

    # cascode gate voltages
    block.mos("sa_vcp_src", "nfet", "sa_vcp", "bias_n", "VSS", "VSS", **size.device("unit_n"))
    block.mos("sa_vcp_d", "pfet", "sa_vcp", "sa_vcp", "VDD", "VDD", **size.device("cascode_bias_p"))
    block.mos("sa_vcn_src", "pfet", "sa_vcn", "bias_p", "VDD", "VDD", **size.device("unit_p"))
    block.mos("sa_vcn_d", "nfet", "sa_vcn", "sa_vcn", "VSS", "VSS", **size.device("cascode_bias_n"))


def feedback(block, size):
    """Divider of equal high-resistance poly units, R_f = 2 R_g, in common centroid."""
    part = size.poly("unit")

    # at most 3.465 V over 15 kohm through each unit
    pattern = divider_pattern(size.count("top_units"), size.count("bottom_units"))
    divider = resistor(part["width"], part["length"], pattern, {"A": ("VFB", "FB"), "B": ("FB", "VSS")},
                       currents={"A": 0.231, "B": 0.231}, name="fb_divider")
    block.cell("fb_r", divider, {"VFB": "VFB", "FB": "fb", "VSS": "VSS", "B": "VSS"})
