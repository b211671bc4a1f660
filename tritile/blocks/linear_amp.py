"""Linear amplifier of the supply modulator"""

import json
from pathlib import Path

from ..cell import DrawError
from ..schematic import Schematic

PORTS = ["VDD", "VSS", "VIN", "VOUT", "VFB", "ISNS", "ISNS_RTN", "SNS_DRV", "SNS_GATE"]
SIZES = Path(__file__).resolve().parents[1] / "sizing" / "linear_amp_sizes.json"


def load_sizes(path=SIZES):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise DrawError(f"cannot read the sizes file {path}: {error}") from None


def linear_amp(sizes=None):
    """The whole block as one flat schematic."""
    sizes = sizes or load_sizes()
    block = Schematic("linear_amp", PORTS)
    bias(block, sizes["bias"])
    ota(block, sizes["ota"])
    slew_enhancement(block, sizes["slew"])
    class_ab(block, sizes["class_ab"])
    output_stage(block, sizes["output"])
    compensation(block, sizes["compensation"])
    sense(block, sizes["sense"])
    feedback(block, sizes["feedback"])
    return block


def bias(block, size):
    """Constant-gm reference with its start-up branch."""
    unit_n, unit_p = size["unit_n"], size["unit_p"]

    # beta multiplier
    block.mos("b_n1", "nfet", "bias_n", "bias_n", "VSS", "VSS", **unit_n)
    block.mos("b_n2", "nfet", "bias_p", "bias_n", "bias_r", "VSS", **scaled(unit_n, size["ratio"]))
    block.mos("b_p1", "pfet", "bias_n", "bias_p", "VDD", "VDD", **unit_p)
    block.mos("b_p2", "pfet", "bias_p", "bias_p", "VDD", "VDD", **unit_p)
    block.resistor("b_r", "bias_r", "VSS", **size["resistor"])

    # start-up: a weak pull-up that the running reference overrides
    block.mos("st_pu", "pfet", "bias_st", "VSS", "VDD", "VDD", **size["startup_pullup"])
    block.mos("st_sense", "nfet", "bias_st", "bias_n", "VSS", "VSS", **unit_n)
    block.mos("st_kick", "nfet", "bias_p", "bias_st", "VSS", "VSS", **size["startup_kick"])


def ota(block, size):
    """Class-AB OTA with local common-mode feedback and cascoded push-pull outputs to both output gates."""
    unit_n, unit_p = size["unit_n"], size["unit_p"]
    block.mos("ota_tail", "pfet", "ota_tail", "bias_p", "VDD", "VDD", **scaled(unit_p, size["tail_units"]))

    # input pair, VIN on the side that drives the high-side gate
    block.mos("ota_in_p", "pfet", "ota_dp", "VIN", "ota_tail", "VDD", **size["input"])
    block.mos("ota_in_n", "pfet", "ota_dn", "fb", "ota_tail", "VDD", **size["input"])

    # loads with local common-mode feedback
    block.mos("ota_ld_p", "nfet", "ota_dp", "ota_cm", "VSS", "VSS", **size["load"])
    block.mos("ota_ld_n", "nfet", "ota_dn", "ota_cm", "VSS", "VSS", **size["load"])
    block.resistor("ota_rcm_p", "ota_dp", "ota_cm", **size["cm_resistor"])
    block.resistor("ota_rcm_n", "ota_dn", "ota_cm", **size["cm_resistor"])

    # output mirrors
    block.mos("ota_mo_p", "nfet", "ota_fold", "ota_dp", "VSS", "VSS", **size["out_n"])
    block.mos("ota_mo_n", "nfet", "ota_kn", "ota_dn", "VSS", "VSS", **size["out_n"])
    block.mos("ota_fold_d", "pfet", "ota_fold", "ota_fold", "VDD", "VDD", **size["out_p"])
    block.mos("ota_fold_o", "pfet", "ota_kp", "ota_fold", "VDD", "VDD", **size["out_p"])

    # Cascodes into the output gates. Their sources take the compensation current, and a standing
    # current raises their transconductance, which damps the output poles without the load.
    block.mos("ota_cas_n", "nfet", "gn", "ota_vcn", "ota_kn", "VSS", **size["cascode_n"])
    block.mos("ota_cas_p", "pfet", "gp", "ota_vcp", "ota_kp", "VDD", **size["cascode_p"])
    block.mos("ota_stand_n", "nfet", "ota_kn", "ota_refn", "VSS", "VSS", **scaled(unit_n, size["stand_units"]))
    block.mos("ota_stand_p", "pfet", "ota_kp", "ota_refp", "VDD", "VDD", **scaled(unit_p, size["stand_units"]))

    # Derive both standing currents from one reference current, through wide-swing diodes whose drains
    # sit where the cascodes' sources do. Any difference between them flows into the output gates and
    # appears as input offset (1.3 mV at ff and -1.6 mV at fs with separate references).
    block.mos("ota_refn_src", "pfet", "ota_refn", "bias_p", "VDD", "VDD", **unit_p)
    block.mos("ota_refn_cas", "nfet", "ota_refn", "ota_vcn", "ota_refn_k", "VSS", **size["reference_cascode"])
    block.mos("ota_refn_d", "nfet", "ota_refn_k", "ota_refn", "VSS", "VSS", **unit_n)
    block.mos("ota_refp_sink", "nfet", "ota_refp_x", "ota_refn", "VSS", "VSS", **unit_n)
    block.mos("ota_refp_ncas", "nfet", "ota_refp", "ota_vcn", "ota_refp_x", "VSS", **size["reference_cascode"])
    block.mos("ota_refp_cas", "pfet", "ota_refp", "ota_vcp", "ota_refp_k", "VDD", **size["reference_cascode"])
    block.mos("ota_refp_d", "pfet", "ota_refp_k", "ota_refp", "VDD", "VDD", **unit_p)

    # cascode gate voltages
    block.mos("ota_vcn_src", "pfet", "ota_vcn", "bias_p", "VDD", "VDD", **unit_p)
    block.mos("ota_vcn_d", "nfet", "ota_vcn", "ota_vcn", "VSS", "VSS", **size["cascode_bias_n"])
    block.mos("ota_vcp_src", "nfet", "ota_vcp", "bias_n", "VSS", "VSS", **unit_n)
    block.mos("ota_vcp_d", "pfet", "ota_vcp", "ota_vcp", "VDD", "VDD", **size["cascode_bias_p"])


