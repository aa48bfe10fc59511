# ----------------------------------------------------------------------
# circuit.py -- circuit descriptions and the SPICE netlister
# ----------------------------------------------------------------------

import dataclasses
import re

from . import tech
from .geometry import um

NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")


class CircuitError(ValueError):
    """A device or connection that the kit or the netlist can't take."""


def units(value, what):
    """A whole count of parallel units, 1 or more."""
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise CircuitError(f"{what} must be a whole number of 1 or more, not {value!r}")
    return value


@dataclasses.dataclass(frozen=True)
class Mos:
    name: str
    kind: str
    d: str
    g: str
    s: str
    b: str
    w: int   # nm
    l: int   # nm

    @property
    def nets(self):
        return (self.d, self.g, self.s, self.b)


@dataclasses.dataclass(frozen=True)
class Element:
    """A resistor, capacitor or bipolar transistor of the kit; sizes in nm."""

    name: str
    kind: str
    nets: tuple
    sizes: tuple   # (parameter, nm) pairs, in the kit's order


@dataclasses.dataclass(frozen=True)
class Instance:
    name: str
    circuit: "Circuit"
    nets: tuple


class Circuit:
    """Ports, kit devices and instances of other circuits; one per cell."""

    def __init__(self, name, ports, kit_name="sky130"):
        self.kit = tech.kit(kit_name)
        self.name = self._checked(name)
        self.ports = [self._checked(port) for port in ports]
        if len(set(self.ports)) != len(self.ports):
            raise CircuitError(f"{name}: a port is named twice")
        self.devices = []
        self.instances = []

    def _checked(self, name):
        if not NAME.match(name):
            raise CircuitError(f"{name!r} is not a SPICE name")
        return name

    def _unique(self, name):
        if any(item.name == name for item in [*self.devices, *self.instances]):
            raise CircuitError(f"{self.name}: {name} is used twice")
        return self._checked(name)

    def mos(self, name, kind, d, g, s, b, w, l):
        """Add a kit transistor; w and l in nm."""
        device, rules = self.kit.device(kind), self.kit.rules
        if w < rules.gate_width:
            raise CircuitError(f"{self.name}.{name}: w = {um(w):g} um is below the {um(rules.gate_width):g} um rule (difftap.2)")
        if l < device.min_length:
            raise CircuitError(f"{self.name}.{name}: l = {um(l):g} um is below {um(device.min_length):g} um for {kind}")
        if w % rules.grid or l % rules.grid:
            raise CircuitError(f"{self.name}.{name}: w and l must lie on the {rules.grid} nm grid")
        found = Mos(self._unique(name), kind, *(self._checked(net) for net in (d, g, s, b)), w, l)
        self.devices.append(found)
        return found

    def transistors(self, table):
        """Kit transistors from rows of (name, kind, d, g, s, w, l), each body on its kind's rail."""
        for name, kind, drain, gate, source, w, l in table:
            body = "VDD" if self.kit.device(kind).polarity == "p" else "VSS"
            self.mos(name, kind, drain, gate, source, body, w, l)

    def element(self, name, kind, nets, **sizes):
        """Add a kit element; nets in the kit's terminal order, sizes in nm.

        A drawer checks the sizes against the kit's rules before it calls this.
        """
        element = self.kit.element(kind)
        if len(nets) != len(element.terminals):
            raise CircuitError(f"{self.name}.{name}: {kind} has terminals {', '.join(element.terminals)}, given {len(nets)} nets")
        if set(sizes) != set(element.sizes):
            raise CircuitError(f"{self.name}.{name}: {kind} takes sizes {', '.join(element.sizes) or 'none'}, given {', '.join(sorted(sizes)) or 'none'}")
        for key, value in sizes.items():
            if not isinstance(value, int) or value <= 0 or value % self.kit.rules.grid:
                raise CircuitError(f"{self.name}.{name}: {key} = {value!r} nm is not a positive length on the {self.kit.rules.grid} nm grid")
        found = Element(self._unique(name), kind, tuple(self._checked(net) for net in nets),
                        tuple((key, sizes[key]) for key in element.sizes))
        self.devices.append(found)
        return found

    def instance(self, name, circuit, nets):
        """Add an instance of another circuit; nets maps its ports to nets here."""
        if set(nets) != set(circuit.ports):
            raise CircuitError(f"{self.name}.{name}: ports of {circuit.name} are {circuit.ports}, given {sorted(nets)}")
        found = Instance(self._unique(name), circuit, tuple(self._checked(nets[port]) for port in circuit.ports))
        self.instances.append(found)
        return found

    @property
    def nets(self):
        found = set(self.ports)
        for item in [*self.devices, *self.instances]:
            found.update(item.nets)
        return found

    def flat(self, nets=None, path=""):
        """(path, device, nets) of every kit device below this circuit, in this circuit's nets.

        A net that no port carries out of an instance is named by its path,
        such as syn0/N1.
        """
        nets = nets or {port: port for port in self.ports}
        for device in self.devices:
            yield path + device.name, device, tuple(nets.get(net, path + net) for net in device.nets)
        for instance in self.instances:
            inner = {port: nets.get(net, path + net) for port, net in zip(instance.circuit.ports, instance.nets)}
            yield from instance.circuit.flat(inner, f"{path}{instance.name}/")

    # ------------------------------------------------------------ SPICE

    def subcircuits(self):
        """This circuit's children first, each once, then itself."""
        found = []
        for instance in self.instances:
            for child in instance.circuit.subcircuits():
                if child.name not in [known.name for known in found]:
                    found.append(child)
        return [*found, self]

    def subckt(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for device in self.devices:
            if isinstance(device, Element):
                model = self.kit.element(device.kind).name
                sizes = "".join(f" {key}={um(value):g}" for key, value in device.sizes)
                lines.append(f"X{device.name} {' '.join(device.nets)} {model}{sizes}")
                continue
            model = self.kit.device(device.kind).name
            lines.append(f"X{device.name} {' '.join(device.nets)} {model} w={um(device.w):g} l={um(device.l):g}")
        for instance in self.instances:
            lines.append(f"X{instance.name} {' '.join(instance.nets)} {instance.circuit.name}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines)

    def spice(self, source=""):
        """The whole netlist of this cell, children included."""
        head = f"* {self.name}.spice -- written by the altaxon netlister"
        head += f" from {source}" if source else ""
        return "\n\n".join([head, *(circuit.subckt() for circuit in self.subcircuits())]) + "\n"
