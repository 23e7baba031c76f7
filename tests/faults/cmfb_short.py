"""Deliberate test bug for the fault cmfb_short of signoff/first_integrator.toml.

It draws metal 4 and a via3 across the outp side's Cc in a built cmfb GDS, which it rewrites in place, so that the
capacitor's top plate (outp) is shorted to its bottom plate (cmfb). lvs:cmfb must fail.
"""
import argparse
import sys

import klayout.db as db

from lervik_sizer.layout import capacitors
from lervik_sizer.layout.capacitors import VIA3, VIA3_IN_METAL
from lervik_sizer.layout.gds import read_cell
from lervik_sizer.layout.layers import LAYERS
from lervik_sizer.layout.measure import MeasureError

CELL = "cmfb"
TOP, BOTTOM = "outp", "cmfb"
# capm.8 of the kit's deck
CAPM_TO_VIA3 = 140


class Refused(Exception):
    pass


def _shapes(layout, cell, key):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[key]))).merged()


def _site(capm, plate, dielectric):
    """The via3 just outside capm on the first side, right, left, up or down, where the bottom plate holds it and no
    other capm lies near."""
    middle = capm.center()
    reach = CAPM_TO_VIA3 + VIA3 // 2
    for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
        x = middle.x + dx * (capm.width() // 2 + reach)
        y = middle.y + dy * (capm.height() // 2 + reach)
        via = db.Box(x - VIA3 // 2, y - VIA3 // 2, x + VIA3 // 2, y + VIA3 // 2)
        if (db.Region(via.enlarged(VIA3_IN_METAL, VIA3_IN_METAL)) - plate).is_empty() \
                and dielectric.interacting(db.Region(via.enlarged(CAPM_TO_VIA3 - 1, CAPM_TO_VIA3 - 1))).is_empty():
            return via
    raise Refused(f"the bottom plate of the Cc at {capm} leaves no room for a via3 beside it")


def short(path):
    """Draws the short across the first unit of the Cc from TOP to BOTTOM and returns the boxes drawn and the unit's
    capm box, in nm."""
    try:
        found = [unit for unit in capacitors.units(path, CELL) if (unit.top, unit.bottom) == (TOP, BOTTOM)]
    except MeasureError as error:
        raise Refused(str(error)) from None
    if not found:
        raise Refused(f"{path}: the cell {CELL} holds no Cc from {TOP} to {BOTTOM}")
    unit = min(found, key=lambda one: (one.y, one.x))
    layout, cell = read_cell(path, CELL, Refused)
    middle = db.Point(round(unit.x * 1000), round(unit.y * 1000))
    probe = db.Region(db.Box(middle.x - 1, middle.y - 1, middle.x + 1, middle.y + 1))
    dielectric = _shapes(layout, cell, "capm")
    capm = dielectric.interacting(probe).bbox()
    plate = _shapes(layout, cell, "met3").interacting(probe)

    # via3 onto the bottom plate, metal 4 from the top plate over it
    via = _site(capm, plate, dielectric)
    bridge = (db.Box(middle, middle) + via).enlarged(VIA3_IN_METAL, VIA3_IN_METAL)
    cell.shapes(layout.layer(*LAYERS["via3"])).insert(via)
    cell.shapes(layout.layer(*LAYERS["met4"])).insert(bridge)
    layout.write(str(path))
    return capm, via, bridge


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", help="the built cmfb GDS, rewritten in place")
    arguments = parser.parse_args(argv)
    try:
        capm, via, bridge = short(arguments.gds)
    except Refused as error:
        print(f"cmfb_short: {error}", file=sys.stderr)
        return 1
    um = [box.to_dtype(0.001) for box in (bridge, via, capm)]
    print(f"cmfb_short: metal 4 {um[0]} and via3 {um[1]} short the {TOP} Cc at {um[2]} to {BOTTOM} (um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
