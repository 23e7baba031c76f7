import math
import shutil
from pathlib import Path

import pytest

from lervik_sizer import mim
from lervik_sizer.tables.sweep import library

from conftest import simulate

FREQUENCY = 1e6
SIDES = (6.9, 11.0)


def kit_capacitance(section, folder):
    lines = [f"MiM units at the {section} section", f".lib {library()} {section}"]
    echoes = []
    for index, side in enumerate(SIDES):
        lines += [f"V{index} a{index} 0 0 ac 1",
                  f"X{index} a{index} 0 sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}"]
        echoes += [f"let c{index} = abs(imag(i(V{index}))) / (2 * pi * {FREQUENCY:g})",
                   f"echo c{index} = $&c{index}"]
    control = [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", *echoes, ".endc", ".end", ""]
    values = simulate("\n".join(lines + control), folder)
    return [values[f"c{index}"] for index in range(len(SIDES))]


@pytest.mark.parametrize("corner, section", [("typical", "tt"), ("low", "ll"), ("high", "hh")])
def test_capacitance_agrees_with_an_ac_run_of_the_kit(tmp_path, corner, section):
    simulated = kit_capacitance(section, tmp_path)
    for side, value in zip(SIDES, simulated):
        assert mim.capacitance(side, side, corner) == pytest.approx(value, rel=0.01)


@pytest.mark.parametrize("target", [0.1e-12, 0.25e-12])
def test_square_unit_comes_near_its_target(target):
    side = mim.square_side(target)
    assert round(side * 1000) % 5 == 0 and math.isclose(side * 1000, round(side * 1000))
    assert mim.capacitance(side, side) == pytest.approx(target, rel=0.005)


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
