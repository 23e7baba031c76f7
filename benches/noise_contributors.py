import math
import os
import re
import sys
from pathlib import Path

import harness
from harness import BenchError

DEVICE = re.compile(r"^onoise\.m\.(\S+?)\.m\w+\s*=\s*(\S+)\s*$")
RESISTOR = re.compile(r"^onoise_r(\.?)(\S+?)\s*=\s*(\S+)\s*$")
TOTAL = re.compile(r"^onoise_spectrum\s*=\s*(\S+)\s*$")
SHOWN = 6
# the project's schematics, as signoff/first_integrator.toml names them, from the project's root
SCHEMATICS = Path("build/netlist")
# extracted and schematic sizes agree within this fraction, as in signoff's LVS
SIZE_TOLERANCE = 0.01


class ContributionsError(Exception):
    pass


def group(instance):
    """The device group of an instance path: its repeated units and the two sides of the OTA taken together."""
    *path, name = instance.split(".")
    name = re.sub(r"\d+$", "", name)
    name = re.sub(r"_[pn]{1,2}$", "", name)
    return ".".join([*path, name])


def read_contributions(path):
    """The output noise density of each device and each resistor, and the total, from the deck's 'print all' at one
    frequency."""
    text = read(path)
    devices, resistors, total = {}, {}, None
    for line in text.splitlines():
        if found := DEVICE.match(line.strip()):
            devices[found[1]] = value(found[2], path)
        elif (found := RESISTOR.match(line.strip())) and not re.search(r"_(thermal|1overf)$", found[2]):
            # ngspice writes a resistor inside a subcircuit as r.PATH and one of the deck as rNAME
            resistors[found[2] if found[1] else f"r{found[2]}"] = value(found[3], path)
        elif found := TOTAL.match(line.strip()):
            total = value(found[1], path)
    if total is None or total <= 0:
        raise ContributionsError(f"{path}: no total output noise")
    if not devices:
        raise ContributionsError(f"{path}: no device contributions")
    return devices, resistors, total


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ContributionsError(f"{path}: {error.strerror}") from None


def value(text, path):
    try:
        number = float(text)
    except ValueError:
        raise ContributionsError(f"{path}: {text!r} is not a number") from None
    if not math.isfinite(number) or number < 0:
        raise ContributionsError(f"{path}: {text!r} is not a noise density")
    return number


class Element:
    def __init__(self, name, nets, model, parameters):
        self.name, self.nets, self.model, self.parameters = name, nets, model, parameters

    def size(self, path):
        """Width of one finger and length, in the netlist's unit."""
        try:
            width, length = float(self.parameters["w"]), float(self.parameters["l"])
            fingers = float(self.parameters.get("nf", 1))
        except (KeyError, ValueError):
            raise ContributionsError(f"{path}: {self.name} needs w and l, and any nf, as numbers") from None
        if not (width > 0 and length > 0 and fingers >= 1):
            raise ContributionsError(f"{path}: {self.name} has a width, length or finger count out of range")
        return width / fingers, length


def subcircuits(path):
    """Each subcircuit of a SPICE file by name, as its ports and its elements by name, and the elements outside any
    subcircuit under the name ''. Names are in lower case, as ngspice gives them."""
    found, inside, control = {"": ([], {})}, [""], False
    lines = []
    for line in read(path).lower().splitlines():
        line = re.sub(r"\s(\$|;).*", "", line).strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[0] == ".control":
            control = True
        elif words[0] == ".endc":
            control = False
        elif control:
            continue
        elif words[0] == ".subckt":
            if len(words) < 2 or words[1] in found:
                raise ContributionsError(f"{path}: '{line}' opens no new subcircuit")
            inside.append(words[1])
            found[words[1]] = (words[2:], {})
        elif words[0] == ".ends":
            if len(inside) == 1:
                raise ContributionsError(f"{path}: '{line}' closes no subcircuit")
            inside.pop()
        elif words[0][0] in "xmr":
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if len(nodes) < (3 if words[0][0] in "xm" else 2):
                raise ContributionsError(f"{path}: '{line}' is not an element")
            model = nodes.pop() if words[0][0] in "xm" else ""
            nodes = nodes if model else nodes[:2]
            found[inside[-1]][1][words[0]] = Element(words[0], nodes, model, parameters)
    if len(inside) > 1:
        raise ContributionsError(f"{path}: subcircuit {inside[-1]} has no .ends")
    return found


def net(name):
    """The net of one piece of an extracted net: NET__* is a piece of NET."""
    return name.split("__")[0]


def leaves(cell, schematics, path="", nets=None, depth=0):
    """Every kit device of a cell's schematic, flattened, as its instance path below the cell and the element with
    the cell's nets, where an inner net of a subcell x1 is x1_n as extraction names it."""
    if depth > 20:
        raise ContributionsError(f"{schematics}: {cell} instantiates itself")
    file = schematics / f"{cell}.spice"
    defined = subcircuits(file)
    if cell not in defined:
        raise ContributionsError(f"{file}: no subcircuit {cell}")
    ports, elements = defined[cell]
    nets = nets or {port: port for port in ports}
    for element in elements.values():
        if element.name[0] == "r":
            continue
        mapped = [nets.get(node, f"{path.replace('.', '_')}{node}") for node in element.nets]
        if element.model.startswith("sky130_fd_pr__"):
            yield path + element.name, Element(element.name, mapped, element.model, element.parameters)
        else:
            inner = subcircuits(schematics / f"{element.model}.spice").get(element.model)
            if inner is None:
                raise ContributionsError(f"{schematics / element.model}.spice: no subcircuit {element.model}")
            yield from leaves(element.model, schematics, f"{path}{element.name}.",
                              dict(zip(inner[0], mapped)), depth + 1)


