import math
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from lervik_sizer import mim, spec
from lervik_sizer.layout import capacitors
from lervik_sizer.layout.measure import MeasureError
from lervik_sizer.layout.primitives import Drawing, LayoutError
from lervik_sizer.sizes import Capacitor
from lervik_sizer.tables.sweep import library

from conftest import ROOT, simulate

FREQUENCY = 1e6
SIDES = (6.9, 11.0)


def kit_capacitance(section, folder, sizes=None):
    """Capacitance in F of MiM units of (width, length) in um, squares of SIDES unless given, from an AC run of the
    kit at one library section."""
    sizes = sizes or [(side, side) for side in SIDES]
    lines = [f"MiM units at the {section} section", f".lib {library()} {section}"]
    echoes = []
    for index, (width, length) in enumerate(sizes):
        lines += [f"V{index} a{index} 0 0 ac 1",
                  f"X{index} a{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width:g} l={length:g}"]
        echoes += [f"let c{index} = abs(imag(i(V{index}))) / (2 * pi * {FREQUENCY:g})",
                   f"echo c{index} = $&c{index}"]
    control = [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", *echoes, ".endc", ".end", ""]
    values = simulate("\n".join(lines + control), folder)
    return [values[f"c{index}"] for index in range(len(sizes))]


@pytest.mark.parametrize("corner, section", [("typical", "tt"), ("low", "ll"), ("high", "hh")])
def test_capacitance_agrees_with_an_ac_run_of_the_kit(tmp_path, corner, section):
    simulated = kit_capacitance(section, tmp_path)
    for side, value in zip(SIDES, simulated):
        assert mim.capacitance(side, side, corner) == pytest.approx(value, rel=0.01, abs=0)


@pytest.mark.parametrize("target", [0.1e-12, 0.25e-12])
def test_square_unit_comes_near_its_target(target):
    side = mim.square_side(target)
    assert round(side * 1000) % 5 == 0 and math.isclose(side * 1000, round(side * 1000))
    assert mim.capacitance(side, side) == pytest.approx(target, rel=0.005, abs=0)


def test_missing_kit_file_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(mim.MimError, match=r"models_capacitors\.spice is missing"):
        mim.capacitance(6.9, 6.9)


def test_missing_kit_value_is_named(tmp_path, monkeypatch):
    kit = Path(library()).parent
    copy = tmp_path / "sky130A" / "libs.tech" / "combined"
    for name in ("sky130.lib.spice", "continuous/models_capacitors.spice", "continuous/parameters_cap_nom.spice"):
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit / name, copy / name)
    parameters = copy / "continuous" / "parameters_cap_nom.spice"
    parameters.write_text("".join(line for line in parameters.read_text().splitlines(keepends=True)
                                  if "sw_cap_mim_dw" not in line))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(mim.MimError, match=r"parameters_cap_nom\.spice holds no sw_cap_mim_dw"):
        mim.capacitance(6.9, 6.9)


def test_unknown_corner_is_refused():
    with pytest.raises(mim.MimError, match="middle"):
        mim.capacitance(6.9, 6.9, corner="middle")


def test_spread_is_one_at_the_typical_corner_and_refuses_an_unknown_one():
    assert mim.spread(6.92, 11.03, "typical") == 1.0
    with pytest.raises(mim.MimError, match="middle"):
        mim.spread(6.92, 6.92, "middle")


def test_small_units_spread_more():
    assert mim.spread(3.4, 3.4, "low") < mim.spread(10.46, 10.46, "low") < 1 < mim.spread(10.46, 10.46, "high")
    assert mim.spread(3.4, 3.4, "high") > mim.spread(10.46, 10.46, "high")


def _draw_units(path, capacitors_to_draw):
    drawing = Drawing("units")
    x = 0
    for capacitor in capacitors_to_draw:
        unit = capacitors.mim_unit(drawing, x, 0, capacitor)
        x = unit.plate.right + capacitors.PLATE_SPACE + capacitors.PLATE_OVER
    drawing.write(path)
    return drawing


