"""Schematic-only blocks"""

import math
import os
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import tech
from .cell import DrawError

RESISTORS = {
    "high_po": ("sky130_fd_pr__res_high_po", True),
}
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"

# Model range of the thick-oxide devices, in um
FINGER_WIDTH = (0.42, 100.0)
LENGTH_MIN = 0.5


@dataclass
class Element:
    name: str
    line: str


class Schematic:
    """A flat netlist of kit devices, written as one subcircuit."""

    def __init__(self, name, ports):
        self.name = name
        self.ports = list(ports)
        self.elements = []
        self.nets = set()

    def add(self, name, line, nets):
        if any(element.name.lower() == name.lower() for element in self.elements):
            raise DrawError(f"{self.name}: element {name} appears twice")
        self.nets.update(nets)
        self.elements.append(Element(name, line))

    def size(self, name, label, value):
        """A size in um: finite, positive and on the grid."""
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DrawError(f"{self.name}.{name}: {label} = {value!r} must be a positive number of um")
        try:
            tech.nm(value)
        except ValueError as error:
            raise DrawError(f"{self.name}.{name}: {label} {error}") from None
        return value

    def count(self, name, label, value):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise DrawError(f"{self.name}.{name}: {label} = {value!r} must be a whole number of at least 1")
        return value

    def mos(self, name, kind, drain, gate, source, bulk, width, length, fingers=1):
        if kind not in tech.DEVICES:
            raise DrawError(f"{self.name}.{name}: unknown device {kind}")
        self.size(name, "width", width)
        self.size(name, "length", length)
        self.count(name, "fingers", fingers)
        if not FINGER_WIDTH[0] <= width <= FINGER_WIDTH[1]:
            raise DrawError(f"{self.name}.{name}: finger width {width} um is outside the model's "
                            f"{FINGER_WIDTH[0]} to {FINGER_WIDTH[1]} um")
        if length < LENGTH_MIN:
            raise DrawError(f"{self.name}.{name}: length {length} um is under {LENGTH_MIN} um")
        line = (f"X{name} {drain} {gate} {source} {bulk} {tech.DEVICES[kind]} "
                f"W={width:g} L={length:g} nf=1 m={fingers} mult={fingers}")
        self.add(name, line, (drain, gate, source, bulk))

    def resistor(self, name, first, second, model, width, length, parallel=1):
        if model not in RESISTORS:
            raise DrawError(f"{self.name}.{name}: unknown resistor {model}")
        self.size(name, "width", width)
        self.size(name, "length", length)
        self.count(name, "parallel", parallel)
        device, has_body = RESISTORS[model]
        body = " VSS" if has_body else ""
        line = (f"X{name} {first} {second}{body} {device} w={width:g} l={length:g} "
                f"m={parallel} mult={parallel}")
        self.add(name, line, (first, second))

    def capacitor(self, name, top, bottom, width, length, units=1):
        self.size(name, "width", width)
        self.size(name, "length", length)
        self.count(name, "units", units)
        line = f"X{name} {top} {bottom} {CAPACITOR} w={width:g} l={length:g} m={units} mult={units}"
        self.add(name, line, (top, bottom))

    def check(self):
        missing = [port for port in self.ports if port not in self.nets]
        if missing:
            raise DrawError(f"{self.name}: ports {missing} reach no device")

    def spice(self):
        self.check()
        lines = [f"* {self.name}, written by tritile from its description",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [element.line for element in self.elements]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def write(self, root):
        """Write the schematic netlist under root, whole or not at all."""
        text = self.spice()
        target = Path(root) / "netlist" / f"{self.name}.spice"
        target.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(prefix=f".{target.name}.", dir=target.parent)
        try:
            with os.fdopen(handle, "w") as stream:
                stream.write(text)
            os.replace(temporary, target)
        finally:
            if os.path.exists(temporary):
                os.unlink(temporary)
        return {"netlist": target}
