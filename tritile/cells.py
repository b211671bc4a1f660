"""Cells that the build writes"""

from .blocks.linear_amp import divider_pattern, linear_amp
from .cell import DrawError
from .primitives import array, diff_pair, guard_ring, mirror, mos

# Edge sizes of the primitives, each drawn and signed off with the library.  The widest fingers are the
# last that the latch-up distance allows in a row of 40, and the 20 um mirror carries the most current that
# the current-density rule allows its shared drain stripes (0.51 mA each). With butted source taps a finger
# may be as wide as the models allow (100 um), for the NMOS as for the PMOS.
EDGES = [
    ("nmos_w0p42_l0p5_f1", lambda: mos("nfet", 0.42, 0.5, 1)),
    ("pmos_w0p42_l0p5_f1", lambda: mos("pfet", 0.42, 0.5, 1)),
    ("pmos_w0p42_l0p5_f1_double", lambda: mos("pfet", 0.42, 0.5, 1, double=True)),
    ("nmos_w0p425_l0p505_f2", lambda: mos("nfet", 0.425, 0.505, 2)),
    ("pmos_w0p425_l0p505_f2", lambda: mos("pfet", 0.425, 0.505, 2)),
    ("nmos_w2_l2p335_f3", lambda: mos("nfet", 2, 2.335, 3)),
    ("pmos_w3_l3p535_f5", lambda: mos("pfet", 3, 3.535, 5)),
    ("pmos_w3_l3p535_f5_double", lambda: mos("pfet", 3, 3.535, 5, double=True)),
    ("pmos_w5_l4_f2", lambda: mos("pfet", 5, 4, 2)),
    ("nmos_w5_l8_f2", lambda: mos("nfet", 5, 8, 2)),
    ("nmos_w2_l20_f1", lambda: mos("nfet", 2, 20, 1)),
    ("pmos_w2_l20_f2", lambda: mos("pfet", 2, 20, 2)),
    ("nmos_w27p39_l0p5_f40", lambda: mos("nfet", 27.39, 0.5, 40)),
    ("pmos_w27p39_l0p5_f40", lambda: mos("pfet", 27.39, 0.5, 40)),
    ("nmirror_w2_l1_f3_r3_2", lambda: guard_ring(mirror("nfet", 2, 1, 3, [3, 2], ["D", "DS"]), "p")),
    ("pmirror_w20_l0p5_f8_r4_1",
     lambda: guard_ring(mirror("pfet", 20, 0.5, 8, [4, 1], ["D", "DS"], currents=2.203), "n", double=True)),
    ("narray_w0p42_l2p335_aba", lambda: guard_ring(array("nfet", 0.42, 2.335, "ABA", {"A": "D", "B": "E"}), "p")),
    ("parray_w2_l0p5_abba_rows2",
     lambda: guard_ring(array("pfet", 2, 0.5, "ABBA", {"A": "D", "B": "E"}, rows=2, name="parray_w2_l0p5_abba_rows2"),
                        "n")),
    ("npair_w0p42_l0p5_f2", lambda: diff_pair("nfet", 0.42, 0.5, 2)),
    ("pmos_w100_l0p5_f2_butted", lambda: mos("pfet", 100, 0.5, 2, butted=True)),
    ("nmos_w100_l0p5_f2_butted", lambda: mos("nfet", 100, 0.5, 2, butted=True)),
]


def catalogue():
    """Every cell of the build, by name. The linear amplifier's cells are drawn with its description, the
    others only when their entry is called."""
    block = linear_amp()
    cells = {"linear_amp": lambda: block}
    for cell in block.cells.values():
        cells[cell.name] = lambda cell=cell: cell
    others = {
        "narray_w5_l0p5_aba": lambda: guard_ring(array("nfet", 5, 0.5, "ABA", {"A": "D", "B": "E"}), "p"),
        "parray_w5_l0p5_abba": lambda: guard_ring(array("pfet", 5, 0.5, "ABBA", {"A": "D", "B": "E"}), "n"),
    }
    for kind in ("pfet", "nfet"):
        for fingers in (1, 7, 40):
            others[f"{kind[0]}mos_w5_l0p5_f{fingers}"] = lambda kind=kind, fingers=fingers: mos(kind, 5, 0.5, fingers)
    others.update(EDGES)

    # refuse a name that the block's cells already use
    for name, draw in others.items():
        if name in cells:
            raise DrawError(f"two cells of the build are named {name}")
        cells[name] = draw
    return cells
