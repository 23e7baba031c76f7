import subprocess
import sys
import tomllib

import pytest

from lervik_sizer import spec
from lervik_sizer.units import UnitError, parse

from conftest import ROOT

SPEC = ROOT / "specs" / "first_integrator.toml"


def document():
    return tomllib.loads(SPEC.read_text())


def refused(changed, key):
    with pytest.raises(spec.SpecificationError) as error:
        spec.from_document(changed)
    assert error.value.key == key, str(error.value)
    return str(error.value)


def test_default_values_are_those_of_the_architecture():
    loaded = spec.load(SPEC)
    assert loaded.vdd == (1.62, 1.98)
    assert loaded.temperature == (-40.0, 125.0)
    assert loaded.cload == pytest.approx(2e-12, rel=1e-9, abs=0)
    assert loaded.vcmi == pytest.approx(0.15)
    assert loaded.vcm_fraction == pytest.approx(0.5)
    assert loaded.clock == pytest.approx(1e6)
    assert loaded.phase == pytest.approx(480e-9, rel=1e-9, abs=0)
    assert loaded.cx_range == pytest.approx((0.8e-12, 1.2e-12), rel=1e-9, abs=0)
    assert loaded.oversampling == 256
    assert loaded.stray == pytest.approx((0.0, 1e-12), rel=1e-9, abs=0)
    assert loaded.capacitor_unit == pytest.approx(0.25e-12, rel=1e-9, abs=0)
    assert (loaded.feedback_most, loaded.dac_units, loaded.icmfb_most) == (20, 1, 4)
    assert loaded.cmfb_cc == pytest.approx(0.2e-12, rel=1e-9, abs=0)
    assert loaded.cmfb_time_constants == 10
    assert loaded.chopper_pole_ratio == 10
    assert loaded.settling_accuracy == pytest.approx(0.001)
    assert loaded.slewing == pytest.approx(20e-9, rel=1e-9, abs=0)
    assert loaded.ugf_margin == pytest.approx(0.1)
    assert loaded.gain_margin == pytest.approx(2.0)
    assert loaded.headroom_margin == pytest.approx(0.05)
    assert loaded.icmfb_residual == pytest.approx(0.02)
    assert loaded.bench_shift == pytest.approx(0.05)
    assert loaded.drive_current == pytest.approx(9e-6)
    assert loaded.bias_branch == pytest.approx(10e-6)


def test_missing_file():
    with pytest.raises(spec.SpecificationError, match="can't be read"):
        spec.load(ROOT / "specs" / "nothing_here.toml")


