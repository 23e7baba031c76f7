import dataclasses

import klayout.db as db

from ..sizes import GRID_NM, snap_down_nm
from .layers import LAYERS, METALS

# diffusion contacts and gate heads, in nm
REGION = 420
CUT = {"licon": 170, "mcon": 170, "via1": 150, "via2": 200}
CUT_SPACE = {"licon": 170, "mcon": 190, "via1": 170, "via2": 200}
ENDCAP = 150
HEAD_BOTTOM, HEAD_TOP = 200, 570
HEAD_CUT = 300
HEAD_LI = (220, 550)
HEAD_METAL = (270, 500)
STRIP = 290
BUS_SPACE = 300
GATE_ZONE = 800
GATE_BUS = 400

# tap rings, in nm
RING = 410
RING_CLEARANCE = 500
IMPLANT_EDGE = 250
IMPLANT_OVER = 125
WELL_OVER = 200


class LayoutError(ValueError):
    pass


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name
        # every finger row as drawn, for the junction geometry of the netlists
        self.rows = []

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x0, y0, x1, y1):
        corners = (x0, y0, x1, y1)
        if any(value % GRID_NM for value in corners):
            raise LayoutError(f"{name} box {corners} is off the {GRID_NM} nm grid")
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"{name} box {corners} is empty")
        self.cell.shapes(self.layer(name)).insert(db.Box(*corners))
        return db.Box(*corners)

    def pin(self, metal, text, box):
        _, drawing, pin, label = METALS[metal]
        self.cell.shapes(self.layout.layer(*drawing)).insert(box)
        self.cell.shapes(self.layout.layer(*pin)).insert(box)
        self.cell.shapes(self.layout.layer(*label)).insert(db.Text(text, db.Trans(box.center())))

    def region(self, name):
        return db.Region(self.cell.shapes(self.layer(name)))

    def write(self, path):
        self.layout.write(str(path))


