"""Guard-ring rule"""

import sys

import klayout.db as db

from ..tech import DEVICES
from . import RuleError, command, read

MESSAGE = "guard ring missing"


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
    def judge(paths):
        faults = check(paths)
        if faults:
            return faults, f"{len(faults)} devices without a guard ring in {len(paths)} cells"
        return faults, f"every device of {len(paths)} cells is in its guard ring"
    return command("guard-check", "every device in a closed, contacted tap ring", argv, judge)


if __name__ == "__main__":
    sys.exit(main())