def test_garbled_toml(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(SPEC.read_text().replace('nominal = "1.8 V"', 'nominal = "1.8 V'))
    with pytest.raises(spec.SpecificationError, match="not valid TOML"):
        spec.load(path)


def test_unknown_keys():
    changed = document()
    changed["supply"]["vddd"] = "1.8 V"
    refused(changed, "supply.vddd")
    changed = document()
    changed["power"] = {}
    refused(changed, "power")
    changed = document()
    changed["rows"] = {"ugf": {"figure": "ac.ugf_mhz", "min": "20 MHz"}}
    refused(changed, "rows")


def test_missing_keys():
    changed = document()
    del changed["load"]["cload"]
    refused(changed, "load.cload")
    changed = document()
    del changed["clock"]
    refused(changed, "clock")


def test_wrong_units():
    changed = document()
    changed["load"]["cload"] = "2 pV"
    assert "not in F" in refused(changed, "load.cload")
    changed = document()
    changed["supply"]["vdd"] = ["1.62 V", "1.98 A"]
    refused(changed, "supply.vdd")
    changed = document()
    changed["temperature"]["nominal"] = 27
    refused(changed, "temperature.nominal")
    changed = document()
    changed["sensor"]["oversampling"] = "256"
    refused(changed, "sensor.oversampling")


def test_just_past_physical_ranges():
    changed = document()
    changed["supply"]["vdd"] = ["1.62 V", "5 V"]
    changed["supply"]["nominal"] = "1.8 V"
    spec.from_document(changed)
    changed["supply"]["vdd"] = ["1.62 V", "5.01 V"]
    refused(changed, "supply.vdd")
    changed = document()
    changed["temperature"]["range"] = ["-273.16 C", "125 C"]
    refused(changed, "temperature.range")
    changed = document()
    changed["load"]["cload"] = "-2 pF"
    refused(changed, "load.cload")
    changed = document()
    changed["sensor"]["stray"] = ["-0.001 pF", "1 pF"]
    refused(changed, "sensor.stray")
    changed["sensor"]["stray"] = ["0 pF", "1 pF"]
    changed["capacitors"]["feedback_most"] = 0
    refused(changed, "capacitors.feedback_most")
    changed = document()
    changed["margins"]["ugf"] = "100.1 %"
    refused(changed, "margins.ugf")


def test_inconsistent_values():
    changed = document()
    changed["supply"]["vdd"] = ["1.98 V", "1.62 V"]
    refused(changed, "supply.vdd")
    changed = document()
    changed["sensor"]["cx_nominal"] = "1.3 pF"
    refused(changed, "sensor.cx_nominal")
    changed = document()
    changed["clock"]["phase"] = "500 ns"
    refused(changed, "clock.phase")
    changed = document()
    changed["sensor"]["stray"] = ["1 pF", "0 pF"]
    refused(changed, "sensor.stray")


@pytest.mark.parametrize("key, value", [
    ("cmfb.cc", "0.225 pF"),
    ("cmfb.cr", "0.075 pF"),
    ("sensor.cx_nominal", "1.1 pF"),
])
def test_capacitors_are_whole_units(key, value):
    changed = document()
    section, name = key.split(".")
    changed[section][name] = value
    assert "whole number" in refused(changed, key)


def test_whole_units_allow_rounding():
    changed = document()
    changed["cmfb"]["unit"] = "0.1 pF"
    changed["cmfb"]["cr"] = "0.1 pF"
    changed["cmfb"]["cc"] = "0.2000001 pF"
    assert spec.from_document(changed).cmfb_cc == pytest.approx(0.2e-12, rel=1e-6, abs=0)
    changed["cmfb"]["cc"] = "0.200001 pF"
    refused(changed, "cmfb.cc")


DESIGN_INPUTS = {
    "levels.icmfb_residual": "20 mA",
    "levels.bench_shift": "50 mA",
    "sensor.stray": ["0 pF", "1 pV"],
    "capacitors.unit": "0.25 pV",
    "capacitors.feedback_most": "20",
    "capacitors.dac": 1.0,
    "load.wiring": "87 fV",
    "load.fold_wiring": "145 fA",
    "load.top_wiring": 146,
    "load.chop_wiring": "96 fH",
    "capacitors.icmfb_most": "4 units",
    "capacitors.vicm_rail": "0.15 A",
    "switches.sample_time_constants": 10.0,
    "switches.transfer_time_constant": "5 nV",
    "margins.settling": "10 dB",
    "capacitors.input_parasitic": "0.2 pH",
    "cmfb.unit": "0.1 F/m",
    "cmfb.cc": "0.2 pA",
    "cmfb.cr": 0.1,
    "cmfb.controlled_length": "2.8 mm",
    "cmfb.time_constants": "10",
    "chopper.drop": "10 mA",
    "chopper.input_pole": 10.5,
    "settling.accuracy": "0.1",
    "settling.slewing": "20 nV",
    "settling.switching": "15 Hz",
    "margins.ugf": "10 dB",
    "margins.gain": "2 %",
    "margins.headroom": "50 mA",
    "current.icmfb": "10 uV",
    "current.drive": "9 uF",
    "current.clock": "5 us",
    "current.bias_branch": "10 u",
}


@pytest.mark.parametrize("key", DESIGN_INPUTS)
def test_design_input_missing(key):
    changed = document()
    section, name = key.split(".")
    del changed[section][name]
    assert "is missing" in refused(changed, key)


@pytest.mark.parametrize("key, value", DESIGN_INPUTS.items())
def test_design_input_wrong_unit(key, value):
    changed = document()
    section, name = key.split(".")
    changed[section][name] = value
    refused(changed, key)


def test_units_parse_prefixes():
    assert parse("2 pF", "F") == pytest.approx(2e-12, rel=1e-9, abs=0)
    assert parse("1MHz", "Hz") == pytest.approx(1e6)
    assert parse("10 mV", "V") == pytest.approx(0.01)
    assert parse("-40 C", "C") == -40
    for bad in ("2 mC", "2", "pF", "2 pFF", "2 xF", "inf F"):
        with pytest.raises(UnitError):
            parse(bad, "C" if bad.endswith("C") else "F")


@pytest.mark.parametrize("old, new, key", [
    ('cload = "2 pF"', 'cload = "2 pV"', "load.cload"),
    ('nominal = "1.8 V"', 'nominal = "1.8 V"\nvddd = "1 V"', "supply.vddd"),
    ('snr = "84 dB"', "", "noise.snr"),
])
def test_command_line_writes_nothing(tmp_path, old, new, key):
    path = tmp_path / "bad.toml"
    path.write_text(SPEC.read_text().replace(old, new))
    build = tmp_path / "build"
    done = subprocess.run([sys.executable, "-m", "lervik_sizer", "build", "--spec", str(path), "--build", str(build)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert key in done.stderr
    assert not build.exists()


def test_command_line_missing_file(tmp_path):
    build = tmp_path / "build"
    done = subprocess.run([sys.executable, "-m", "lervik_sizer", "build", "--spec", str(tmp_path / "none.toml"),
                           "--build", str(build)], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0 and "none.toml" in done.stderr
    assert not build.exists()
