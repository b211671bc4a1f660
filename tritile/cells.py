"""Cells that the build writes"""

from .blocks.linear_amp import linear_amp
from .cell import Cell, DrawError
from .primitives import array, diff_pair, guard_ring, mirror, mos
from .passive import mim_cap, resistor
from .wire import wire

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
    ("nmirror_w2_l1_f3_r3_2",
     lambda: guard_ring(mirror("nfet", 2, 1, 3, [3, 2], ["D", "DS"]), "p", name="nmirror_w2_l1_f3_r3_2")),
    ("pmirror_w20_l0p5_f8_r4_1",
     lambda: guard_ring(mirror("pfet", 20, 0.5, 8, [4, 1], ["D", "DS"], currents=2.203), "n", double=True,
                        name="pmirror_w20_l0p5_f8_r4_1")),
    ("narray_w0p42_l2p335_aba",
     lambda: guard_ring(array("nfet", 0.42, 2.335, "ABA", {"A": "D", "B": "E"}), "p", name="narray_w0p42_l2p335_aba")),
    ("parray_w2_l0p5_abba_rows2",
     lambda: guard_ring(array("pfet", 2, 0.5, "ABBA", {"A": "D", "B": "E"}, rows=2), "n",
                        name="parray_w2_l0p5_abba_rows2")),
    ("npair_w0p42_l0p5_f2", lambda: diff_pair("nfet", 0.42, 0.5, 2)),
    ("pmos_w100_l0p5_f2_butted", lambda: mos("pfet", 100, 0.5, 2, butted=True)),
    ("nmos_w100_l0p5_f2_butted", lambda: mos("nfet", 100, 0.5, 2, butted=True)),
]

# Passive cells at the three sizes where a sweep of random sizes through DRC and LVS once failed: MIM units
# of an odd count of grid steps, 0.35 um resistor bodies, and two resistors sharing a middle net that has
# heads on both sides of the row
PASSIVE_EDGES = [
    ("mim_w5p865_l5p865_3x1", lambda: mim_cap(5.865, 5.865, 3, 1, name="mim_w5p865_l5p865_3x1")),
    ("res_w0p35_l3p22_a6_parallel",
     lambda: resistor(0.35, 3.22, "AAAAAA", {"A": ("P", "N")}, connection="parallel",
                      name="res_w0p35_l3p22_a6_parallel")),
    ("res_w0p69_l3_babaabbab_parallel",
     lambda: resistor(0.69, 3, "BABAABBAB", {"A": ("X", "M"), "B": ("M", "Y")}, connection="parallel",
                      name="res_w0p69_l3_babaabbab_parallel")),
]


def placed_pair():
    """Two placed NMOS cells, the second mirrored, sharing gate, source and ring through wires drawn
    between their pins, with a drain each."""
    device = mos("nfet", 0.42, 0.5, 1)
    cell = Cell("nmos_pair_placed", ["D1", "D2", "G", "S", "B"])
    left = cell.place(device, "left", nets={"D": "D1", "G": "G", "S": "S", "B": "B"})
    right = cell.place(device, "right", at=(left.bbox().x1 + PLACED_GAP, 0), orient="MY",
                       nets={"D": "D2", "G": "G", "S": "S", "B": "B"})

    # join the gate straps, the source straps and the facing sides of the rings
    wire(cell, left.pin("G"), right.pin("G"), "met3", 500)
    wire(cell, left.pin("S"), right.pin("S"), "met4", 1000)
    sides = [max(left.pins, key=lambda pin: (pin.net == "B", pin.box.x0)),
             min(right.pins, key=lambda pin: (pin.net != "B", pin.box.x1))]
    wire(cell, sides[0], sides[1], "met1", 410)

    # label the ports in the top cell
    for net, pin in (("D1", left.pin("D")), ("D2", right.pin("D")), ("G", left.pin("G")), ("S", left.pin("S")),
                     ("B", sides[0])):
        cell.pin(net, pin.layer, pin.box)
    cell.use("B", "GROUND")
    return cell


# a placed and wired cell, signed off so that hierarchy reaches Magic and netgen as the block's will
PLACED_GAP = 2000
PLACED_EDGES = [("nmos_pair_placed", placed_pair)]


def catalogue():
    """Every cell of the build, by name. The linear amplifier's cells are drawn with its description, the
    others only when their entry is called."""
    block = linear_amp()
    cells = {"linear_amp": lambda: block}
    for cell in block.cells:
        cells[cell.name] = lambda cell=cell: cell
    others = {
        "narray_w5_l0p5_aba": lambda: guard_ring(array("nfet", 5, 0.5, "ABA", {"A": "D", "B": "E"}), "p",
                                                 name="narray_w5_l0p5_aba"),
        "parray_w5_l0p5_abba": lambda: guard_ring(array("pfet", 5, 0.5, "ABBA", {"A": "D", "B": "E"}), "n",
                                                  name="parray_w5_l0p5_abba"),
    }
    for kind in ("pfet", "nfet"):
        for fingers in (1, 7, 40):
            others[f"{kind[0]}mos_w5_l0p5_f{fingers}"] = lambda kind=kind, fingers=fingers: mos(kind, 5, 0.5, fingers)
    others.update(EDGES)
    others.update(PASSIVE_EDGES)
    others.update(PLACED_EDGES)

    # refuse a name that the block's cells already use
    for name, draw in others.items():
        if name in cells:
            raise DrawError(f"two cells of the build are named {name}")
        cells[name] = draw
    return cells