def slew_enhancement(block, size):
    """Detector pair whose threshold sinks keep it off in small signal, driving both cascodes' sources.

    A rising edge sinks current from ota_kn and a falling edge sources it into ota_kp. Both add to the
    current through the cascodes, so neither cascode is starved while the capacitors slew.
    """
    unit_n, unit_p = size["unit_n"], size["unit_p"]
    block.mos("se_tail", "pfet", "se_tail", "bias_p", "VDD", "VDD", **scaled(unit_p, size["tail_units"]))
    block.mos("se_in_a", "pfet", "se_da", "VIN", "se_tail", "VDD", **size["input"])
    block.mos("se_in_b", "pfet", "se_db", "fb", "se_tail", "VDD", **size["input"])

    # threshold sinks from the PMOS-fed reference, so the threshold tracks the tail
    block.mos("se_sink_a", "nfet", "se_da", "ota_refn", "VSS", "VSS", **scaled(unit_n, size["sink_units"]))
    block.mos("se_sink_b", "nfet", "se_db", "ota_refn", "VSS", "VSS", **scaled(unit_n, size["sink_units"]))
    block.mos("se_diode_a", "nfet", "se_da", "se_da", "VSS", "VSS", **size["diode"])
    block.mos("se_diode_b", "nfet", "se_db", "se_db", "VSS", "VSS", **size["diode"])

    # outputs: rising edge into the NMOS cascode's source, falling edge through a fold into the PMOS one
    block.mos("se_rise", "nfet", "ota_kn", "se_db", "VSS", "VSS", **size["rise"])
    block.mos("se_fold", "nfet", "se_fold", "se_da", "VSS", "VSS", **size["fold"])
    block.mos("se_fold_d", "pfet", "se_fold", "se_fold", "VDD", "VDD", **size["fold_diode"])
    block.mos("se_fall", "pfet", "ota_kp", "se_fold", "VDD", "VDD", **size["fall"])


def class_ab(block, size):
    """Floating class-AB control between the output gates, biased by stacked diodes."""
    block.mos("ab_fp", "pfet", "gn", "ab_p", "gp", "VDD", **size["float_p"])
    block.mos("ab_fn", "nfet", "gp", "ab_n", "gn", "VSS", **size["float_n"])

    # high-side stack: output PMOS copy, then floating PMOS copy
    block.mos("ab_sp1", "pfet", "ab_p1", "ab_p1", "VDD", "VDD", **size["stack_p1"])
    block.mos("ab_sp2", "pfet", "ab_p", "ab_p", "ab_p1", "VDD", **size["stack_p2"])
    block.mos("ab_sp_sink", "nfet", "ab_p", "bias_n", "VSS", "VSS", **size["stack_sink"])

    # low-side stack
    block.mos("ab_sn_src", "pfet", "ab_n", "bias_p", "VDD", "VDD", **size["stack_source"])
    block.mos("ab_sn2", "nfet", "ab_n", "ab_n", "ab_n1", "VSS", **size["stack_n2"])
    block.mos("ab_sn1", "nfet", "ab_n1", "ab_n1", "VSS", "VSS", **size["stack_n1"])


