import dataclasses

import klayout.db as db

from ..sizes import GRID_NM
from . import blocks, cells
from .primitives import Drawing, LayoutError

BLOCK_GAP = 2000
LANE_GAP = 2000
TRUNK = 400
TRUNK_PITCH = 1000
STRAP = 600
TRACK_PITCH = 1200
TRACK_START = 1000
VIA3 = 200
PIN_LENGTH = 600
MARGIN = 400

PORTS = ("inp", "inn", "outp", "outn", "cmfb", "vbn", "ibias", "chop", "chop_b", "vdd", "vss")

# Nets of one half and their mirrors in the other. The rest are shared, and reach a trunk on each side that needs one.
MIRROR = {"inp": "inn", "gate_p": "gate_n", "fold_p": "fold_n", "csource_p": "csource_n", "outn": "outp", "top_n": "top_p"}
MIRROR.update({right: left for left, right in MIRROR.items()})
LEFT = {"inp", "gate_p", "fold_p", "csource_p", "outn", "top_n"}
# The chopper clocks take the outermost trunks, beyond vss. Beside the cmfb trunk, chop_b coupled 12.9 fF into that
# floating node and chop 0.05 fF, and each toggle moved the integrator's output common mode by about 47 mV.
CLOCKS = ("chop", "chop_b")


@dataclasses.dataclass(frozen=True)
class Placed:
    """A block in the stack, with the nets of the OTA that its own nets stand for."""

    name: str
    nets: dict = dataclasses.field(default_factory=dict)


# top to bottom: the PMOS blocks under vdd, the NMOS blocks over vss
STACK = (
    Placed("bias_pmos"),
    Placed("source_mirror"),
    Placed("pmos_cascode"),
    Placed("input_pair", {"inp": "gate_p", "inn": "gate_n", "drain_p": "fold_p", "drain_n": "fold_n"}),
    Placed("nmos_cascode"),
    Placed("choppers"),
    Placed("sink_mirror", {"drain_p": "fold_p", "drain_n": "fold_n"}),
    Placed("bias_nmos"),
)


def _block(name, sizes):
    if name in cells.ARRAYS:
        return cells.draw(cells.ARRAYS[name], sizes, labels=False)
    return blocks.draw(blocks.BLOCKS[name], sizes, labels=False)


def _canonical(net):
    """The name that a net and its mirror share, for the order of the trunks."""
    return MIRROR[net] if net in MIRROR and net not in LEFT else net


def draw(sizes, stack=STACK, ports=PORTS, name="ota"):
    """The OTA: its blocks stacked about one vertical axis, each column joined on metal 4 to a metal 3 trunk of its
    net beside the stack, the left half's nets on the left and their mirrors on the right."""
    drawing = Drawing(name)
    drawn = [(placed, _block(placed.name, sizes)) for placed in stack]
    half = max(block.cell.bbox().width() for _, block in drawn) // 2

    # stack from the bottom up
    columns = []
    spans = []
    y = 0
    for placed, block in reversed(drawn):
        box = block.cell.bbox()
        x = -(box.width() // 2) // GRID_NM * GRID_NM
        child = drawing.layout.create_cell(placed.name)
        child.copy_tree(block.cell)
        drawing.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(x, y)))
        placed_columns = [(placed.nets.get(net, net), column.moved(x, y)) for net, column in block.columns]
        columns.append((placed, placed_columns))
        spans.append((placed.name, y, y + box.height()))
        y += box.height() + BLOCK_GAP

    # nets that leave a block
    blocks_of = {}
    for placed, placed_columns in columns:
        for net, _ in placed_columns:
            blocks_of.setdefault(net, set()).add(placed.name)
    routed = {net for net, names in blocks_of.items() if len(names) > 1 or net in ports}

    # one track over the block for each mirrored pair of columns
    straps = []
    for (placed, placed_columns), (_, bottom, top) in zip(columns, spans):
        ordered = sorted(placed_columns, key=lambda item: item[1].center().x)
        pairs = [(ordered[index], ordered[-1 - index]) for index in range((len(ordered) + 1) // 2)]
        track = 0
        for pair in pairs:
            wanted = [item for item in dict.fromkeys(pair) if item[0] in routed]
            if not wanted:
                continue
            middle = bottom + TRACK_START + track * TRACK_PITCH
            if middle + STRAP // 2 > top - TRACK_START:
                raise LayoutError(f"{name}: the columns of {placed.name} need more tracks than its height holds")
            track += 1
            for net, column in wanted:
                centre = column.center().x
                sides = ["left"] if centre < 0 else ["right"] if centre > 0 else ["left", "right"]
                if net in MIRROR:
                    own = "left" if net in LEFT else "right"
                    if own not in sides:
                        raise LayoutError(f"{name}: the column of {net} in {placed.name} lies in the other half")
                    sides = [own]
                for side in sides:
                    straps.append((net, side, column, middle))

    # trunks beside the stack, the right lane the mirror of the left
    needed = {(net, side) for net, side, _, _ in straps}
    for port in ports:
        if not any(net == port for net, _ in needed):
            raise LayoutError(f"{name}: the port {port} reaches no column, so it can't be labelled")
    order = sorted({_canonical(net) for net, _ in needed}, key=lambda net: (net in CLOCKS, net))
    top = max(stop for _, _, stop in spans)
    trunks = {}
    for (net, side) in sorted(needed):
        slot = order.index(_canonical(net))
        offset = half + LANE_GAP + slot * TRUNK_PITCH
        centre = -offset - TRUNK // 2 if side == "left" else offset + TRUNK // 2
        heights = [middle for strap_net, strap_side, _, middle in straps if (strap_net, strap_side) == (net, side)]
        low = min(heights) - STRAP // 2
        high = top + MARGIN if net in ports else max(heights) + STRAP // 2
        trunks[net, side] = drawing.box("met3", centre - TRUNK // 2, low, centre + TRUNK // 2, high)

    # metal 4 straps, with a via at each end
    for net, side, column, middle in straps:
        trunk = trunks[net, side]
        left, right = sorted((trunk, column), key=lambda box: box.left)
        drawing.box("met4", left.left, middle - STRAP // 2, right.right, middle + STRAP // 2)
        for box in (trunk, column):
            centre = box.center().x // GRID_NM * GRID_NM
            drawing.box("via3", centre - VIA3 // 2, middle - VIA3 // 2, centre + VIA3 // 2, middle + VIA3 // 2)

    # ports at the top edge
    for (net, side), trunk in trunks.items():
        if net in ports:
            drawing.pin("met3", net, db.Box(trunk.left, trunk.top - PIN_LENGTH, trunk.right, trunk.top))

    boundary = drawing.cell.bbox().enlarged(MARGIN, MARGIN)
    boundary = db.Box(boundary.left, boundary.bottom, boundary.right, max(boundary.top - MARGIN, top + MARGIN))
    drawing.box("boundary", boundary.left, boundary.bottom, boundary.right, boundary.top)
    drawing.cell.transform(db.Trans(-boundary.left, -boundary.bottom))
    return drawing
