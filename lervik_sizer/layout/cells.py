import dataclasses

import klayout.db as db

from ..sizes import GRID_NM, nanometres
from .primitives import (RING_CLEARANCE, WELL_OVER, BUS_SPACE, Drawing, LayoutError, Unit, cuts, mosfet_row,
                         stacked_tie, tap_ring)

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
    """A matched array: rows of unit letters between dummies, in a tap ring of the source's net."""

    name: str
    ring: str
    dummies: str
    devices: dict
    rows: tuple
    source: str
    diffusion_nets: tuple
    gate_nets: tuple
    columns: tuple


INPUT_PAIR = Array(
    name="input_pair",
    ring="ntap",
    dummies="input_pair_dummy",
    devices={"A": Device("input_pair", "inp", "drain_p"), "B": Device("input_pair", "inn", "drain_n")},
    rows=("ABBA", "BAAB"),
    source="tail",
    diffusion_nets=("tail", "drain_p", "drain_n"),
    gate_nets=("inp", "inn"),
    columns=("drain_p", "inp", "tail", "inn", "drain_n"),
)

# Each row interdigitates the two sides and is symmetric about its middle, and the second row mirrors the first, so
# that every part has its centroid at the centre of the array. Two rows keep every diffusion within the latch-up
# distance of the tap ring.
SINK_MIRROR = Array(
    name="sink_mirror",
    ring="ptap",
    dummies="sink_dummy",
    devices={"A": Device("sink_fixed", "vbn", "drain_p"), "B": Device("sink_fixed", "vbn", "drain_n"),
             "C": Device("sink_cmfb", "cmfb", "drain_p"), "D": Device("sink_cmfb", "cmfb", "drain_n")},
    rows=("ABCDDCBA", "DCBAABCD"),
    source="vss",
    diffusion_nets=("vss", "drain_p", "drain_n"),
    gate_nets=("vbn", "cmfb"),
    columns=("drain_p", "vbn", "vss", "cmfb", "drain_n"),
)

ARRAYS = {array.name: array for array in (INPUT_PAIR, SINK_MIRROR)}


def _plan(array, sizes):
    """The finger width, length and dummy fingers at each row end, checked against the pattern."""
    groups = {device.group for device in array.devices.values()}
    shapes = {(sizes[group].finger_width, sizes[group].length) for group in groups | {array.dummies}}
    if len(shapes) != 1:
        raise LayoutError(f"{array.name}: its groups share one diffusion per row, and differ in finger width or length")
    for letter, device in array.devices.items():
        drawn = sum(row.count(letter) for row in array.rows)
        if drawn != sizes[device.group].units:
            raise LayoutError(f"{array.name}: the pattern holds {drawn} units of {letter}, and the sizes give "
                              f"{sizes[device.group].units} units to each device of {device.group}")
    ends = 2 * len(array.rows)
    dummy = sizes[array.dummies]
    if dummy.fingers % ends:
        raise LayoutError(f"{array.name}: {dummy.fingers} dummy fingers do not fill {ends} row ends equally")
    width, length = (nanometres(value) for value in shapes.pop())
    return width, length, dummy.fingers // ends


def draw(array, sizes, labels=True):
    width, length, dummies = _plan(array, sizes)
    drawing = Drawing(array.name)
    ends = [Unit(array.dummies, array.source, array.source, 1, dummy=True)] * dummies
    y = 0
    rows = []
    for index, pattern in enumerate(array.rows):
        units = [Unit(array.devices[letter].group, array.devices[letter].gate, array.devices[letter].drain,
                      sizes[array.devices[letter].group].unit_fingers) for letter in pattern]
        # Every other row swaps the order of the two sides' buses, so that each side has the same neighbours.
        source, *drains = array.diffusion_nets
        diffusion = [source, *drains] if index % 2 == 0 else [source, *drains[::-1]]
        gate_nets = list(array.gate_nets) if index % 2 == 0 else list(array.gate_nets[::-1])
        row = mosfet_row(drawing, 0, y, ends + units + ends, array.source, width, length, diffusion, gate_nets)
        rows.append(row)
        y = row.box.top + BUS_SPACE
    content = drawing.cell.bbox()

    # tap ring, implant and well
    inner = content.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    outer, edge = tap_ring(drawing, inner, array.ring)
    drawing.box("nsdm" if array.ring == "ptap" else "psdm", edge.left, edge.bottom, edge.right, edge.top)
    if array.ring == "ntap":
        well = outer.enlarged(WELL_OVER, WELL_OVER)
        drawing.box("nwell", well.left, well.bottom, well.right, well.top)
    boundary = outer.enlarged(MARGIN, MARGIN)

    # met3 columns, one a net
    left, right = rows[0].box.left, rows[0].box.right
    share = (right - left) // len(array.columns)
    if share < COLUMN + 300:
        raise LayoutError(f"{array.name}: {len(array.columns)} columns do not fit over a row of {right - left} nm")
    columns = []
    for index, net in enumerate(array.columns):
        middle = (left + index * share + share // 2) // GRID_NM * GRID_NM
        column = drawing.box("met3", middle - COLUMN // 2, boundary.bottom, middle + COLUMN // 2, boundary.top)
        columns.append((net, column))
        for row in rows:
            for bus in row.buses[net]:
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