@pytest.fixture(scope="module")
def drawn_units(tmp_path_factory):
    """One unit at the plan's 0.25 pF and one at the cmfb's unit, drawn and measured back from the written GDS."""
    cmfb_unit = spec.load(ROOT / "specs" / "first_integrator.toml").cmfb_unit
    sides = [mim.square_side(target) for target in (0.25e-12, cmfb_unit)]
    path = tmp_path_factory.mktemp("units") / "units.gds"
    _draw_units(path, [Capacitor("unit", 1, side, side) for side in sides])
    measured = sorted(capacitors.units(path, "units"), key=lambda unit: unit.x)
    return sides, measured


def test_drawn_units_measure_as_drawn(drawn_units):
    sides, measured = drawn_units
    assert [(unit.width, unit.length) for unit in measured] == [(side, side) for side in sides]
    assert sides[0] == pytest.approx(11.0, abs=0.1)


@pytest.mark.parametrize("corner", ["low", "high"])
def test_spread_of_the_drawn_units_agrees_with_the_kit(drawn_units, tmp_path, corner):
    _, measured = drawn_units
    sizes = [(unit.width, unit.length) for unit in measured]
    typical = kit_capacitance(mim.SECTIONS["typical"], tmp_path, sizes)
    at_corner = kit_capacitance(mim.SECTIONS[corner], tmp_path, sizes)
    for (width, length), value, reference in zip(sizes, at_corner, typical):
        assert mim.spread(width, length, corner) == pytest.approx(value / reference, rel=0.01)


def test_unit_under_the_kit_minimum_is_refused(tmp_path):
    _draw_units(tmp_path / "smallest.gds", [Capacitor("unit", 1, 2.0, 2.0)])
    for width, length in ((1.995, 2.0), (2.0, 1.995)):
        with pytest.raises(LayoutError, match="smallest side of 2 um"):
            _draw_units(tmp_path / "small.gds", [Capacitor("unit", 1, width, length)])


def test_measuring_a_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(MeasureError):
        capacitors.units(tmp_path / "none.gds", "units")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x05not a layout")
    with pytest.raises(MeasureError):
        capacitors.units(garbled, "units")


def test_measuring_a_layout_without_units_fails(built):
    with pytest.raises(MeasureError, match="no MiM unit"):
        capacitors.units(built / "gds" / "input_pair.gds", "input_pair")
    with pytest.raises(MeasureError, match="no cell"):
        capacitors.units(built / "gds" / "input_pair.gds", "units")


def _broken(tmp_path, change):
    drawing = _draw_units(tmp_path / "unit.gds", [Capacitor("unit", 1, 4.0, 4.0)])
    change(drawing)
    path = tmp_path / "broken.gds"
    drawing.write(path)
    return path


def test_a_unit_without_its_plate_or_top_contact_fails(tmp_path):
    for layer, reason in (("met3", "no metal 3 plate"), ("via3", "no via3")):
        path = _broken(tmp_path, lambda drawing: drawing.cell.shapes(drawing.layer(layer)).clear())
        with pytest.raises(MeasureError, match=reason):
            capacitors.units(path, "units")


def test_a_plate_short_over_the_edge_of_the_plate_fails(tmp_path):
    def short(drawing):
        drawing.box("met4", -140, 0, 4000, 4000)
        drawing.box("via3", -120, 2000, -20, 2100)

    with pytest.raises(MeasureError, match="one net"):
        capacitors.units(_broken(tmp_path, short), "units")


def test_a_capm_that_is_not_a_rectangle_fails(tmp_path):
    path = _broken(tmp_path, lambda drawing: drawing.box("capm", 4000, 0, 4500, 1000))
    with pytest.raises(MeasureError, match="not a rectangle"):
        capacitors.units(path, "units")