def cuts(start, end, kind, margin=0):
    """Starts of the cuts of a kind that fit between start and end with margin at each end, centred."""
    size, space = CUT[kind], CUT_SPACE[kind]
    count = (end - start - 2 * margin + space) // (size + space)
    if count < 1:
        raise LayoutError(f"no {kind} fits between {start} and {end} nm")
    span = count * size + (count - 1) * space
    first = snap_down_nm(start + (end - start - span) // 2)
    return [first + index * (size + space) for index in range(count)]


@dataclasses.dataclass(frozen=True)
class Unit:
    """Consecutive fingers of one device under one gate head. A dummy is one finger tied to the source."""

    device: str
    gate: str
    drain: str
    fingers: int
    dummy: bool = False


@dataclasses.dataclass
class Row:
    box: db.Box
    buses: dict
    gates: list


def region_nets(units, source):
    nets = [source]
    for position, unit in enumerate(units):
        if not unit.dummy and unit.fingers % 2 and position < len(units) - 1:
            raise LayoutError(f"a unit of {unit.device} has {unit.fingers} fingers; units share sources only with even "
                              f"counts, and only the last unit of a row may end on its drain")
        for finger in range(unit.fingers):
            nets.append(unit.drain if finger % 2 == 0 and not unit.dummy else source)
    return nets


def buses_below(width, count):
    """A finger too narrow for its buses takes them below the diffusion, where its strips reach down to them."""
    return snap_down_nm((width - BUS_SPACE * (count - 1)) // count) < 2 * 85 + CUT["via1"]


def row_depth(width, count):
    """How far a row reaches below the bottom of its diffusion."""
    return ENDCAP + count * (GATE_BUS + BUS_SPACE) if buses_below(width, count) else ENDCAP


def mosfet_row(drawing, x0, y0, units, source, width, length, diffusion_nets, gate_nets, reverse=False):
    """One row of fingers on a common diffusion, with contacts, gate heads and the m2 buses of its nets. A reversed
    row is drawn right to left, so that it mirrors the same row drawn without reverse."""
    pitch = length + REGION
    nets = region_nets(units, source)
    drawing.rows.append((tuple(units), width))
    if reverse:
        nets, units = nets[::-1], units[::-1]
    slots = len(nets) - 1
    x_end = x0 + slots * pitch + REGION
    top = y0 + width
    drawing.box("diff", x0, y0, x_end, top)

    # gate fingers
    gates = []
    for slot in range(slots):
        left = x0 + slot * pitch + REGION
        drawing.box("poly", left, y0 - ENDCAP, left + length, top + HEAD_TOP)
        gates.append(db.Box(left, y0, left + length, top))

    # source and drain buses
    count = len(diffusion_nets)
    height = snap_down_nm((width - BUS_SPACE * (count - 1)) // count)
    buses = {net: [] for net in [*diffusion_nets, *gate_nets]}
    below = buses_below(width, count)
    for index, net in enumerate(diffusion_nets):
        if below:
            low = y0 - ENDCAP - (index + 1) * (GATE_BUS + BUS_SPACE)
            buses[net].append(drawing.box("met2", x0, low, x_end, low + GATE_BUS))
        else:
            low = y0 + index * (height + BUS_SPACE)
            buses[net].append(drawing.box("met2", x0, low, x_end, low + height))

    # gate buses
    for index, net in enumerate(gate_nets):
        low = top + GATE_ZONE + index * (GATE_BUS + BUS_SPACE)
        buses[net].append(drawing.box("met2", x0, low, x_end, low + GATE_BUS))

    # diffusion contacts
    strips = []
    for index, net in enumerate(nets):
        centre = x0 + index * pitch + REGION // 2
        licons = cuts(y0, top, "licon", 80)
        for low in licons:
            drawing.box("licon", centre - 85, low, centre + 85, low + 170)
        li = (licons[0] - 80, licons[-1] + 170 + 80)
        drawing.box("li", centre - 85, li[0], centre + 85, li[1])
        mcons = cuts(*li, "mcon")
        for low in mcons:
            drawing.box("mcon", centre - 85, low, centre + 85, low + 170)
        strip = [centre - STRIP // 2, mcons[0] - 60, centre + STRIP // 2, mcons[-1] + 170 + 60]
        strips.append(strip)
        if net not in buses:
            raise LayoutError(f"the diffusion net {net} has no bus")
        for bus in buses[net][:1]:
            if below:
                strip[1] = bus.bottom
            low, high = max(bus.bottom, strip[1]) + 85, min(bus.top, strip[3]) - 85
            for start in cuts(low, high, "via1"):
                drawing.box("via1", centre - 75, start, centre + 75, start + 150)

    # gate heads
    drawing.box("npc", x0, top + HEAD_BOTTOM, x_end, top + HEAD_TOP)
    # A short gate widens its head so that the head contact keeps its poly enclosure.
    extension = -(-max(0, 330 - length) // (2 * GRID_NM)) * GRID_NM
    slot = 0
    for position, unit in enumerate(units):
        first, last = slot, slot + unit.fingers - 1
        left = x0 + first * pitch + REGION
        right = x0 + last * pitch + REGION + length
        drawing.box("poly", left - extension, top + HEAD_BOTTOM, right + extension, top + HEAD_TOP)
        centres = [x0 + finger * pitch + REGION + snap_down_nm(length // 2) for finger in range(first, last + 1)]
        for centre in centres:
            drawing.box("licon", centre - 85, top + HEAD_CUT, centre + 85, top + HEAD_CUT + 170)
            drawing.box("mcon", centre - 85, top + HEAD_CUT, centre + 85, top + HEAD_CUT + 170)
        drawing.box("li", centres[0] - 165, top + HEAD_LI[0], centres[-1] + 165, top + HEAD_LI[1])
        bar = [centres[0] - 145, top + HEAD_METAL[0], centres[-1] + 145, top + HEAD_METAL[1]]
        if unit.dummy:
            # A dummy's gate joins the outer diffusion strip, which the source bus feeds.
            outer = strips[first] if position == 0 else strips[last + 1]
            outer[3] = top + HEAD_METAL[1]
            bar = [min(bar[0], outer[0]), bar[1], max(bar[2], outer[2]), bar[3]]
        else:
            if unit.gate not in gate_nets:
                raise LayoutError(f"the gate net {unit.gate} has no bus")
            # the tap rises between two fingers of the unit, or over the gate of a single finger
            middle = x0 + (first + unit.fingers // 2) * pitch + REGION // 2 if unit.fingers > 1 else centres[0]
            # a diode's gate net has a diffusion bus too, and its gate bus comes last
            bus = buses[unit.gate][-1]
            centre = (bus.bottom + bus.top) // 2 // GRID_NM * GRID_NM
            drawing.box("met1", middle - STRIP // 2, bar[1], middle + STRIP // 2, centre + 75 + 85)
            drawing.box("via1", middle - 75, centre - 75, middle + 75, centre + 75)
        drawing.box("met1", *bar)
        slot += unit.fingers

    for strip in strips:
        drawing.box("met1", *strip)
    highest = top + GATE_ZONE + len(gate_nets) * (GATE_BUS + BUS_SPACE) - BUS_SPACE if gate_nets else top + HEAD_TOP
    lowest = min(bus.bottom for net in diffusion_nets for bus in buses[net]) if below else y0 - ENDCAP
    return Row(db.Box(x0, lowest, x_end, highest), buses, gates)


def tap_ring(drawing, inner, well):
    """A closed tap ring around inner, with contacts along its whole length on li and m1. Returns the outer box."""
    outer = inner.enlarged(RING, RING)
    sides = [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    for side in sides:
        for layer in ("tap", "li", "met1"):
            drawing.box(layer, side.left, side.bottom, side.right, side.top)
    for kind, size in (("licon", 170), ("mcon", 170)):
        margin = (RING - size) // 2
        for side in sides[:2]:
            for start in cuts(side.left, side.right, kind, margin):
                drawing.box(kind, start, side.bottom + margin, start + size, side.bottom + margin + size)
        for side in sides[2:]:
            # The side contacts stop one space short of the contacts of the top and bottom sides.
            for start in cuts(side.bottom - RING + margin + size, side.top + RING - margin - size, kind, CUT_SPACE[kind]):
                drawing.box(kind, side.left + margin, start, side.left + margin + size, start + size)
    implant = "psdm" if well == "ptap" else "nsdm"
    edge = inner.enlarged(-(RING_CLEARANCE - IMPLANT_EDGE), -(RING_CLEARANCE - IMPLANT_EDGE))
    over = outer.enlarged(IMPLANT_OVER, IMPLANT_OVER)
    for box in (db.Box(over.left, over.bottom, over.right, edge.bottom), db.Box(over.left, edge.top, over.right, over.top),
                db.Box(over.left, edge.bottom, edge.left, edge.top), db.Box(edge.right, edge.bottom, over.right, edge.top)):
        drawing.box(implant, box.left, box.bottom, box.right, box.top)
    return outer, edge


def tap_bar(drawing, inner, edge, bottom, well):
    """A tap strip across the inside of a ring from bottom, joined to the ring at both ends, with its implant.
    Returns the implant box, which the devices' implant must leave free."""
    bar = db.Box(inner.left, bottom, inner.right, bottom + RING)
    for layer in ("tap", "li", "met1"):
        drawing.box(layer, bar.left, bar.bottom, bar.right, bar.top)
    for kind, size in (("licon", 170), ("mcon", 170)):
        margin = (RING - size) // 2
        for start in cuts(bar.left, bar.right, kind, CUT_SPACE[kind]):
            drawing.box(kind, start, bar.bottom + margin, start + size, bar.bottom + margin + size)
    implant = db.Box(edge.left, bottom - IMPLANT_EDGE, edge.right, bar.top + IMPLANT_EDGE)
    drawing.box("psdm" if well == "ptap" else "nsdm", implant.left, implant.bottom, implant.right, implant.top)
    return implant


def stacked_tie(drawing, column, ring_side):
    """Joins a met3 column to the m1 of a ring side that it crosses: via1 beside the column, via2 under it."""
    middle = (ring_side.bottom + ring_side.top) // 2 // GRID_NM * GRID_NM
    drawing.box("met2", column.left - 300, ring_side.bottom, column.right, ring_side.top)
    drawing.box("via1", column.left - 225, middle - 75, column.left - 75, middle + 75)
    centre = (column.left + column.right) // 2 // GRID_NM * GRID_NM
    drawing.box("via2", centre - 100, middle - 100, centre + 100, middle + 100)