def output_stage(block, size):
    """Output PMOS and NMOS with their 1:N replicas, as drawn in out_pmos and out_nmos."""
    ratio = size["sense_ratio"]
    for kind, gate, rail, part in (("pfet", "gp", "VDD", size["pmos"]), ("nfet", "gn", "VSS", size["nmos"])):
        prefix = "out_" + kind[0]
        fingers = part["fingers"]
        if fingers % ratio:
            raise DrawError(f"{prefix}: {fingers} fingers do not split 1:{ratio}")
        finger = {"width": part["width"], "length": part["length"]}
        block.mos(prefix + "_main", kind, "VOUT", gate, rail, rail, fingers=fingers, **finger)
        block.mos(prefix + "_replica", kind, "sns_x", gate, rail, rail, fingers=fingers // ratio, **finger)
        block.mos(prefix + "_dummy", kind, rail, rail, rail, rail, fingers=2, **finger)


def compensation(block, size):
    """Indirect compensation: capacitors from VOUT to the sources of the OTA's output cascodes."""
    for side in ("p", "n"):
        block.capacitor("cc_" + side, "ota_k" + side, "VOUT", **size["capacitor"])


def sense(block, size):
    """VDS-matching amplifier, pass NMOS and sense resistor."""
    block.mos("sns_pass", "nfet", "sns_x", "SNS_GATE", "ISNS", "VSS", **size["pass"])
    block.resistor("sns_r", "ISNS", "ISNS_RTN", **size["resistor"])
    block.capacitor("sns_cm", "sns_cz", "sns_x", **size["miller"])
    block.resistor("sns_rz", "sns_cz", "SNS_GATE", **size["nulling"])

    # Tie the replica drains to VOUT through a resistor. It carries only the loop's offset
    # current, and it damps the sense loop where the pass device carries microamperes, which a
    # switcher that supplies nearly all the load current leaves it.
    block.resistor("sns_rd", "sns_x", "VOUT", **size["damping"])

    # complementary input pairs: replica drain on the a side, VOUT on the b side
    unit_p, unit_n = size["unit_p"], size["unit_n"]
    block.mos("sa_tail_p", "pfet", "sa_tp", "bias_p", "VDD", "VDD", **scaled(unit_p, size["tail_units"]))
    block.mos("sa_in_pa", "pfet", "sa_ba", "sns_x", "sa_tp", "VDD", **size["input_p"])
    block.mos("sa_in_pb", "pfet", "sa_bb", "VOUT", "sa_tp", "VDD", **size["input_p"])
    block.mos("sa_tail_n", "nfet", "sa_tn", "bias_n", "VSS", "VSS", **scaled(unit_n, size["tail_units"]))
    block.mos("sa_in_na", "nfet", "sa_ta", "sns_x", "sa_tn", "VSS", **size["input_n"])
    block.mos("sa_in_nb", "nfet", "sa_tb", "VOUT", "sa_tn", "VSS", **size["input_n"])

    # folded-cascode summing stage
    block.mos("sa_top_a", "pfet", "sa_ta", "bias_p", "VDD", "VDD", **size["top"])
    block.mos("sa_top_b", "pfet", "sa_tb", "bias_p", "VDD", "VDD", **size["top"])
    block.mos("sa_cp_a", "pfet", "sa_oa", "sa_vcp", "sa_ta", "VDD", **size["cascode_p"])
    block.mos("sa_cp_b", "pfet", "SNS_DRV", "sa_vcp", "sa_tb", "VDD", **size["cascode_p"])
    block.mos("sa_cn_a", "nfet", "sa_oa", "sa_vcn", "sa_ba", "VSS", **size["cascode_n"])
    block.mos("sa_cn_b", "nfet", "SNS_DRV", "sa_vcn", "sa_bb", "VSS", **size["cascode_n"])
    block.mos("sa_bot_a", "nfet", "sa_ba", "sa_oa", "VSS", "VSS", **size["bottom"])
    block.mos("sa_bot_b", "nfet", "sa_bb", "sa_oa", "VSS", "VSS", **size["bottom"])

    # cascode gate voltages
    block.mos("sa_vcp_src", "nfet", "sa_vcp", "bias_n", "VSS", "VSS", **unit_n)
    block.mos("sa_vcp_d", "pfet", "sa_vcp", "sa_vcp", "VDD", "VDD", **size["cascode_bias_p"])
    block.mos("sa_vcn_src", "pfet", "sa_vcn", "bias_p", "VDD", "VDD", **unit_p)
    block.mos("sa_vcn_d", "nfet", "sa_vcn", "sa_vcn", "VSS", "VSS", **size["cascode_bias_n"])


def feedback(block, size):
    """Divider of equal high-resistance poly units, R_f = 2 R_g."""
    top, bottom = size["top_units"], size["bottom_units"]
    nets = ["VFB"] + [f"fb_t{index}" for index in range(1, top)] + ["fb"]
    nets += [f"fb_b{index}" for index in range(1, bottom)] + ["VSS"]
    for index in range(top + bottom):
        block.resistor(f"fb_r{index}", nets[index], nets[index + 1], **size["unit"])


def scaled(size, units):
    result = dict(size)
    result["fingers"] = size.get("fingers", 1) * units
    return result
