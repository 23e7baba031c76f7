import dataclasses

import klayout.db as db

from ..sizes import GRID_NM, nanometres
from .capacitors import CAPM_SPACE, PLATE_OVER, PLATE_SPACE, VIA3, VIA3_IN_METAL, WIDE_SPACE, mim_unit, via3_starts
from .primitives import (CUT, REGION, RING, RING_CLEARANCE, WELL_OVER, Drawing, LayoutError, Unit,
                         mosfet_row, tap_ring)

NAME = "cmfb"
PORTS = ("outp", "outn", "cmfb", "vcm", "vbn", "phi1", "phi1_b", "phi2", "phi2_b", "vdd", "vss")

COLUMN = 400
STRAP = 400
PIN_LENGTH = 600
MARGIN = 400
# between two switch diffusions, wide enough for a metal 3 column over the gap
GAP = 400
# from the p-tap ring to the n-well, past diff/tap.11 and the two ring implants
WELL_GAP = 500
JOIN = 400
METAL_SPACE = 300
# metal 2 around via2 on two sides (via2.5)
VIA2_OVER = 85


@dataclasses.dataclass(frozen=True)
class Switch:
    """One transmission gate of a half: the nets of its outer and inner terminals (toward the cell's edge and its
    axis), the net whose bus lies lowest, and its phase (0 for phi1, 1 for phi2)."""

    name: str
    outer: str
    inner: str
    low: str
    phase: int


# the switches of the outp half from the cell's edge to its axis, which the outn half mirrors
SWITCHES = (
    Switch("top_out", "out", "top", "top", 1),
    Switch("top_vcm", "top", "vcm", "top", 0),
    Switch("bottom_vbn", "vbn", "bottom", "bottom", 0),
    Switch("bottom_cmfb", "bottom", "cmfb", "bottom", 1),
)
GATES = {"nfet_01v8": ("phi1", "phi2"), "pfet_01v8": ("phi1_b", "phi2_b")}
RINGS = {"nfet_01v8": "ptap", "pfet_01v8": "ntap"}


def _net(name, side):
    return {"out": f"out{side}", "top": f"refresh_top_{side}", "bottom": f"refresh_bottom_{side}"}.get(name, name)


def _check(sizes):
    switch_n, switch_p = sizes["cmfb_switch_n"], sizes["cmfb_switch_p"]
    for one in (switch_n, switch_p):
        if one.fingers != 1 or one.units != 1:
            raise LayoutError(f"{NAME}: {one.group} has {one.fingers} fingers in {one.units} units, and the cell "
                              f"draws each switch as one finger")
    if (switch_n.width, switch_n.length) != (switch_p.width, switch_p.length):
        raise LayoutError(f"{NAME}: the switch rows line up their columns, and cmfb_switch_n and cmfb_switch_p differ "
                          f"in width or length")
    cc, cr = sizes["cmfb_cc"], sizes["cmfb_cr"]
    if (cc.width, cc.length) != (cr.width, cr.length):
        raise LayoutError(f"{NAME}: cmfb_cc and cmfb_cr are drawn from one unit, and their units differ")
    return switch_n, switch_p, cc, cr


def _switch_rows(drawing, device, one, y0):
    """The eight switches of one device in a row, the outp half left of the axis at x = 0 and the outn half
    mirrored; returns the rows by (side, switch name), the box that they cover and the metal 2 buses by net."""
    width, length = nanometres(one.width), nanometres(one.length)
    span = 2 * REGION + length
    rows = {}
    x0 = -GAP // 2 - span
    for switch in reversed(SWITCHES):
        for side, left, reverse in (("p", x0, False), ("n", -x0 - span, True)):
            outer, inner = _net(switch.outer, side), _net(switch.inner, side)
            low = _net(switch.low, side)
            high = inner if low == outer else outer
            unit = Unit(one.group, GATES[device][switch.phase], inner, 1)
            rows[side, switch.name] = mosfet_row(drawing, left, y0, [unit], outer, width, length, [low, high],
                                                 list(GATES[device]), reverse=reverse)
        x0 -= GAP + span
    content = db.Box()
    buses = {}
    for row in rows.values():
        content += row.box
        for net, boxes in row.buses.items():
            buses.setdefault(net, []).extend(boxes)
    # a net shared by two neighbours has one bus across their gap
    pairs = [(("p", "bottom_cmfb"), ("n", "bottom_cmfb"), "cmfb")]
    for left, right, net in (("top_out", "top_vcm", "top"), ("bottom_vbn", "bottom_cmfb", "bottom")):
        pairs += [((side, left), (side, right), _net(net, side)) for side in "pn"]
    for first, second, net in pairs:
        joined = rows[first].buses[net][0] + rows[second].buses[net][0]
        buses[net].append(drawing.box("met2", joined.left, joined.bottom, joined.right, joined.top))
    return rows, content, buses


