import dataclasses

import klayout.db as db

from ..sizes import GRID_NM, nanometres
from .gds import read_cell
from .layers import LAYERS, METALS
from .measure import MeasureError
from .primitives import LayoutError

# cap_mim_m3_1 rules of the kit's KLayout deck and Magic rules, in nm
# The kit's MiM generators in Magic and KLayout take no side under 2 um, which is above the 1 um of capm.1.
SMALLEST_SIDE = 2000
PLATE_OVER = 140
PLATE_SPACE = 1200
CAPM_SPACE = 840
VIA3 = 200
VIA3_SPACE = 200
VIA3_IN_CAPM = 140
VIA3_IN_METAL = 100
# the spacing of metal 4 next to a plate wider than 3 um (m4.5ab)
WIDE_SPACE = 400


@dataclasses.dataclass(frozen=True)
class Mim:
    """The drawn boxes of one MiM unit: capm, its metal 3 bottom plate and its metal 4 top plate."""

    capm: db.Box
    plate: db.Box
    top: db.Box


def via3_starts(start, end, margin):
    """Starts of the via3 cuts that fit between start and end with margin at each end, centred."""
    count = (end - start - 2 * margin + VIA3_SPACE) // (VIA3 + VIA3_SPACE)
    if count < 1:
        raise LayoutError(f"no via3 fits between {start} and {end} nm")
    span = count * VIA3 + (count - 1) * VIA3_SPACE
    first = (start + (end - start - span) // 2) // GRID_NM * GRID_NM
    return [first + index * (VIA3 + VIA3_SPACE) for index in range(count)]


def mim_unit(drawing, x, y, capacitor):
    """One cap_mim_m3_1 unit of the capacitor's width (along x) and length (along y) with capm's lower-left corner at
    (x, y) in nm: capm on a metal 3 plate, and via3 cuts over the whole of capm up to a metal 4 top plate."""
    width, length = nanometres(capacitor.width), nanometres(capacitor.length)
    if min(width, length) < SMALLEST_SIDE:
        raise LayoutError(f"{capacitor.group}: a MiM unit of {capacitor.width:g} by {capacitor.length:g} um is under "
                          f"the kit's smallest side of {SMALLEST_SIDE / 1000:g} um")
    capm = drawing.box("capm", x, y, x + width, y + length)
    plate = drawing.box("met3", x - PLATE_OVER, y - PLATE_OVER, x + width + PLATE_OVER, y + length + PLATE_OVER)
    for left in via3_starts(x, x + width, VIA3_IN_CAPM):
        for bottom in via3_starts(y, y + length, VIA3_IN_CAPM):
            drawing.box("via3", left, bottom, left + VIA3, bottom + VIA3)
    top = drawing.box("met4", x, y, x + width, y + length)
    return Mim(capm, plate, top)


@dataclasses.dataclass(frozen=True)
class MeasuredUnit:
    """One MiM unit measured from a layout: capm width and length in um, the port labels of its plates (None for a
    net that reaches no port label) and its centre in um."""

    width: float
    length: float
    top: str | None
    bottom: str | None
    x: float
    y: float


# conducting layers from poly up to metal 3, each joined to the next by the cut between them
_STACK = [("poly", "licon"), ("li", "mcon"), ("met1", "via1"), ("met2", "via2"), ("met3", None)]


def _label(net):
    name = net.expanded_name() if net is not None else ""
    return None if not name or name.startswith("$") else name


def units(gds, name):
    """Every MiM unit of a cell, as capm over metal 3: its size, the nets of its plates and its centre.

    A via3 inside capm joins the top plate to metal 4 and one outside joins metal 3 to metal 4, so the plates are
    traced apart."""
    layout, cell = read_cell(gds, name, MeasureError)
    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(key):
        return tracer.make_layer(layout.layer(*LAYERS[key]), key)

    wires = {}
    for key, cut in _STACK:
        wires[key] = layer(key)
        tracer.connect(wires[key])
        if cut:
            wires[cut] = layer(cut)
            tracer.connect(wires[cut])
    for (key, cut), (above, _) in zip(_STACK, _STACK[1:]):
        tracer.connect(wires[key], wires[cut])
        tracer.connect(wires[cut], wires[above])
    wires["met4"] = layer("met4")
    tracer.connect(wires["met4"])
    capm, via3 = layer("capm"), layer("via3")
    top_cut, wire_cut = via3 & capm, via3 - capm
    tracer.register(top_cut, "via3_capm")
    tracer.register(wire_cut, "via3_wire")
    for region in (capm, top_cut, wire_cut):
        tracer.connect(region)
    tracer.connect(capm, top_cut)
    tracer.connect(top_cut, wires["met4"])
    tracer.connect(wires["met3"], wire_cut)
    tracer.connect(wire_cut, wires["met4"])
    for metal, (_, _, _, label) in METALS.items():
        texts = tracer.make_text_layer(layout.layer(*label), f"{metal}_label")
        tracer.connect(wires[metal], texts)
    tracer.extract_netlist()

    plates = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["met3"]))).merged()
    cuts = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["via3"])))
    found = []
    for shape in db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["capm"]))).merged().each():
        box = shape.bbox()
        if not shape.is_box():
            raise MeasureError(f"{name}: the capm at {box} is not a rectangle")
        if not plates.covering(db.Region(box)).count():
            raise MeasureError(f"{name}: the capm at {box} has no metal 3 plate under the whole of it")
        if not (cuts & db.Region(box)).count():
            raise MeasureError(f"{name}: the capm at {box} has no via3 to its top plate")
        middle = box.center()
        top = tracer.probe_net(capm, middle)
        bottom = tracer.probe_net(wires["met3"], middle)
        if top.cluster_id == bottom.cluster_id:
            raise MeasureError(f"{name}: the capm at {box} has its plates on one net")
        found.append(MeasuredUnit(box.width() / 1000, box.height() / 1000, _label(top), _label(bottom),
                          middle.x / 1000, middle.y / 1000))
    if not found:
        raise MeasureError(f"{name} has no MiM unit")
    return found
