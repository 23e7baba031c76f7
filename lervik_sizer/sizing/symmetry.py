import dataclasses
import math
import re
from pathlib import Path

# the matched nets of the ota, each pair as its p side and its n side
PAIRS = (("inp", "inn"), ("fold_p", "fold_n"), ("outp", "outn"))
BAND_PCT = 2.0
# Each wiring allowance of the specification with the nets of each side in the extracted cells that it stands for.
# An allowance may lie at most STALE_PCT under the larger side's figure.
ALLOWANCES = (
    ("wiring", "load.wiring", {"ota": ("outp", "outn"), "cmfb": ("outp", "outn")}),
    ("fold_wiring", "load.fold_wiring", {"ota": ("fold_p", "fold_n")}),
    ("top_wiring", "load.top_wiring", {"ota": ("top_p", "top_n")}),
    ("chop_wiring", "load.chop_wiring", {"ota": ("chop", "chop_b")}),
)
STALE_PCT = 10.0
# SPICE scale factors, in lower case, where m is milli
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
_VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt]?)")


class SymmetryError(Exception):
    pass


class OutOfBand(SymmetryError):
    pass


class MissingNetlist(SymmetryError):
    pass


class GarbledLine(SymmetryError):
    pass


class MissingNet(SymmetryError):
    pass


class NoCapacitance(SymmetryError):
    pass


@dataclasses.dataclass(frozen=True)
class Extracted:
    """The capacitors of a cell's extracted subcircuit as (node, node, farad), and every node that it names."""

    path: Path
    capacitors: tuple
    nodes: frozenset


@dataclasses.dataclass(frozen=True)
class Pair:
    first: str
    second: str
    first_f: float
    second_f: float

    @property
    def difference_pct(self):
        return 100 * abs(self.first_f - self.second_f) / max(self.first_f, self.second_f)

    @property
    def within(self):
        return self.difference_pct <= BAND_PCT


def net(node):
    """The net that a node belongs to: with parasitics "rc", NET__* is a piece of NET."""
    return node.split("__")[0]


def value(text, path, number):
    found = _VALUE.fullmatch(text.lower())
    if not found:
        raise GarbledLine(f"{path}, line {number}: {text!r} is not a value")
    result = float(found[1]) * SCALES[found[2]]
    if not math.isfinite(result) or result < 0:
        raise GarbledLine(f"{path}, line {number}: {text!r} is not a capacitance or resistance")
    return result


def lines(path):
    """The netlist's lines with their line numbers, continuations joined, comments and blank lines left out."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MissingNetlist(f"{path}: {error.strerror}") from None
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("+"):
            if not joined:
                raise GarbledLine(f"{path}, line {number}: a continuation with no line before it")
            joined[-1] = (joined[-1][0], f"{joined[-1][1]} {line[1:]}")
        elif line and not line.startswith("*"):
            joined.append((number, line))
    return joined


def read(path, cell="ota"):
    """The capacitors and nodes of one subcircuit of an extracted SPICE netlist: C, R and device lines."""
    capacitors, nodes, inside, found = [], set(), None, False
    # SPICE names are case-blind, and ngspice gives them in lower case
    for number, line in lines(path):
        words = line.lower().split()
        first = words[0]
        if first == ".subckt":
            if inside is not None or len(words) < 2:
                raise GarbledLine(f"{path}, line {number}: '{line}' opens no subcircuit")
            inside = words[1]
            if inside == cell:
                found = True
                nodes.update(words[2:])
        elif first == ".ends":
            if inside is None:
                raise GarbledLine(f"{path}, line {number}: '{line}' closes no subcircuit")
            inside = None
        elif inside is None:
            if first != ".end":
                raise GarbledLine(f"{path}, line {number}: '{line}' stands outside any subcircuit")
        elif inside != cell:
            continue
        elif first[0] == "c" and len(words) == 4:
            capacitors.append((words[1], words[2], value(words[3], path, number)))
            nodes.update(words[1:3])
        elif first[0] == "r" and len(words) == 4:
            value(words[3], path, number)
            nodes.update(words[1:3])
        elif first[0] in "xm" and len(terminals := [word for word in words[1:] if "=" not in word]) >= 3:
            nodes.update(terminals[:-1])
        else:
            raise GarbledLine(f"{path}, line {number}: '{line}' is no capacitor, resistor or device")
    if inside is not None:
        raise GarbledLine(f"{path}: subcircuit {inside} has no .ends")
    if not found:
        raise MissingNetlist(f"{path}: no subcircuit {cell}")
    return Extracted(Path(path), tuple(capacitors), frozenset(nodes))


def capacitance(extracted, name):
    """The sum of every capacitor on a net or one of its pieces, in farad. A capacitor between two nets counts to
    both, and one between two pieces of the same net once."""
    if not any(net(node) == name for node in extracted.nodes):
        raise MissingNet(f"{extracted.path}: no net {name}")
    total = sum(farad for first, second, farad in extracted.capacitors if name in (net(first), net(second)))
    if total <= 0:
        raise NoCapacitance(f"{extracted.path}: no capacitance on the net {name}")
    return total


@dataclasses.dataclass(frozen=True)
class Allowance:
    key: str
    allowance_f: float
    sides_f: tuple

    @property
    def extracted_f(self):
        return max(self.sides_f)

    @property
    def under_pct(self):
        """How far the allowance lies under the larger side's figure, in percent of that figure."""
        return 100 * (self.extracted_f - self.allowance_f) / self.extracted_f

    @property
    def within(self):
        return self.under_pct <= STALE_PCT


