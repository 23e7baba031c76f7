import collections
import dataclasses

import klayout.db as db

from ..sizes import GRID_NM, nanometres, snap_down_nm
from .primitives import (ENDCAP, REGION, RING_CLEARANCE, WELL_OVER, BUS_SPACE, Drawing, LayoutError, Unit, cuts,
                         mosfet_row, row_depth, stacked_tie, tap_ring)

COLUMN = 400
PIN_LENGTH = 600
MARGIN = 400


@dataclasses.dataclass(frozen=True)
class Device:
    group: str
    gate: str
    drain: str


@dataclasses.dataclass(frozen=True)
class Array:
    """A matched array: rows of unit letters, each row between dummies of its own group, in a tap ring of the
    source's net. Each row's pattern repeats as often as its devices' units ask."""

    name: str
    ring: str
    devices: dict
    rows: tuple
    dummies: tuple
    source: str
    diffusion_nets: tuple
    gate_nets: tuple
    columns: tuple


INPUT_PAIR = Array(
    name="input_pair",
    ring="ntap",
    devices={"A": Device("input_pair", "inp", "drain_p"), "B": Device("input_pair", "inn", "drain_n")},
    rows=("ABBA", "BAAB"),
    dummies=("input_pair_dummy", "input_pair_dummy"),
    source="tail",
    diffusion_nets=("tail", "drain_p", "drain_n"),
    gate_nets=("inp", "inn"),
    columns=("drain_p", "inp", "tail", "inn", "drain_n"),
)

# Each row holds one part with its two sides interdigitated and symmetric about the row's middle, so that the two
# sides of a part share a centroid and the fixed part and the part on cmfb may differ in finger width and length. Two
# rows keep every diffusion within the latch-up distance of the tap ring.
SINK_MIRROR = Array(
    name="sink_mirror",
    ring="ptap",
    devices={"A": Device("sink_fixed", "vbn", "drain_p"), "B": Device("sink_fixed", "vbn", "drain_n"),
             "C": Device("sink_cmfb", "cmfb", "drain_p"), "D": Device("sink_cmfb", "cmfb", "drain_n")},
    rows=("ABBA", "CDDC"),
    dummies=("sink_dummy", "sink_cmfb_dummy"),
    source="vss",
    diffusion_nets=("vss", "drain_p", "drain_n"),
    gate_nets=("vbn", "cmfb"),
    columns=("drain_p", "vbn", "vss", "cmfb", "drain_n"),
)

ARRAYS = {array.name: array for array in (INPUT_PAIR, SINK_MIRROR)}