def _ring(drawing, device, content):
    inner = content.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    ring = RINGS[device]
    outer, edge = tap_ring(drawing, inner, ring)
    drawing.box("nsdm" if ring == "ptap" else "psdm", edge.left, edge.bottom, edge.right, edge.top)
    if ring == "ntap":
        well = outer.enlarged(WELL_OVER, WELL_OVER)
        drawing.box("nwell", well.left, well.bottom, well.right, well.top)
        return outer, well
    return outer, outer


def _columns(rows):
    """The x of the centre of each metal 3 column of the outp half, by net; the outn half mirrors them."""
    first, second, third, fourth = (rows["p", switch.name] for switch in SWITCHES)
    half = REGION // 2
    return {
        "out": first.box.left + half,
        "top": (first.box.right + second.box.left) // 2 // GRID_NM * GRID_NM,
        "vcm": second.box.right - half,
        "vbn": third.box.left + half,
        "bottom": (third.box.right + fourth.box.left) // 2 // GRID_NM * GRID_NM,
        "cmfb": 0,
    }


def _via2(drawing, x, bus):
    middle = (bus.bottom + bus.top) // 2 // GRID_NM * GRID_NM
    half = CUT["via2"] // 2
    drawing.box("via2", x - half, middle - half, x + half, middle + half)


