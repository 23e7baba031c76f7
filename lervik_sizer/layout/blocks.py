import dataclasses

import klayout.db as db

from ..sizes import GRID_NM, nanometres, snap_down_nm
from .primitives import (BUS_SPACE, REGION, RING, RING_CLEARANCE, WELL_OVER, Drawing, LayoutError, Unit, cuts,
                         mosfet_row, row_depth, stacked_tie, tap_bar, tap_ring)

COLUMN = 400
COLUMN_PITCH = 1000
PIN_LENGTH = 600
MARGIN = 400
ISLAND_GAP = 600


@dataclasses.dataclass(frozen=True)
class Part:
    """One device of the netlist: its group, its nets, and whether all its fingers form one unit."""

    group: str
    gate: str
    drain: str
    source: str
    whole: bool = False


@dataclasses.dataclass(frozen=True)
class Island:
    """Units on one diffusion, left to right before a reverse, with a dummy group or None at each end."""

    letters: str
    left: str | None = None
    right: str | None = None
    reverse: bool = False


@dataclasses.dataclass(frozen=True)
class Line:
    """A row of islands of one finger width and length, whose buses run the whole width of the block. A tap strip
    below it keeps a tall stack of rows within the latch-up distance of a tap."""

    islands: tuple
    diffusion_nets: tuple
    gate_nets: tuple
    tap_below: bool = False


@dataclasses.dataclass(frozen=True)
class Block:
    name: str
    ring: str
    ring_net: str
    parts: dict
    lines: tuple
    columns: tuple


def _units(block, island, sizes):
    units = []
    source = block.parts[island.letters[0]].source
    if island.left:
        units.append(Unit(island.left, source, source, 1, dummy=True))
    for letter in island.letters:
        part = block.parts[letter]
        if part.source != source:
            raise LayoutError(f"{block.name}: {letter} has the source {part.source}, and its island {source}")
        one = sizes[part.group]
        units.append(Unit(part.group, part.gate, part.drain, one.fingers if part.whole else one.unit_fingers))
    if island.right:
        units.append(Unit(island.right, source, source, 1, dummy=True))
    return source, units


def _shape(block, line, sizes):
    groups = {block.parts[letter].group for island in line.islands for letter in island.letters}
    groups |= {end for island in line.islands for end in (island.left, island.right) if end}
    shapes = {(sizes[group].finger_width, sizes[group].length) for group in groups}
    if len(shapes) != 1:
        raise LayoutError(f"{block.name}: the groups {', '.join(sorted(groups))} of one row differ in finger width or length")
    return (nanometres(value) for value in shapes.pop())


def _check_counts(block, sizes):
    """Each part draws every finger of its device, and each dummy group every one of its fingers."""
    drawn = {}
    for line in block.lines:
        for island in line.islands:
            for letter in island.letters:
                part = block.parts[letter]
                one = sizes[part.group]
                drawn[letter] = drawn.get(letter, 0) + (one.fingers if part.whole else one.unit_fingers)
            for end in (island.left, island.right):
                if end:
                    drawn[end] = drawn.get(end, 0) + 1
    for letter, part in block.parts.items():
        if drawn.get(letter, 0) != sizes[part.group].fingers:
            raise LayoutError(f"{block.name}: {letter} draws {drawn.get(letter, 0)} fingers of {part.group}, and the "
                              f"sizes give it {sizes[part.group].fingers}")
    for group in {key for key in drawn if key not in block.parts}:
        if drawn[group] != sizes[group].fingers:
            raise LayoutError(f"{block.name}: {drawn[group]} dummy fingers of {group} are drawn, and the sizes give "
                              f"{sizes[group].fingers}")


def _island_width(units, length):
    return sum(unit.fingers for unit in units) * (length + REGION) + REGION


