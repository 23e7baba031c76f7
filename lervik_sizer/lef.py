from pathlib import Path

import klayout.db as db

from .layout.gds import read_cell
from .layout.layers import LAYERS, METALS

# direction and use of each port; a port not named is an INOUT signal
PORTS = {
    "input_pair": {"inp": ("INPUT", "SIGNAL"), "inn": ("INPUT", "SIGNAL")},
    "sink_mirror": {"vbn": ("INPUT", "SIGNAL"), "cmfb": ("INPUT", "SIGNAL"), "vss": ("INOUT", "GROUND")},
    "source_mirror": {"vbp": ("INPUT", "SIGNAL"), "vbt": ("INPUT", "SIGNAL"), "vdd": ("INOUT", "POWER")},
    "ota": {"inp": ("INPUT", "SIGNAL"), "inn": ("INPUT", "SIGNAL"), "outp": ("OUTPUT", "SIGNAL"),
            "outn": ("OUTPUT", "SIGNAL"), "cmfb": ("INPUT", "SIGNAL"), "vbn": ("OUTPUT", "SIGNAL"),
            "ibias": ("INPUT", "SIGNAL"), "chop": ("INPUT", "SIGNAL"), "chop_b": ("INPUT", "SIGNAL"),
            "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND")},
    "cmfb": {"outp": ("INPUT", "SIGNAL"), "outn": ("INPUT", "SIGNAL"), "cmfb": ("OUTPUT", "SIGNAL"),
             "vcm": ("INPUT", "SIGNAL"), "vbn": ("INPUT", "SIGNAL"), "phi1": ("INPUT", "SIGNAL"),
             "phi1_b": ("INPUT", "SIGNAL"), "phi2": ("INPUT", "SIGNAL"), "phi2_b": ("INPUT", "SIGNAL"),
             "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND")},
}


class AbstractError(ValueError):
    pass


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def _boxes(region):
    return [polygon.bbox() for polygon in region.decompose_trapezoids_to_region().each()]


def abstract(gds, name):
    """The LEF of one cell: its boundary, a PIN for each port label on the metal under it, and OBS over the rest."""
    layout, cell = read_cell(gds, name, AbstractError)
    boundary = _region(layout, cell, LAYERS["boundary"])
    if boundary.is_empty():
        raise AbstractError(f"{name} has no boundary shape on {LAYERS['boundary']}")
    outline = boundary.bbox()
    if outline.left != 0 or outline.bottom != 0:
        raise AbstractError(f"{name} has its boundary at {outline}, not at the origin")
    pins, taken = {}, {metal: db.Region() for metal in METALS}
    for metal, (_, drawing, _, label) in METALS.items():
        index = layout.find_layer(*label)
        if index is None:
            continue
        wires = _region(layout, cell, drawing)
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            under = wires.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)))
            if under.is_empty():
                raise AbstractError(f"{name}: the label {text.string} at ({text.x / 1000:g}, {text.y / 1000:g}) lies on no {metal}")
            pins.setdefault(text.string, {}).setdefault(metal, db.Region())
            pins[text.string][metal] += under
            taken[metal] += under
    if not pins:
        raise AbstractError(f"{name} has no port label on metal")
    uses = PORTS.get(name, {})
    lines = [f"# {name}, written by lervik_sizer from its GDS", "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', f"MACRO {name}", "  CLASS BLOCK ;",
             f"  FOREIGN {name} 0 0 ;", "  ORIGIN 0 0 ;", f"  SIZE {outline.width() / 1000:g} BY {outline.height() / 1000:g} ;",
             "  SYMMETRY X Y ;"]
    for port in sorted(pins):
        direction, use = uses.get(port, ("INOUT", "SIGNAL"))
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal, region in pins[port].items():
            lines.append(f"      LAYER {METALS[metal][0]} ;")
            lines += [f"        RECT {_rect(box)} ;" for box in _boxes(region.merged())]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for metal, (lef_name, drawing, _, _) in METALS.items():
        rest = _region(layout, cell, drawing) - taken[metal]
        if not rest.is_empty():
            lines.append(f"    LAYER {lef_name} ;")
            lines += [f"      RECT {_rect(box)} ;" for box in _boxes(rest)]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def _rect(box):
    return " ".join(f"{value / 1000:.3f}" for value in (box.left, box.bottom, box.right, box.top))


def write(gds, name, folder):
    path = Path(folder) / f"{name}.lef"
    text = abstract(gds, name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
