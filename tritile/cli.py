"""Command line"""

import argparse
import sys

from .cell import DrawError


def build(arguments):
    from .cells import catalogue
    cells = catalogue()
    chosen = arguments.cells or sorted(cells)
    for name in chosen:
        if name not in cells:
            raise DrawError(f"no cell named {name}")
    for name in chosen:
        cell = cells[name]()
        if cell.name != name:
            raise DrawError(f"catalogue entry {name} draws a cell named {cell.name}")
        targets = cell.write(arguments.out)
        print(f"built {name}: {', '.join(str(path) for path in targets.values())}")


def listing(arguments):
    from .cells import catalogue
    for name in sorted(catalogue()):
        print(name)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tritile")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write GDS, SPICE and LEF of every cell")
    command.add_argument("cells", nargs="*")
    command.add_argument("--out", default="build")
    command.set_defaults(run=build)
    command = commands.add_parser("list", help="name every cell of the build")
    command.set_defaults(run=listing)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except DrawError as error:
        print(f"tritile: {error}", file=sys.stderr)
        return 1
    return 0
