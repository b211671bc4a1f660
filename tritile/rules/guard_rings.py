"""Guard-ring rule"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from ..tech import DEVICES, LAYERS

MESSAGE = "guard ring missing"


class RuleError(Exception):
    """A layout that the rule cannot judge."""


def read(path):
    """Top cell name of a GDS and a function that returns one layer of it, flattened and merged."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]

    def region(layer):
        index = layout.find_layer(*LAYERS[layer])
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()
    return top.name, region


def check_layout(name, region):
    """Every device of one cell with no closed, contacted tap ring of its own type around it, one line each."""
    diff, tap, poly, licon = region("diff"), region("tap"), region("poly"), region("licon")
    nwell, psdm, nsdm = region("nwell"), region("psdm"), region("nsdm")

    # rings: p+ taps outside the n-well for NMOS, n+ taps in it for PMOS, each with a contact
    rings = {"nfet": ((tap & psdm) - nwell).merged(), "pfet": ((tap & nsdm) & nwell).merged()}
    enclosures = {kind: ring.interacting(licon).holes() for kind, ring in rings.items()}

    faults = []
    for island in diff.interacting(poly & diff).each():
        device = db.Region(island)
        # an implant counts where it covers the diffusion, not where it only abuts it at a butted tap
        kinds = [kind for kind, implant in (("pfet", psdm), ("nfet", nsdm)) if not (device & implant).is_empty()]
        box = island.bbox()
        where = f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) um"
        if len(kinds) != 1:
            raise RuleError(f"{name}: the device diffusion at {where} has {len(kinds)} source and drain implants")
        kind = kinds[0]
        if not (device - enclosures[kind]).is_empty():
            faults.append(f"{name}: {DEVICES[kind]} at {where}: {MESSAGE}")
    return faults


def check(paths):
    """Check every GDS; return the faults and the number of cells read."""
    if not paths:
        raise RuleError("no GDS to check")
    faults = []
    for path in paths:
        faults += check_layout(*read(path))
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="guard-check", description="every device in a closed, contacted tap ring")
    parser.add_argument("gds", nargs="*")
    arguments = parser.parse_args(argv)
    try:
        faults = check(arguments.gds)
    except RuleError as error:
        print(f"guard-check: {error}", file=sys.stderr)
        return 2
    for fault in faults:
        print(fault)
    if faults:
        print(f"guard-check: {len(faults)} devices without a guard ring in {len(arguments.gds)} cells")
        return 1
    print(f"guard-check: every device of {len(arguments.gds)} cells is in its guard ring")
    return 0


if __name__ == "__main__":
    sys.exit(main())
