"""Rule decks of the project"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from ..tech import LAYERS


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


def command(prog, description, argv, judge):
    """Command line of a rule deck: judge(paths) gives the faults and the closing line for the GDS files named.
    Exit 2 when they cannot be judged, 1 with faults and 0 without."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("gds", nargs="*")
    arguments = parser.parse_args(argv)
    try:
        faults, summary = judge(arguments.gds)
    except RuleError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 2
    for fault in faults:
        print(fault)
    print(f"{prog}: {summary}")
    return 1 if faults else 0
