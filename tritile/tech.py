"""SKY130 technology data"""

GRID_NM = 5

# GDS layer and datatype, from the KLayout layer map sky130A.map
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "polyres": (66, 13),
    "rpm": (86, 20),
    "capm": (89, 44),
}
LABEL_DATATYPE = 5
PIN_DATATYPE = 16
METALS = ["li", "met1", "met2", "met3", "met4"]
LEF_NAMES = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}

DEVICES = {
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
}


# Finger sizes that the kit's thick-oxide models cover (their bins' wmin, wmax, lmin and lmax), in nm
MODEL_WIDTH = (420, 100000)
MODEL_LENGTH = (500, 100000)

# Latch-up rules LU.2 and LU.3: every diffusion within 15 um of the centre of a contact on a tap
LATCHUP_REACH = 15000


def nm(um):
    """Return a length in um as integer nm on the 5 nm grid, or fail."""
    value = round(um * 1000)
    if abs(value - um * 1000) > 1e-6 or value % GRID_NM:
        raise ValueError(f"{um} um is off the {GRID_NM} nm grid")
    return value


def up(value_nm):
    """Round a length in nm up to the grid."""
    return -(-value_nm // GRID_NM) * GRID_NM


# Rules used, in nm, each with its rule name in the kit's decks
class Rule:
    mv_diff_space = 300            # difftap.15a
    nwell_over_mv = 330            # difftap.17, difftap.19
    poly_over_gate = 130           # poly.8
    licon = 170                    # licon.1
    licon_space = 170              # licon.2
    licon_to_gate = 55             # licon.11
    diff_over_licon = 60           # licon.5a
    tap_over_licon = 120           # licon.7
    poly_over_licon = 80           # licon.8a
    npc_over_licon = 100           # licon.15
    li_over_licon = 80             # li.5
    mcon = 170                     # ct.1
    mcon_space = 190               # ct.2
    met1_over_mcon = 60            # m1.5
    via = {"via1": 150, "via2": 200, "via3": 200}                        # via.1a via2.1a via3.1
    via_space = {"via1": 170, "via2": 200, "via3": 200}                  # via.2 via2.2 via3.2
    # Enclosure on every side, below and above; the project draws 85 nm of metal 3 over via2 where m3.4 asks 65
    via_enclosure = {
        "via1": (85, 85),          # via.5a, m2.5
        "via2": (85, 85),          # via2.5, m3.4
        "via3": (90, 65),          # via3.5, m4.3
    }
    implant_over_diff = 125        # nsd.5a, psd.5a
    butted_tap = 400               # difftap.5, implant width of a tap between two diffusions
    butted_tap_to_gate = 300       # poly.6
    tap_contact_to_diff = 60       # licon.5b, a tap's contact to the diffusion butted to it
    hvntm_over_ndiff = 185         # hvntm.3
    hvi_over_difftap = 180         # diff/tap.22, hvdifftap.22 in the kit's full KLayout deck

    # metals, from the kit's KLayout deck and Magic technology file (area in nm2)
    metal_width = {"li": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300}
    metal_width_rule = {"li": "li.1", "met1": "m1.1", "met2": "m2.1", "met3": "m3.1", "met4": "m4.1"}
    metal_space = {"li": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300}         # li.3 m1.2 m2.2 m3.2 m4.2
    metal_area = {"li": 56100, "met1": 83000, "met2": 67600, "met3": 240000, "met4": 240000}
    metal_area_rule = {"li": "li.6", "met1": "m1.6", "met2": "m2.6", "met3": "m3.6", "met4": "m4.4a"}

    # Metal wider than this takes the wide spacing below; li has no such rule.
    wide_metal = 3000
    wide_metal_space = {"met1": 280, "met2": 280, "met3": 400, "met4": 400}              # m1.3ab m2.3ab m3.3cd m4.5ab

    # enclosure of a cut on every side, below and above
    cut_enclosure = {
        "mcon": (0, 30),           # ct.4, m1.4
        "via1": (55, 55),          # via.4a, m2.4
        "via2": (40, 65),          # via2.4, m3.4
        "via3": (60, 65),          # via3.4, m4.3
    }

    # Enclosure on two adjacent sides, below and above, with 0 where the kit has no such rule. The deck's
    # via2.5 message names metal 3, but its check measures metal 2, as this table does.
    cut_enclosure_adjacent = {
        "mcon": (0, 60),           # m1.5
        "via1": (85, 85),          # via.5a, m2.5
        "via2": (85, 0),           # via2.5
        "via3": (90, 0),           # via3.5
    }


# Current in a high-resistance poly resistor, in mA per um of body width. The kit on this machine gives no
# rating, so the project holds each unit to this figure, which keeps the self-heating of a unit small
# against the divider's ratio limit.
RESISTOR_MA_PER_UM = 0.1

# Current density of the project, in mA per um of width. The technology LEF of the kit's high-density
# standard-cell library allows 2.8 mA/um on metals 1 and 2 and 6.8 mA/um on metals 3 and 4 (Iavg_max at
# Tj = 90 C); the project holds wires to far less, which keeps their IR drop small against the block's rows.
CURRENT_DENSITY_MA_PER_UM = {"met1": 0.5, "met2": 0.5, "met3": 1.0, "met4": 1.0}

# DC current of one cut, in mA (Iavg_max at Tj = 90 C), from the technology LEF of the kit's high-density
# standard-cell library
CUT_CURRENT_MA = {"mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48}
