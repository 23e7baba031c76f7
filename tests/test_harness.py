import harness
import numpy as np
import pytest

LISTING = """Circuit: a bench
 global symbol definitions:
       ---> vcmi = 0.15
       ---> period = 1e-06
       ---> vdd = 1.62
"""
ENVIRONMENT = {"SIGNOFF_PROCESS": "sf", "SIGNOFF_TEMP": "-40", "SIGNOFF_CORNER": "tt"}


def run_folder(folder, log=LISTING, traces=None):
    (folder / "run.log").write_text(log)
    if traces is not None:
        (folder / "traces.txt").write_text(traces)
    return {**ENVIRONMENT, "SIGNOFF_DIR": str(folder)}


def test_settings_from_the_listing_and_the_conditions(tmp_path):
    found = harness.settings(("vdd", "period", "vcmi", "process", "temp"), run_folder(tmp_path))
    assert found == {"vdd": 1.62, "period": 1e-6, "vcmi": 0.15, "process": "sf", "temp": -40.0}


@pytest.mark.parametrize("name, message", [("release", "no parameter release"), ("process", "SIGNOFF_PROCESS")])
def test_a_missing_setting_fails(tmp_path, name, message):
    environment = run_folder(tmp_path)
    del environment["SIGNOFF_PROCESS"]
    with pytest.raises(harness.BenchError, match=message):
        harness.settings((name,), environment)


@pytest.mark.parametrize("line", ["       ---> vdd = 1.62V", "       ---> vdd =", "       ---> vdd = nan",
                                  "       --->"])
def test_a_garbled_listing_line_fails(tmp_path, line):
    environment = run_folder(tmp_path, LISTING.replace("       ---> vdd = 1.62", line))
    with pytest.raises(harness.BenchError):
        harness.settings(("vdd",), environment)


def test_a_log_without_a_listing_or_a_missing_log_fails(tmp_path):
    environment = run_folder(tmp_path, "Circuit: a bench\nvdd = 1.62\n")
    with pytest.raises(harness.BenchError, match="listing param"):
        harness.settings(("vdd",), environment)
    (tmp_path / "run.log").unlink()
    with pytest.raises(harness.BenchError, match="No such file"):
        harness.settings(("vdd",), environment)
    with pytest.raises(harness.BenchError, match="SIGNOFF_DIR not set"):
        harness.settings(("vdd",), ENVIRONMENT)


TRACES = """time v(clk) v(xdut.phi2e) i(vdd)
0 0 1.8 -1e-4
1e-9 0.9 1.8 -1e-4
2e-9 1.8 0 -1e-4
"""


def test_traces_by_name(tmp_path):
    run_folder(tmp_path, traces=TRACES)
    traces = harness.read_traces(tmp_path / "traces.txt", ("clk", "xdut.phi2e", "i(vdd)"))
    assert list(traces["time"]) == [0.0, 1e-9, 2e-9]
    assert list(traces["xdut.phi2e"]) == [1.8, 1.8, 0.0]
    assert list(traces["i(vdd)"]) == [-1e-4] * 3


@pytest.mark.parametrize("text, message", [
    (TRACES.replace("v(xdut.phi2e)", "v(xdut.phi1e)"), "no xdut.phi2e"),
    (TRACES.replace("0.9 1.8", "0.9"), "fields where the header names"),
    (TRACES.replace("0.9", "0.9x"), "is not a number"),
    (TRACES.replace("0.9", "inf"), "not a finite number"),
    (TRACES.replace("2e-9", "1e-9"), "does not rise"),
    (TRACES.splitlines()[0] + "\n", "fewer than two rows"),
    ("", "empty"),
])
def test_a_missing_or_garbled_trace_fails(tmp_path, text, message):
    run_folder(tmp_path, traces=text)
    with pytest.raises(harness.BenchError, match=message):
        harness.read_traces(tmp_path / "traces.txt", ("clk", "xdut.phi2e"))


def test_a_missing_trace_file_fails(tmp_path):
    with pytest.raises(harness.BenchError, match="No such file"):
        harness.read_traces(tmp_path / "traces.txt", ("clk",))


@pytest.mark.parametrize("rising_first", [True, False])
def test_crossings_of_a_rising_and_a_falling_edge_in_either_order(rising_first):
    """A pulse from 0 to 1.8 V with edges of 1 ns, crossing 0.9 V at 10.5 and 30.5 ns, or its complement."""
    time = np.array([0.0, 10.0, 11.0, 30.0, 31.0, 40.0]) * 1e-9
    pulse = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    found = harness.crossings(time, pulse if rising_first else 1.8 - pulse, 0.9)
    assert [round(at * 1e9, 9) for at, _ in found] == [10.5, 30.5]
    assert [rising for _, rising in found] == ([True, False] if rising_first else [False, True])
    rising = harness.edges(time, pulse if rising_first else 1.8 - pulse, 0.9, rising=True)
    assert list(np.round(rising * 1e9, 9)) == [10.5 if rising_first else 30.5]


def test_a_crossing_off_the_middle_of_its_step():
    """0.2 V to 1.0 V across 2 ns crosses 0.8 V three quarters of the way."""
    found = harness.crossings(np.array([0.0, 2e-9]), np.array([0.2, 1.0]), 0.8)
    assert found == [(pytest.approx(1.5e-9, abs=1e-18), True)]


def test_a_value_outside_the_run_fails():
    time, values = np.array([0.0, 1e-9]), np.array([0.0, 1.0])
    assert harness.value_at(time, values, 0.25e-9) == pytest.approx(0.25)
    with pytest.raises(harness.BenchError, match="outside the run"):
        harness.value_at(time, values, 2e-9)