def draw(block, sizes, labels=True):
    """The block's rows in a tap ring, with a met3 column for each entry of its columns over its whole height."""
    _check_counts(block, sizes)
    drawing = Drawing(block.name)
    plans = []
    for line in block.lines:
        width, length = _shape(block, line, sizes)
        islands = [_units(block, island, sizes) for island in line.islands]
        span = sum(_island_width(units, length) for _, units in islands) + ISLAND_GAP * (len(islands) - 1)
        plans.append((line, width, length, islands, span))
    content = max(max(plan[4] for plan in plans), len(block.columns) * COLUMN_PITCH)
    content += content % (2 * GRID_NM)

    y = 0
    buses = []
    bars = []
    for line, width, length, islands, span in plans:
        if line.tap_below:
            bars.append(y - BUS_SPACE + RING_CLEARANCE)
            y = bars[-1] + RING + RING_CLEARANCE
        x = snap_down_nm((content - span) // 2)
        bottom = y + row_depth(width, len(line.diffusion_nets))
        rows = []
        for (source, units), island in zip(islands, line.islands):
            rows.append(mosfet_row(drawing, x, bottom, units, source, width, length, list(line.diffusion_nets),
                                   list(line.gate_nets), reverse=island.reverse))
            x += _island_width(units, length) + ISLAND_GAP
        # each bus track runs the width of the block, across the gaps between islands
        for net, tracks in rows[0].buses.items():
            for bus in tracks:
                buses.append((net, drawing.box("met2", 0, bus.bottom, content, bus.top)))
        y = max(row.box.top for row in rows) + BUS_SPACE
    area = drawing.cell.bbox()

    # tap ring, strips, implant and well
    inner = area.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    outer, edge = tap_ring(drawing, inner, block.ring)
    low = edge.bottom
    for bar in bars:
        implant = tap_bar(drawing, inner, edge, bar, block.ring)
        drawing.box("nsdm" if block.ring == "ptap" else "psdm", edge.left, low, edge.right, implant.bottom)
        low = implant.top
    drawing.box("nsdm" if block.ring == "ptap" else "psdm", edge.left, low, edge.right, edge.top)
    if block.ring == "ntap":
        well = outer.enlarged(WELL_OVER, WELL_OVER)
        drawing.box("nwell", well.left, well.bottom, well.right, well.top)
    boundary = outer.enlarged(MARGIN, MARGIN)

    # met3 columns
    share = content // len(block.columns)
    offset = (content - share * len(block.columns)) // 2
    columns = []
    for index, net in enumerate(block.columns):
        middle = (offset + index * share + share // 2) // GRID_NM * GRID_NM
        column = drawing.box("met3", middle - COLUMN // 2, boundary.bottom, middle + COLUMN // 2, boundary.top)
        columns.append((net, column))
        for name, bus in buses:
            if name == net:
                for start in cuts(bus.bottom, bus.top, "via2", 85):
                    drawing.box("via2", middle - 100, start, middle + 100, start + 200)
        if net == block.ring_net:
            stacked_tie(drawing, column, db.Box(outer.left, outer.bottom, outer.right, inner.bottom))
            stacked_tie(drawing, column, db.Box(outer.left, inner.top, outer.right, outer.top))
        if labels:
            drawing.pin("met3", net, db.Box(column.left, boundary.top - PIN_LENGTH, column.right, boundary.top))
    if block.ring_net not in block.columns:
        raise LayoutError(f"{block.name}: no column carries the ring's net {block.ring_net}")

    drawing.box("boundary", boundary.left, boundary.bottom, boundary.right, boundary.top)
    shift = db.Trans(-boundary.left, -boundary.bottom)
    drawing.cell.transform(shift)
    drawing.columns = [(net, column.transformed(shift)) for net, column in columns]
    return drawing


SOURCE_MIRROR = Block(
    name="source_mirror",
    ring="ntap",
    ring_net="vdd",
    parts={"A": Part("top_source", "vbp", "top_n", "vdd"), "B": Part("top_source", "vbp", "top_p", "vdd"),
           "C": Part("tail", "vbt", "tail", "vdd")},
    lines=(Line((Island("CCC", "tail_dummy", "tail_dummy"),), ("vdd", "tail"), ("vbt",)),
           Line((Island("ABABAB", "top_source_dummy", "top_source_dummy"),), ("vdd", "top_n", "top_p"), ("vbp",),
                tap_below=True),
           Line((Island("BABABA", "top_source_dummy", "top_source_dummy"),), ("vdd", "top_p", "top_n"), ("vbp",))),
    columns=("top_n", "vbp", "vbt", "vdd", "tail", "vdd", "vbt", "vbp", "top_p"),
)

# The two sides have sources of their own, so each unit is an island, and the pair reads ABAB.
PMOS_CASCODE = Block(
    name="pmos_cascode",
    ring="ntap",
    ring_net="vdd",
    parts={"A": Part("pmos_cascode", "vcp", "outn", "top_n"), "B": Part("pmos_cascode", "vcp", "outp", "top_p")},
    lines=(Line((Island("A", left="pmos_cascode_dummy"), Island("B"), Island("A"), Island("B", right="pmos_cascode_dummy")),
                ("top_n", "outn", "outp", "top_p"), ("vcp",)),),
    columns=("outn", "top_n", "vcp", "vdd", "vcp", "top_p", "outp"),
)

# one finger a side, the right side drawn as the mirror of the left
NMOS_CASCODE = Block(
    name="nmos_cascode",
    ring="ptap",
    ring_net="vss",
    parts={"A": Part("nmos_cascode", "vcn", "outn", "csource_p"), "B": Part("nmos_cascode", "vcn", "outp", "csource_n")},
    lines=(Line((Island("A", left="nmos_cascode_dummy"), Island("B", left="nmos_cascode_dummy", reverse=True)),
                ("csource_p", "outn", "outp", "csource_n"), ("vcn",)),),
    columns=("outn", "csource_p", "vcn", "vss", "vcn", "csource_n", "outp"),
)

# The inp and fold_p switches sit left, and their mirrors on inn and fold_n right.
CHOPPERS = Block(
    name="choppers",
    ring="ptap",
    ring_net="vss",
    parts={"P": Part("chopper_input", "chop", "inp", "gate_p"), "Q": Part("chopper_input", "chop_b", "inp", "gate_n"),
           "R": Part("chopper_input", "chop_b", "inn", "gate_p"), "S": Part("chopper_input", "chop", "inn", "gate_n"),
           "T": Part("chopper_output", "chop", "fold_p", "csource_p"),
           "U": Part("chopper_output", "chop_b", "fold_p", "csource_n"),
           "V": Part("chopper_output", "chop_b", "fold_n", "csource_p"),
           "W": Part("chopper_output", "chop", "fold_n", "csource_n")},
    lines=(Line((Island("P"), Island("Q"), Island("R", reverse=True), Island("S", reverse=True)),
                ("inp", "gate_p", "gate_n", "inn"), ("chop", "chop_b")),
           Line((Island("T"), Island("U"), Island("V", reverse=True), Island("W", reverse=True)),
                ("fold_p", "csource_p", "csource_n", "fold_n"), ("chop", "chop_b"))),
    columns=("inp", "fold_p", "gate_p", "csource_p", "chop", "chop_b", "vss", "chop_b", "chop", "csource_n", "gate_n",
             "fold_n", "inn"),
)

BIAS_NMOS = Block(
    name="bias_nmos",
    ring="ptap",
    ring_net="vss",
    parts={"A": Part("bias_reference", "ibias", "ibias", "vss"), "B": Part("bias_sink_top", "ibias", "vbp", "vss"),
           "C": Part("bias_sink_tail", "ibias", "vbt", "vss"), "D": Part("bias_sink_cascode", "ibias", "vcp", "vss"),
           "E": Part("bias_vbn", "vbn", "middle_vbn", "vss"),
           "F": Part("bias_nmos_cascode", "vcn", "vcn", "middle_n", whole=True),
           "G": Part("bias_vbn_cascode", "vcn", "vbn", "middle_vbn"),
           "H": Part("bias_nmos_triode", "vcn", "middle_n", "vss")},
    lines=(Line((Island("F"), Island("G")), ("middle_n", "vcn", "middle_vbn", "vbn"), ("vcn",)),
           Line((Island("H"),), ("vss", "middle_n"), ("vcn",)),
           Line((Island("BADC", "bias_mirror_dummy", "bias_mirror_dummy"), Island("E")),
                ("vss", "ibias", "vbp", "vbt", "vcp", "middle_vbn"), ("ibias", "vbn"))),
    columns=("ibias", "vbp", "vbt", "vcp", "vbn", "vcn", "middle_n", "middle_vbn", "vss", "middle_vbn", "middle_n",
             "vcn", "vbn", "vcp", "vbt", "vbp", "ibias"),
)

BIAS_PMOS = Block(
    name="bias_pmos",
    ring="ntap",
    ring_net="vdd",
    parts={"A": Part("bias_top", "vbp", "vbp", "vdd"), "B": Part("bias_source", "vbp", "vcn", "vdd"),
           "C": Part("bias_vbn_source", "vbp", "vbn", "vdd"), "D": Part("bias_tail", "vbt", "vbt", "vdd"),
           "E": Part("bias_pmos_cascode", "vcp", "vcp", "middle_p"),
           "F": Part("bias_pmos_triode", "vcp", "middle_p", "vdd")},
    lines=(Line((Island("F"),), ("vdd", "middle_p"), ("vcp",)),
           Line((Island("E"),), ("middle_p", "vcp"), ("vcp",), tap_below=True),
           Line((Island("D"),), ("vdd", "vbt"), ("vbt",), tap_below=True),
           Line((Island("ABABAB", "bias_source_dummy", "bias_source_dummy"), Island("C")),
                ("vdd", "vbp", "vcn", "vbn"), ("vbp",))),
    columns=("vbp", "vcn", "vbn", "vbt", "vcp", "middle_p", "vdd", "middle_p", "vcp", "vbt", "vbn", "vcn", "vbp"),
)

BLOCKS = {block.name: block for block in (SOURCE_MIRROR, PMOS_CASCODE, NMOS_CASCODE, CHOPPERS, BIAS_NMOS, BIAS_PMOS)}