def patterns(array, sizes):
    """Each row's pattern, repeated so that every device gets the units that the sizes give it."""
    counts = collections.Counter(letter for row in array.rows for letter in row)
    found = []
    for row in array.rows:
        repeats = set()
        for letter in set(row):
            units = sizes[array.devices[letter].group].units
            if units % counts[letter]:
                raise LayoutError(f"{array.name}: the pattern holds {counts[letter]} units of {letter} a repeat, and "
                                  f"the sizes give {units} units to each device of {array.devices[letter].group}")
            repeats.add(units // counts[letter])
        if len(repeats) != 1:
            raise LayoutError(f"{array.name}: the devices of row {row} ask for different numbers of repeats")
        found.append(row * repeats.pop())
    return found


def _plan(array, sizes):
    """Each row's pattern, finger width, length and dummy fingers at each end."""
    rows = patterns(array, sizes)
    closed = collections.Counter(array.dummies)
    plans = []
    for pattern, dummy in zip(rows, array.dummies, strict=True):
        groups = {array.devices[letter].group for letter in pattern} | {dummy}
        shapes = {(sizes[group].finger_width, sizes[group].length) for group in groups}
        if len(shapes) != 1:
            raise LayoutError(f"{array.name}: the groups {', '.join(sorted(groups))} share the diffusion of a row, and "
                              f"differ in finger width or length")
        ends = 2 * closed[dummy]
        if sizes[dummy].fingers % ends:
            raise LayoutError(f"{array.name}: {sizes[dummy].fingers} dummy fingers of {dummy} do not fill {ends} row "
                              f"ends equally")
        width, length = (nanometres(value) for value in shapes.pop())
        plans.append((pattern, width, length, sizes[dummy].fingers // ends))
    return plans


def draw(array, sizes, labels=True):
    plans = _plan(array, sizes)
    drawing = Drawing(array.name)
    lines = []
    for index, (dummy, (pattern, width, length, count)) in enumerate(zip(array.dummies, plans)):
        ends = [Unit(dummy, array.source, array.source, 1, dummy=True)] * count
        units = ends + [Unit(array.devices[letter].group, array.devices[letter].gate, array.devices[letter].drain,
                             sizes[array.devices[letter].group].unit_fingers) for letter in pattern] + ends
        # Every other row swaps the order of the two sides' buses, so that each side has the same neighbours.
        source, *drains = array.diffusion_nets
        diffusion = [source, *drains] if index % 2 == 0 else [source, *drains[::-1]]
        order = array.gate_nets if index % 2 == 0 else array.gate_nets[::-1]
        gate_nets = [net for net in order if any(array.devices[letter].gate == net for letter in pattern)]
        span = sum(unit.fingers for unit in units) * (length + REGION) + REGION
        lines.append((units, width, length, diffusion, gate_nets, span))

    # rows from the bottom up, each centred on the longest
    longest = max(line[-1] for line in lines)
    y = 0
    rows = []
    for units, width, length, diffusion, gate_nets, span in lines:
        # A row whose buses lie below its diffusion starts higher by their depth.
        bottom = y + row_depth(width, len(diffusion)) - ENDCAP
        row = mosfet_row(drawing, snap_down_nm((longest - span) // 2), bottom, units, array.source, width, length,
                         diffusion, gate_nets)
        rows.append(row)
        y = row.box.top + BUS_SPACE
    # A shorter row's buses run the width of the longest, so that rows of unequal length load both sides alike
    # although every other row swaps the order of the two sides' buses.
    start, end = min(row.box.left for row in rows), max(row.box.right for row in rows)
    for row in rows:
        for boxes in row.buses.values():
            for bus in boxes:
                if bus.left > start or bus.right < end:
                    drawing.box("met2", start, bus.bottom, end, bus.top)
    content = drawing.cell.bbox()

    # tap ring, implant and well
    inner = content.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    outer, edge = tap_ring(drawing, inner, array.ring)
    drawing.box("nsdm" if array.ring == "ptap" else "psdm", edge.left, edge.bottom, edge.right, edge.top)
    if array.ring == "ntap":
        well = outer.enlarged(WELL_OVER, WELL_OVER)
        drawing.box("nwell", well.left, well.bottom, well.right, well.top)
    boundary = outer.enlarged(MARGIN, MARGIN)

    # met3 columns, one a net, over the part that every row spans
    left, right = max(row.box.left for row in rows), min(row.box.right for row in rows)
    share = (right - left) // len(array.columns)
    if share < COLUMN + 300:
        raise LayoutError(f"{array.name}: {len(array.columns)} columns do not fit over a row of {right - left} nm")
    columns = []
    for index, net in enumerate(array.columns):
        middle = (left + index * share + share // 2) // GRID_NM * GRID_NM
        column = drawing.box("met3", middle - COLUMN // 2, boundary.bottom, middle + COLUMN // 2, boundary.top)
        columns.append((net, column))
        buses = [bus for row in rows for bus in row.buses.get(net, [])]
        if not buses:
            raise LayoutError(f"{array.name}: the column of {net} reaches no bus")
        for bus in buses:
            for start in cuts(bus.bottom, bus.top, "via2", 85):
                drawing.box("via2", middle - 100, start, middle + 100, start + 200)
        if net == array.source:
            stacked_tie(drawing, column, db.Box(outer.left, outer.bottom, outer.right, inner.bottom))
            stacked_tie(drawing, column, db.Box(outer.left, inner.top, outer.right, outer.top))
        if labels:
            drawing.pin("met3", net, db.Box(column.left, boundary.top - PIN_LENGTH, column.right, boundary.top))

    drawing.box("boundary", boundary.left, boundary.bottom, boundary.right, boundary.top)
    shift = db.Trans(-boundary.left, -boundary.bottom)
    drawing.cell.transform(shift)
    drawing.columns = [(net, column.transformed(shift)) for net, column in columns]
    return drawing