def _via3(drawing, x, y):
    drawing.box("via3", x - VIA3 // 2, y - VIA3 // 2, x + VIA3 // 2, y + VIA3 // 2)


def _met4(drawing, x0, y0, x1, y1):
    return drawing.box("met4", min(x0, x1), y0, max(x0, x1), y1)


def _units(drawing, cc, cr, bottom):
    """The MiM units from a plate bottom up: Cr of each side on a plate of its own, then Cc of both sides on one
    cmfb plate. Returns the units of each by side, the outp side left of the axis."""
    width, length = nanometres(cc.width), nanometres(cc.length)
    inside = (PLATE_SPACE + 2 * PLATE_OVER) // 2
    lefts = {"p": -inside - width, "n": inside}
    y = bottom + PLATE_OVER
    drawn = []
    for capacitor in (cr, cc):
        units = {side: [] for side in "pn"}
        for _ in range(capacitor.units):
            for side in "pn":
                units[side].append(mim_unit(drawing, lefts[side], y, capacitor))
            y += length + CAPM_SPACE
        y += PLATE_SPACE + 2 * PLATE_OVER - CAPM_SPACE
        # the units of a side share their plates
        for side in "pn":
            first, last = units[side][0], units[side][-1]
            drawing.box("met3", first.plate.left, first.plate.bottom, last.plate.right, last.plate.top)
            drawing.box("met4", first.top.left, first.top.bottom, last.top.right, last.top.top)
        drawn.append(units)
    refresh, coupling = drawn
    shared = coupling["p"][0].plate + coupling["n"][-1].plate
    drawing.box("met3", shared.left, shared.bottom, shared.right, shared.top)
    return refresh, coupling


def draw(sizes):
    """The cmfb cell from the sizes: the switches in two tap rings below, the MiM units of Cr and Cc above, the outp
    half left of the vertical axis and the outn half mirrored."""
    switch_n, switch_p, cc, cr = _check(sizes)
    drawing = Drawing(NAME)

    # switch rows and their rings
    rows_n, content_n, buses_n = _switch_rows(drawing, "nfet_01v8", switch_n, 0)
    outer_n, _ = _ring(drawing, "nfet_01v8", content_n)
    lift = outer_n.top + WELL_GAP + WELL_OVER + RING + RING_CLEARANCE - content_n.bottom
    rows_p, content_p, buses_p = _switch_rows(drawing, "pfet_01v8", switch_p, lift)
    outer_p, well = _ring(drawing, "pfet_01v8", content_p)
    refresh, coupling = _units(drawing, cc, cr, well.top)

    # The columns end one plate space below the Cr plates, where via3 takes them to metal 4.
    columns = _columns(rows_p)
    bottom = outer_n.bottom - MARGIN
    landing = refresh["p"][0].plate.bottom - PLATE_SPACE - COLUMN // 2
    join_low = (content_n.top + content_p.bottom - 2 * JOIN - METAL_SPACE) // 2 // GRID_NM * GRID_NM
    if join_low < content_n.top + METAL_SPACE:
        raise LayoutError(f"{NAME}: the vcm and vbn joins do not fit between the switch rings")
    joins = {"vcm": (join_low, join_low + JOIN), "vbn": (join_low + JOIN + METAL_SPACE, join_low + 2 * JOIN + METAL_SPACE)}
    for net, (low, high) in joins.items():
        drawing.box("met2", columns[net] - COLUMN // 2, low, -columns[net] + COLUMN // 2, high)

    # metal 3 columns, one a net in each half
    pins = {}
    for side, sign in (("p", 1), ("n", -1)):
        for name, x in columns.items():
            if name == "cmfb" and side == "n":
                continue
            net, x = _net(name, side), sign * x
            pinned = name in ("out", "cmfb") or (side == "p" and name in ("vcm", "vbn"))
            via = CUT["via2"] // 2 + VIA2_OVER
            buses = [bus for bus in buses_n.get(net, []) + buses_p.get(net, []) if bus.left <= x - via and x + via <= bus.right]
            if name in joins:
                buses.append(db.Box(x - COLUMN // 2, joins[name][0], x + COLUMN // 2, joins[name][1]))
            if name == "bottom":
                high = refresh[side][0].plate.bottom + PLATE_OVER
            elif name in joins:
                high = max(bus.top for bus in buses) + METAL_SPACE
            else:
                high = landing + COLUMN // 2
            column = drawing.box("met3", x - COLUMN // 2, bottom if pinned else content_n.bottom, x + COLUMN // 2, high)
            for bus in buses:
                _via2(drawing, x, bus)
            if pinned:
                pins[net] = db.Box(column.left, bottom, column.right, bottom + PIN_LENGTH)

    # straps from the top plates of Cr and Cc and from the cmfb plate down to their columns
    for side, sign in (("p", 1), ("n", -1)):
        x = sign * columns["top"]
        plate = refresh[side][0].top
        if not plate.left + STRAP // 2 <= x <= plate.right - STRAP // 2:
            raise LayoutError(f"{NAME}: the refresh_top column lies outside the Cr top plate")
        drawing.box("met4", x - STRAP // 2, landing - STRAP // 2, x + STRAP // 2, plate.bottom + VIA3_IN_METAL)
        _via3(drawing, x, landing)

        # the output strap runs down outside the Cr unit, one wide space from its top plate
        x = sign * columns["out"]
        first, last = coupling[side][0].top, coupling[side][-1].top
        edge = first.left if side == "p" else first.right
        near, far = edge - sign * WIDE_SPACE, edge - sign * (WIDE_SPACE + STRAP)
        _met4(drawing, far, landing - STRAP // 2, near, last.top)
        _met4(drawing, far, first.bottom, edge, last.top)
        _met4(drawing, far, landing - STRAP // 2, x + sign * COLUMN // 2, landing + STRAP // 2)
        _via3(drawing, x, landing)

    top = coupling["p"][-1].top.top
    drawing.box("met4", -STRAP // 2, landing - STRAP // 2, STRAP // 2, top)
    _via3(drawing, 0, landing)
    for start in via3_starts(coupling["p"][0].top.bottom, top, VIA3_IN_METAL):
        drawing.box("via3", -VIA3 // 2, start, VIA3 // 2, start + VIA3)

    # boundary, with the gate lines and supplies taken to its left edge
    box = drawing.cell.bbox()
    boundary = db.Box(box.left - MARGIN, bottom, box.right + MARGIN, box.top + MARGIN)
    for device, rows, ring, supply in (("nfet_01v8", rows_n, outer_n, "vss"), ("pfet_01v8", rows_p, outer_p, "vdd")):
        row = next(iter(rows.values()))
        for net in GATES[device]:
            bus = row.buses[net][-1]
            drawing.box("met2", boundary.left, bus.bottom, boundary.right, bus.top)
            pins[net] = db.Box(boundary.left, bus.bottom, boundary.left + PIN_LENGTH, bus.top)
        middle = (ring.bottom + ring.top) // 2 // GRID_NM * GRID_NM
        drawing.box("met1", boundary.left, middle - PIN_LENGTH // 2, ring.left + RING, middle + PIN_LENGTH // 2)
        pins[supply] = db.Box(boundary.left, middle - PIN_LENGTH // 2, boundary.left + PIN_LENGTH,
                              middle + PIN_LENGTH // 2)
    metals = {"vss": "met1", "vdd": "met1", "phi1": "met2", "phi2": "met2", "phi1_b": "met2", "phi2_b": "met2"}
    for port in PORTS:
        drawing.pin(metals.get(port, "met3"), port, pins[port])

    drawing.box("boundary", boundary.left, boundary.bottom, boundary.right, boundary.top)
    drawing.cell.transform(db.Trans(-boundary.left, -boundary.bottom))
    return drawing
