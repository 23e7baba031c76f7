import subprocess
import sys
import tomllib

import pytest

from lervik_sizer import spec
from lervik_sizer.units import UnitError, parse

from conftest import ROOT

SPEC = ROOT / "specs" / "first_integrator.toml"
LIMITS = ROOT / "signoff" / "first_integrator.limits.toml"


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
    assert loaded.cload == pytest.approx(2e-12)
    assert loaded.vcmi == pytest.approx(0.15)
    assert loaded.vcm_fraction == pytest.approx(0.5)
    assert loaded.clock == pytest.approx(1e6)
    assert loaded.phase == pytest.approx(480e-9)
    assert loaded.cx_range == pytest.approx((0.8e-12, 1.2e-12))
    assert loaded.oversampling == 256
    assert loaded.row("ugf").minimum == pytest.approx(20e6)
    assert loaded.row("settling").maximum == pytest.approx(250e-9)


def test_rows_equal_the_locked_limits():
    scale = {"MHz": 1e6, "ns": 1e-9, "uA": 1e-6, "mV": 1e-3}
    limits = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    rows = {row.name: row for row in spec.load(SPEC).rows}
    assert set(rows) == set(limits)
    for name, limit in limits.items():
        row, factor = rows[name], scale.get(limit["unit"], 1.0)
        assert row.figure == limit["figure"], name
        for bound, ours in (("min", row.minimum), ("max", row.maximum)):
            if bound in limit:
                assert ours == pytest.approx(limit[bound] * factor), (name, bound)
            else:
                assert ours is None, (name, bound)
        assert row.stretch == limit.get("stretch", False), name
        assert row.samples == limit.get("samples", 0), name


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
    changed["rows"]["ugf"]["minimum"] = "20 MHz"
    refused(changed, "rows.ugf.minimum")


def test_missing_keys():
    changed = document()
    del changed["load"]["cload"]
    refused(changed, "load.cload")
    changed = document()
    del changed["clock"]
    refused(changed, "clock")
    changed = document()
    del changed["rows"]["dc_gain"]["figure"]
    refused(changed, "rows.dc_gain.figure")
    changed = document()
    del changed["rows"]["settling"]["max"]
    refused(changed, "rows.settling")


def test_wrong_units():
    changed = document()
    changed["load"]["cload"] = "2 pV"
    assert "not in F" in refused(changed, "load.cload")
    changed = document()
    changed["supply"]["vdd"] = ["1.62 V", "1.98 A"]
    refused(changed, "supply.vdd")
    changed = document()
    changed["rows"]["ugf"]["min"] = "20 dB"
    refused(changed, "rows.ugf.min")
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
    changed["rows"]["phase_margin"]["min"] = "361 deg"
    refused(changed, "rows.phase_margin.min")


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


def test_units_parse_prefixes():
    assert parse("2 pF", "F") == pytest.approx(2e-12)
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
