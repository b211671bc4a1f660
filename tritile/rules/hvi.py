"""Thick-oxide marking rule diff/tap.22: hvi encloses every diffusion and tap by 0.18 um

The kit's manufacturing deck, which signoff runs, has no check of this rule; the kit's full KLayout deck has it
as hvdifftap.22, in its front-end section. Every diffusion and tap of a cell here belongs to a thick-oxide device
or its ring, so each must lie inside hvi with 0.18 um of it on every side.
"""

import sys

from ..tech import Rule
from . import RuleError, command, read

RULE = "diff/tap.22"


def where(box):
    return f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f})"


def check_layout(name, region):
    """The faults of one cell: a line for diffusion or tap outside hvi and one for hvi under 0.18 um past it,
    each with its count, up to three places and, for the second, the least enclosure; no line for a cell that
    keeps the rule, and None for one with no diffusion or tap, which the rule does not judge."""
    hvi = region("hvi")
    difftap = (region("diff") + region("tap")).merged()
    if difftap.is_empty():
        return None
    outside = difftap - hvi
    pairs = list(hvi.enclosing_check(difftap, Rule.hvi_over_difftap).each())
    faults = []
    if not outside.is_empty():
        places = [where(polygon.bbox()) for polygon in outside.each()]
        faults.append(f"{name}/{RULE}: {len(places)} pieces of diffusion or tap outside hvi at "
                      f"{', '.join(places[:3])}{' and more' if len(places) > 3 else ''}")
    if pairs:
        least = min(pair.distance() for pair in pairs)
        places = [where(pair.bbox()) for pair in pairs]
        faults.append(f"{name}/{RULE}: {len(pairs)} edges of diffusion or tap enclosed by hvi under "
                      f"{Rule.hvi_over_difftap / 1000:.2f} um, the least {least / 1000:.3f} um, at "
                      f"{', '.join(places[:3])}{' and more' if len(places) > 3 else ''}")
    return faults


def check(paths):
    """Check every GDS; return the faults and the number of cells judged."""
    if not paths:
        raise RuleError("no GDS to check")
    faults, judged = [], 0
    for path in paths:
        found = check_layout(*read(path))
        if found is not None:
            judged += 1
            faults += found
    return faults, judged


def main(argv=None):
    def judge(paths):
        faults, judged = check(paths)
        if faults:
            return faults, f"{len(faults)} faults of {RULE} in {len(paths)} cells"
        return faults, (f"hvi reaches {Rule.hvi_over_difftap / 1000:.2f} um past every diffusion and tap of the "
                        f"{judged} of {len(paths)} cells that have them")
    return command("hvi-check", f"{RULE}: hvi encloses every diffusion and tap by "
                   f"{Rule.hvi_over_difftap / 1000:.2f} um", argv, judge)


if __name__ == "__main__":
    sys.exit(main())