def allowances(specification, cells, held=ALLOWANCES):
    """Each wiring allowance against its nets in the extracted cells, each side summed over the cells."""
    found = []
    for field, key, nets in held:
        sides = [0.0, 0.0]
        for cell, names in nets.items():
            if cell not in cells:
                raise MissingNetlist(f"the allowance {key} needs the extracted {cell}")
            for side, name in enumerate(names):
                sides[side] += capacitance(cells[cell], name)
        found.append(Allowance(key, getattr(specification, field), tuple(sides)))
    return found


def pairs(extracted, names=PAIRS):
    return [Pair(first, second, capacitance(extracted, first), capacitance(extracted, second))
            for first, second in names]


def markdown(extracted, measured, held=()):
    rows = [f"| {pair.first}, {pair.second} | {pair.first_f * 1e15:.3f} | {pair.second_f * 1e15:.3f} | "
            f"{pair.difference_pct:.3f} | {'yes' if pair.within else 'no'} |" for pair in measured]
    lines = [
        "# Symmetry of the OTA's matched nets",
        "",
        f"Parasitic capacitance of each net of the pairs in `{extracted.path}`, summed over every capacitor on the net "
        f"or one of its pieces. The difference is in percent of the larger capacitance of the pair, against a band of "
        f"{BAND_PCT:g} %.",
        "",
        f"| Pair | First net (fF) | Second net (fF) | Difference (%) | Within {BAND_PCT:g} % |",
        "|---|---|---|---|---|",
        *rows,
        "",
    ]
    if held:
        lines += [
            "# Wiring allowances against the extraction",
            "",
            "Each wiring allowance of the specification against the parasitic capacitance of the nets that it stands "
            "for, each side summed over the extracted cells. The allowance may lie at most "
            f"{STALE_PCT:g} % under the larger side.",
            "",
            f"| Allowance | Allowance (fF) | First side (fF) | Second side (fF) | Under the larger side (%) | "
            f"Within {STALE_PCT:g} % |",
            "|---|---|---|---|---|---|",
            *(f"| {one.key} | {one.allowance_f * 1e15:.3f} | {one.sides_f[0] * 1e15:.3f} | {one.sides_f[1] * 1e15:.3f} "
              f"| {one.under_pct:.3f} | {'yes' if one.within else 'no'} |" for one in held),
            "",
        ]
    return "\n".join(lines)


def report(path, output, specification=None, cmfb=None):
    """Write the symmetry report of an extracted ota to output, and return its text. With a specification it holds
    the wiring allowances too, against the ota and the extracted cmfb. An earlier report is removed first, so that a
    netlist that can't be read leaves none. A pair outside the band or a stale allowance raises OutOfBand once the
    report is written."""
    output = Path(output)
    output.unlink(missing_ok=True)
    extracted = read(path)
    measured = pairs(extracted)
    held = ()
    if specification is not None:
        cells = {"ota": extracted}
        if cmfb is not None:
            cells["cmfb"] = read(cmfb, "cmfb")
        held = allowances(specification, cells)
    text = markdown(extracted, measured, held)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    outside = [f"{pair.first}/{pair.second} differ by more than {BAND_PCT:g} %" for pair in measured if not pair.within]
    outside += [f"{one.key} lies more than {STALE_PCT:g} % under the extraction" for one in held if not one.within]
    if outside:
        raise OutOfBand(f"{'; '.join(outside)}\n{text}")
    return text
