import dataclasses

from .primitives import REGION, LayoutError, Unit

# Every diffusion stripe of a finger row is REGION wide, at the row's ends as between gates. Its perimeter counts its
# gate edges, as the kit's models take it (permod = 1) and as Magic extracts it.
STRIPE = REGION / 1000


@dataclasses.dataclass(frozen=True)
class Junction:
    """Drain and source areas in um2 and perimeters in um of one device, as SPICE takes them."""

    ad: float
    as_: float
    pd: float
    ps: float

    def __add__(self, other):
        return Junction(self.ad + other.ad, self.as_ + other.as_, self.pd + other.pd, self.ps + other.ps)

    def scaled(self, factor):
        return Junction(self.ad * factor, self.as_ * factor, self.pd * factor, self.ps * factor)

    def spice(self):
        return f"ad={self.ad:.6g} as={self.as_:.6g} pd={self.pd:.6g} ps={self.ps:.6g}"


NONE = Junction(0.0, 0.0, 0.0, 0.0)


def row(units, width):
    """Each unit's junctions in a row of units on one diffusion, left to right before any reverse, width in um. A
    unit's stripes alternate from a source at its left, so an odd unit ends on its drain. A stripe between two units
    is shared equally, and a stripe at an end of the row, or between two fingers of one unit, is the unit's own. A
    dummy's left stripe counts as its source and its right one as its drain."""
    area, perimeter = STRIPE * width, 2 * (width + STRIPE)
    starts, slot = [], 0
    for unit in units:
        if unit.fingers < 1:
            raise LayoutError(f"a unit of {unit.device} has {unit.fingers} fingers")
        starts.append(slot)
        slot += unit.fingers
    owners = {}
    for index, (unit, start) in enumerate(zip(units, starts)):
        for stripe in range(start, start + unit.fingers + 1):
            owners.setdefault(stripe, []).append(index)
    junctions = []
    for unit, start in zip(units, starts):
        drain = source = 0.0
        for offset in range(unit.fingers + 1):
            share = 1 / len(owners[start + offset])
            if offset % 2:
                drain += share
            else:
                source += share
        junctions.append(Junction(drain * area, source * area, drain * perimeter, source * perimeter))
    return junctions


def finger(width):
    """One finger between two others, each stripe half its own: the rule of the table sweeps."""
    neighbour = Unit("neighbour", "", "", 1, dummy=True)
    return row([neighbour, Unit("finger", "", "", 1), neighbour], width)[1]


def single(width):
    """One finger in a row of its own, both stripes its own: the rule of the switch sweeps, as the CMFB draws each
    switch."""
    return row([Unit("single", "", "", 1)], width)[0]


def alone(one):
    """The junctions of one netlist device of a transistor group drawn alone in a row of its own, without dummies."""
    return row([Unit(one.group, "", "", one.unit_fingers)], one.finger_width)[0]


def drawn(drawings):
    """The junctions of each group summed over every row of the drawings, as {group: (Junction, fingers)}."""
    totals = {}
    for drawing in drawings:
        for units, width in drawing.rows:
            for unit, junction in zip(units, row(units, width / 1000)):
                total, fingers = totals.get(unit.device, (NONE, 0))
                totals[unit.device] = (total + junction, fingers + unit.fingers)
    return totals


def per_device(sizes, drawings):
    """Each drawn group's junctions per netlist device of unit_fingers fingers, a share by fingers of what the rows
    draw of the group. The rows draw each device of a group with all its fingers, so drawn fingers that are no whole
    number of its devices are refused."""
    totals = drawn(drawings)
    devices = {}
    for one in sizes.transistors:
        if one.group not in totals:
            continue
        total, fingers = totals[one.group]
        if fingers % one.fingers:
            raise LayoutError(f"the rows draw {fingers} fingers of {one.group}, no whole number of its devices of "
                              f"{one.fingers} fingers")
        devices[one.group] = total.scaled(one.unit_fingers / fingers)
    return Drawn(devices)


class Drawn(dict):
    """Junctions by group, which refuses a group that no row draws."""

    def __missing__(self, group):
        raise LayoutError(f"no row draws {group}, so its junctions are unknown")


def of_sizes(sizes):
    """Each group's junctions per netlist device, from the rows of every cell that the sizes can draw. A cell whose
    groups the sizes lack is left out, and a netlist device of its groups is then refused."""
    from ..sizes import MissingGroup
    from . import blocks, cells, cmfb

    makers = [lambda array=array: cells.draw(array, sizes, labels=False) for array in cells.ARRAYS.values()]
    makers += [lambda block=block: blocks.draw(block, sizes, labels=False) for block in blocks.BLOCKS.values()]
    makers.append(lambda: cmfb.draw(sizes))
    drawings = []
    for make in makers:
        try:
            drawings.append(make())
        except MissingGroup:
            continue
    return per_device(sizes, drawings)
