"""Blocks of cells and devices"""

import math
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from . import tech
from .cell import NAME, Cell, DrawError, hierarchy, port_nets, write_files


class Instance(NamedTuple):
    name: str
    cell: Cell
    nets: dict


@dataclass
class Device:
    """A transistor that has no cell of its own yet."""
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float
    fingers: int

    def line(self):
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {tech.DEVICES[self.kind]} "
                f"W={self.width:g} L={self.length:g} nf=1 m={self.fingers} mult={self.fingers}")


class Block:
    """Instances of drawn cells and loose devices on the nets of one block, written as a hierarchical
    netlist."""

    def __init__(self, name, ports, power=(), ground=()):
        self.name = self.legal("block", name)
        self.ports = [self.legal("port", port) for port in ports]
        if len({port.lower() for port in self.ports}) != len(self.ports):
            raise DrawError(f"{self.name}: ports {self.ports} repeat")
        self.uses = {port: "POWER" for port in power} | {port: "GROUND" for port in ground}
        strays = [port for port in self.uses if port not in self.ports]
        if strays or set(power) & set(ground):
            raise DrawError(f"{self.name}: supplies {strays or sorted(set(power) & set(ground))} are not ports, "
                            "or are both power and ground")
        self.parts = []
        self.nets = {port.lower(): port for port in self.ports}
        self.used = set()

    def legal(self, label, name):
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise DrawError(f"{getattr(self, 'name', name)}: {label} {name!r} is not a SPICE name "
                            "(a letter, then letters, digits or _)")
        # ngspice joins a node named gnd to its ground, node 0
        if name.lower() == "gnd":
            raise DrawError(f"{getattr(self, 'name', name)}: {label} {name} is ground to ngspice")
        return name

    def claim(self, name):
        self.legal("part", name)
        if any(part.name.lower() == name.lower() for part in self.parts):
            raise DrawError(f"{self.name}: part {name} appears twice")

    def join(self, part, nets):
        """Take the nets of a new part, refusing any two that SPICE would take for one node."""
        names = dict(self.nets)
        for net in nets:
            self.legal(f"net of {part}", net)
            known = names.setdefault(net.lower(), net)
            if known != net:
                raise DrawError(f"{self.name}.{part}: nets {known} and {net} are one node to SPICE")
        self.nets = names
        self.used.update(nets)

    # parts
    def cell(self, name, cell, nets):
        """An instance of a drawn cell, with the net of the block on every port of the cell."""
        self.claim(name)
        if not isinstance(cell, Cell):
            raise DrawError(f"{self.name}.{name}: {cell!r} is not a cell")
        self.legal(f"cell of {name}", cell.name)
        if cell.name.lower() == self.name.lower():
            raise DrawError(f"{self.name}.{name}: cell {cell.name} has the block's own name")
        ordered = port_nets(self.name, name, cell, nets)
        self.join(name, ordered.values())
        self.parts.append(Instance(name, cell, ordered))

    def mos(self, name, kind, drain, gate, source, bulk, width, length, fingers=1):
        """A loose transistor of the kit, fingers of width by length um."""
        self.claim(name)
        if kind not in tech.DEVICES:
            raise DrawError(f"{self.name}.{name}: unknown device {kind}")
        self.size(name, "width", width)
        self.size(name, "length", length)
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise DrawError(f"{self.name}.{name}: fingers = {fingers!r} must be a whole number of at least 1")
        low, high = tech.MODEL_WIDTH
        if not low <= tech.nm(width) <= high:
            raise DrawError(f"{self.name}.{name}: finger width {width} um is outside the model's "
                            f"{low / 1000:g} to {high / 1000:g} um")
        if tech.nm(length) < tech.MODEL_LENGTH[0]:
            raise DrawError(f"{self.name}.{name}: length {length} um is under {tech.MODEL_LENGTH[0] / 1000:g} um")
        self.join(name, (drain, gate, source, bulk))
        self.parts.append(Device(name, kind, drain, gate, source, bulk, width, length, fingers))

    def size(self, name, label, value):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DrawError(f"{self.name}.{name}: {label} = {value!r} must be a positive number of um")
        try:
            tech.nm(value)
        except ValueError as error:
            raise DrawError(f"{self.name}.{name}: {label} {error}") from None

    @property
    def instances(self):
        return [part for part in self.parts if isinstance(part, Instance)]

    @property
    def devices(self):
        return [part for part in self.parts if isinstance(part, Device)]

    # netlist
    def check(self):
        missing = [port for port in self.ports if port not in self.used]
        if missing:
            raise DrawError(f"{self.name}: ports {missing} reach no device")

    @property
    def cells(self):
        """Every cell that the instances hold, children before parents, each once; two different drawings
        under one name are refused by name."""
        return hierarchy(part.cell for part in self.instances)

    def spice(self):
        """Each cell's own subcircuit once, then the block's."""
        self.check()
        lines = [f"* {self.name}, written by tritile from its description", ""]
        for cell in self.cells:
            lines += cell.spice_lines() + [""]
        lines.append(f".subckt {self.name} {' '.join(self.ports)}")
        for part in self.parts:
            if isinstance(part, Instance):
                lines.append(f"X{part.name} {' '.join(part.nets.values())} {part.cell.name}")
            else:
                lines.append(part.line())
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def layout(self, places):
        """The block's cell with every instance placed, places giving each instance's (x, y, orientation) in
        nm, ready for its wiring and pins. Refused while a device has no cell of its own."""
        self.check()
        loose = [device.name for device in self.devices]
        if loose:
            raise DrawError(f"{self.name}: {len(loose)} devices have no cell yet ({', '.join(loose[:5])}"
                            f"{', ...' if len(loose) > 5 else ''}), so the block cannot be laid out")
        names = [part.name for part in self.instances]
        missing = [name for name in names if name not in places]
        unknown = [name for name in places if name not in names]
        if missing or unknown:
            raise DrawError(f"{self.name}: " + (f"instances {missing} have no place" if missing
                                                else f"places name no instance {unknown}"))
        cell = Cell(self.name, list(self.ports))
        for port, use in self.uses.items():
            cell.use(port, use)
        for part in self.instances:
            x, y, orient = places[part.name]
            cell.place(part.cell, part.name, at=(x, y), orient=orient, nets=part.nets)
        return cell

    def write(self, root):
        """Write the netlist under root, whole or not at all."""
        return write_files({"netlist": (Path(root) / "netlist" / f"{self.name}.spice", self.spice())})