def near(extracted, schematic):
    return abs(extracted - schematic) <= SIZE_TOLERANCE * schematic


def signature(element, path):
    """What identifies a device apart from its name: its model, size and terminal nets, with a transistor's drain
    and source in either order."""
    nets = [net(node) for node in element.nets]
    if "fet" in element.model and len(nets) == 4:
        nets = [*sorted((nets[0], nets[2])), nets[1], nets[3]]
    return element.model, tuple(nets), element.size(path)


class Cells:
    """The bench's cells and its own elements, and the schematic of each cell, to name the group of each
    contribution."""

    def __init__(self, deck, netlist, schematics):
        self.netlist, self.schematics = netlist, schematics
        self.defined = subcircuits(netlist)
        own = subcircuits(deck)
        self.top = own.pop("")[1]
        self.defined.pop("")
        self.cells = set(self.defined)
        self.defined |= own
        self.drawn, self.flat = {}, {}

    def group(self, instance):
        """The group of an instance path of ngspice, such as xota.xpair.xa0 or xota.x17. A path that goes on into a
        kit device's own subcircuit belongs to that device."""
        parts = instance.split(".")
        elements, cell = self.top, ""
        for depth, part in enumerate(parts):
            element = elements.get(part)
            if element is None:
                raise ContributionsError(f"{self.netlist}: no element {'.'.join(parts[:depth + 1])} on the path of "
                                         f"{instance}")
            if element.model not in self.defined or depth == len(parts) - 1:
                break
            cell, elements = element.model, self.defined[element.model][1]
        path, name = parts[:depth], parts[depth]
        if cell not in self.cells or not self.is_drawn(cell):
            return group(".".join([*path, name]))
        # the resistors of an extracted cell are its wires
        if element.name[0] == "r":
            return ".".join([*path, "wiring"])
        return ".".join([*path, self.schematic_group(cell, element, instance)])

    def is_drawn(self, cell):
        """Whether the bench's netlist of the cell is not its schematic: extraction renames every device."""
        if cell not in self.drawn:
            file = self.schematics / f"{cell}.spice"
            schematic = subcircuits(file).get(cell)
            if schematic is None:
                raise ContributionsError(f"{file}: no subcircuit {cell}")
            devices = {name: (element.nets, element.model) for name, element in self.defined[cell][1].items()}
            self.drawn[cell] = devices != {name: (element.nets, element.model)
                                           for name, element in schematic[1].items()}
        return self.drawn[cell]

    def schematic_group(self, cell, element, instance):
        """The group of the schematic's devices that share an extracted device's model, size and nets."""
        if cell not in self.flat:
            self.flat[cell] = [(name, signature(leaf, self.schematics / f"{cell}.spice"))
                               for name, leaf in leaves(cell, self.schematics)]
        model, nets, size = signature(element, self.netlist)
        groups = {group(name) for name, (other_model, other_nets, other_size) in self.flat[cell]
                  if (other_model, other_nets) == (model, nets) and all(map(near, size, other_size))}
        # Dummies tied off on one net look alike in every array, and go into one group of their own.
        if len(groups) > 1 and len({net(node) for node in element.nets}) == 1:
            return "dummies"
        if len(groups) != 1:
            which = "no device" if not groups else f"devices of {len(groups)} groups ({', '.join(sorted(groups))})"
            raise ContributionsError(f"{instance}: {which} of the schematic of {cell} with its model, size and nets "
                                     f"{' '.join(net(node) for node in element.nets)}")
        return groups.pop()


def shares(devices, total, named=group):
    """Each group's share of the output noise power, largest first."""
    power = {}
    for instance, density in devices.items():
        name = named(instance)
        power[name] = power.get(name, 0.0) + density ** 2
    return sorted(((name, part / total ** 2) for name, part in power.items()), key=lambda one: (-one[1], one[0]))


def ranked(folder, netlist, schematics):
    """The groups of the run in a signoff run folder by their share of the output noise power."""
    devices, resistors, total = read_contributions(folder / "contributions.txt")
    cells = Cells(folder / "run.sp", netlist, schematics)
    return shares(devices | resistors, total, cells.group)


def main(environment=os.environ, schematics=SCHEMATICS):
    try:
        folder = harness.folder(environment)
        netlist = Path(environment.get("SIGNOFF_NETLIST") or folder / "cells.spice")
        result = ranked(folder, netlist, Path(schematics))
    except (ContributionsError, BenchError) as error:
        print(f"noise contributors: {error}", file=sys.stderr)
        return 1
    for name, share in result[:SHOWN]:
        print(f"noise contributor {name}: {100 * share:.1f} % of the output noise power at 100 kHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
