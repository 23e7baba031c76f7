import dataclasses

import pytest

from lervik_sizer import limits

from conftest import ROOT

LIMITS = ROOT / "signoff" / "first_integrator.limits.toml"

ROW = '''
[[spec]]
name = "ugf"
figure = "ac.ugf_mhz"
cell = "ota"
min = 20
unit = "MHz"
at = {vdd = [1.62, 1.98], temp = [-40, 125]}
'''


def written(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def refused(tmp_path, text, key):
    with pytest.raises(limits.LimitsError) as error:
        limits.load(written(tmp_path, text))
    assert error.value.key == key, str(error.value)
    return str(error.value)


def test_locked_file_loads():
    loaded = limits.load(LIMITS)
    assert len(loaded) == 21
    assert loaded["dc_gain"].minimum == 60 and loaded["dc_gain"].unit == "dB"
    assert loaded["dc_gain"].si(loaded["dc_gain"].minimum) == 60
    assert loaded["ugf"].minimum == 20 and loaded["ugf"].unit == "MHz"
    assert loaded["ugf"].si(loaded["ugf"].minimum) == pytest.approx(20e6)
    assert loaded["ota_current"].maximum == 200 and loaded["ota_current"].minimum is None
    assert loaded["ota_current"].si(loaded["ota_current"].maximum) == pytest.approx(2e-4)


def test_locked_rows_as_given():
    loaded = limits.load(LIMITS)
    dc_gain = loaded["dc_gain"]
    assert (dc_gain.figure, dc_gain.cell, dc_gain.maximum) == ("ac.dc_gain_db", "ota", None)
    assert dc_gain.at == {"vdd": (1.62, 1.98), "temp": (-40, 125)}
    assert not dc_gain.stretch and dc_gain.samples == 0 and dc_gain.statistic is None
    offset = loaded["offset"]
    assert (offset.minimum, offset.maximum, offset.samples, offset.statistic) == (-6, 6, 30, "3sigma")
    assert offset.stretch and offset.at == {}
    assert loaded["area"].cell is None
    assert loaded["model_gain"].corners == ("tt",)
    assert loaded["settling"].si(loaded["settling"].maximum) == pytest.approx(250e-9)
    assert loaded["offset"].si(loaded["offset"].maximum) == pytest.approx(6e-3)
    assert loaded["input_noise"].si(loaded["input_noise"].maximum) == pytest.approx(25e-9)


def test_default_path_is_the_locked_file(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert limits.load().names == limits.load(LIMITS).names


def test_rows_are_frozen():
    loaded = limits.load(LIMITS)
    with pytest.raises(dataclasses.FrozenInstanceError):
        loaded["ugf"].minimum = 10
    with pytest.raises(TypeError):
        loaded["ugf"].at["vdd"] = 1.8


def test_missing_row_named():
    with pytest.raises(KeyError, match="gain_margin"):
        limits.load(LIMITS)["gain_margin"]


def test_unknown_unit_in_si_names_the_row():
    row = dataclasses.replace(limits.load(LIMITS)["ugf"], unit="GHz")
    with pytest.raises(limits.LimitsError) as error:
        row.si(1.0)
    assert error.value.key == "ugf.unit"


def test_missing_file(tmp_path):
    with pytest.raises(limits.LimitsError, match="can't be read") as error:
        limits.load(tmp_path / "none.toml")
    assert error.value.key == str(tmp_path / "none.toml")


def test_unreadable_file(tmp_path):
    with pytest.raises(limits.LimitsError, match="can't be read"):
        limits.load(tmp_path)


def test_invalid_toml(tmp_path):
    text = ROW.replace('unit = "MHz"', 'unit = "MHz')
    assert "not valid TOML" in refused(tmp_path, text, str(tmp_path / "limits.toml"))


@pytest.mark.parametrize("old, new, key, words", [
    ('name = "ugf"\n', "", "spec[0]", "no name"),
    ('name = "ugf"', "name = 3", "spec[0]", "no name"),
    ('figure = "ac.ugf_mhz"\n', "", "ugf.figure", "BENCH.FIGURE"),
    ("min = 20\n", "", "ugf", "neither min nor max"),
    ("min = 20\n", "min = 30\nmax = 20\n", "ugf", "not below"),
    ("min = 20\n", "min = 20\nmax = 20\n", "ugf", "not below"),
    ("min = 20", 'min = "20 MHz"', "ugf.min", "number"),
    ("min = 20", "min = true", "ugf.min", "number"),
    ("min = 20", "min = nan", "ugf.min", "number"),
    ("min = 20", "max = inf", "ugf.max", "number"),
    ('unit = "MHz"', 'unit = "GHz"', "ugf.unit", "not a unit"),
    ('unit = "MHz"\n', "", "ugf.unit", "not a unit"),
    ('cell = "ota"', 'cel = "ota"', "ugf.cel", "not a key"),
    ('cell = "ota"', "cell = 1", "ugf.cell", "string"),
    ('cell = "ota"', 'cell = "ota"\nstretch = "yes"', "ugf.stretch", "true or false"),
    ('cell = "ota"', 'cell = "ota"\nsamples = -1', "ugf.samples", "count"),
    ('cell = "ota"', 'cell = "ota"\nstatistic = "median"', "ugf.statistic", "one of"),
    ("at = {vdd = [1.62, 1.98], temp = [-40, 125]}", "at = 1.8", "ugf.at", "table"),
])
def test_bad_row(tmp_path, old, new, key, words):
    assert old in ROW
    assert words in refused(tmp_path, ROW.replace(old, new), key)


def test_two_rows_of_one_name(tmp_path):
    refused(tmp_path, ROW + ROW, "ugf")


def test_no_rows(tmp_path):
    refused(tmp_path, 'kind = "analog"\n', "spec")
    refused(tmp_path, 'spec = "ugf"\n', "spec")


def test_small_file_loads(tmp_path):
    loaded = limits.load(written(tmp_path, ROW))
    assert loaded.names == ("ugf",) and "ugf" in loaded
    assert loaded["ugf"].si(20) == pytest.approx(20e6)
