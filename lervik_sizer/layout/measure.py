import dataclasses

import klayout.db as db

from .gds import read_cell
from .layers import LAYERS, METALS


class MeasureError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Gate:
    net: str
    width: float
    length: float
    x: float
    y: float
    pmos: bool = False


# conducting layers from poly up, each joined to the next by the cut between them
_STACK = [("poly", "licon"), ("li", "mcon"), ("met1", "via1"), ("met2", "via2"), ("met3", "via3"), ("met4", None)]


def gates(gds, name, labelled=True):
    """Every gate of a cell, as poly over diffusion: its net by the port labels, W and L in um, its centre, and
    whether it lies in an n-well. Without labelled, a gate on an inner net has the net ''."""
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
    for metal, (_, _, _, label) in METALS.items():
        texts = tracer.make_text_layer(layout.layer(*label), f"{metal}_label")
        tracer.connect(wires[metal], texts)
    tracer.extract_netlist()

    found = []
    diffusion = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["diff"])))
    channels = (db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["poly"]))) & diffusion).merged()
    wells = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["nwell"]))).merged()
    for channel in channels.each():
        box = channel.bbox()
        if not channel.is_box():
            raise MeasureError(f"{name}: the gate at {box} is not a rectangle")
        middle = box.center()
        across = all(diffusion.interacting(db.Region(db.Box(x - 1, middle.y - 1, x + 1, middle.y + 1))).count()
                     for x in (box.left - 2, box.right + 2))
        along = all(diffusion.interacting(db.Region(db.Box(middle.x - 1, y - 1, middle.x + 1, y + 1))).count()
                    for y in (box.bottom - 2, box.top + 2))
        if across == along:
            raise MeasureError(f"{name}: the gate at {box} has no source and drain on opposite sides")
        length, width = (box.width(), box.height()) if across else (box.height(), box.width())
        net = tracer.probe_net(wires["poly"], middle)
        label = net.expanded_name() if net is not None else ""
        if not label or label.startswith("$"):
            if labelled:
                raise MeasureError(f"{name}: the gate at {box} reaches no port label")
            label = ""
        pmos = not wells.interacting(db.Region(box)).is_empty()
        found.append(Gate(label, width / 1000, length / 1000, middle.x / 1000, middle.y / 1000, pmos))
    if not found:
        raise MeasureError(f"{name} has no gate")
    return found
