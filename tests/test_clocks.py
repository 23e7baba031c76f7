import importlib.util
import tomllib

import pytest

from conftest import ROOT

BENCHES = ROOT / "benches"
CONFIGURATION = ROOT / "signoff" / "first_integrator.toml"
VDD = 1.8
NS = 1e-9
PERIOD = 1000.0
FIRST = 100.0
EDGE = 0.2
# the late lines end this long after the clk edge that ends their phase
LATE = 3.0


def script(name):
    found = importlib.util.spec_from_file_location(f"{name}_post", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


clocks = script("clocks")


def row(name):
    rows = tomllib.loads(CONFIGURATION.read_text())["spec"]
    found = [one for one in rows if one["name"] == name]
    assert len(found) == 1, f"{CONFIGURATION} holds {len(found)} rows {name}"
    return found[0]


def level(edges, at, active_high=True):
    """The level of a line at a time from its (on, off) windows in ns, with linear edges of EDGE ns."""
    on = 0.0
    for start, stop in edges:
        if start - EDGE / 2 <= at <= stop + EDGE / 2:
            rise = min(1.0, (at - start + EDGE / 2) / EDGE)
            fall = min(1.0, (stop + EDGE / 2 - at) / EDGE)
            on = max(on, min(rise, fall))
    return VDD * (on if active_high else 1.0 - on)


def waveforms(periods=5, gap_to_two=7.0, gap_to_one=7.0, early=4.0, values=(0, 1, -1, 1, 0), changes=None):
    """The windows in ns of every column of an ideal clock generator: D of each period from values, the late lines
    of a phase off LATE ns after the clk edge that ends it, each early line early ns before them, and the other
    phase on gap ns after them. changes maps a line to a function that edits its windows."""
    rising = [FIRST + index * PERIOD for index in range(periods + 1)]
    falling = [edge + PERIOD / 2 for edge in rising]
    windows = {name: [] for name in clocks.LINES}
    for index in range(periods):
        for phase, start, end in ((1, rising[index], falling[index]), (2, falling[index], rising[index + 1])):
            begin = start + LATE + (gap_to_one if phase == 1 else gap_to_two)
            stop = end + LATE
            windows[f"phi{phase}"].append((begin, stop))
            windows[f"phi{phase}_b"].append((begin, stop))
            windows[f"phi{phase}e"].append((begin, stop - early))
            for line in clocks.DRIVES[values[index], phase]:
                windows[line].append((begin, stop))
    # the last phase 2 runs on to the end of the data
    windows["chop"] = [(rising[1] + LATE + gap_to_one + 1.0, rising[2] + LATE + gap_to_one + 1.0),
                       (rising[3] + LATE + gap_to_one + 1.0, rising[4] + LATE + gap_to_one + 1.0)]
    windows["clk"] = [(edge, edge + PERIOD / 2) for edge in rising]
    windows["rst"] = [(0.0, FIRST + PERIOD * 0.75)]
    bits = {1: 1, -1: 0, 0: 1}
    windows["fb_en"] = [(FIRST + PERIOD * (index - 0.25), FIRST + PERIOD * (index + 0.75))
                        for index, value in enumerate(values) if value or index == 0]
    windows["fb_bit"] = [(FIRST + PERIOD * (index - 0.25), FIRST + PERIOD * (index + 0.75))
                         for index, value in enumerate(values) if bits[value]]
    for line, change in (changes or {}).items():
        windows[line] = change(windows[line])
    return windows, FIRST + periods * PERIOD + 40.0


def write(folder, windows, stop, text=None):
    names = ("clk", *clocks.INPUTS[1:], *clocks.LINES, *clocks.CHOPS)
    times = sorted({0.0, stop, *(point for name in names for start, end in windows.get(name, ())
                                 for edge in (start, end) for point in (edge - EDGE / 2, edge + EDGE / 2)
                                 if 0.0 < point < stop)} | {step * 10.0 for step in range(int(stop / 10.0))})
    lines = [" ".join(["time", *(f"v({name})" for name in names)])]
    for at in times:
        values = []
        for name in names:
            active_high = clocks.LINES.get(name, (None, True))[1]
            if name == "chop_b":
                values.append(VDD - level(windows["chop"], at))
            else:
                values.append(level(windows.get(name, ()), at, active_high))
        lines.append(" ".join(f"{value:.9e}" for value in (at * NS, *values)))
    path = folder / clocks.DATA
    path.write_text(text if text is not None else "\n".join(lines) + "\n")
    (folder / "run.log").write_text(f"Circuit: clocks\n global symbol definitions:\n       ---> vdd = {VDD}\n")
    return {"SIGNOFF_DIR": str(folder)}


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def test_an_ideal_generator_gives_its_gaps_and_leads(tmp_path, capsys):
    assert clocks.main(write(tmp_path, *waveforms())) == 0
    found = figures(capsys.readouterr().out)
    assert found["nonoverlap_ns"] == pytest.approx(7.0, abs=0.01)
    assert found["early_ns"] == pytest.approx(4.0, abs=0.01)
    assert found["drive_errors"] == 0 and found["chop_errors"] == 0


@pytest.mark.parametrize("step", [-0.01, 0.01])
def test_a_non_overlap_just_past_the_limit_falls_on_its_side(tmp_path, capsys, step):
    limit = row("clock_nonoverlap")["min"]
    assert clocks.main(write(tmp_path, *waveforms(gap_to_one=limit + step))) == 0
    found = figures(capsys.readouterr().out)["nonoverlap_ns"]
    assert (found < limit) == (step < 0)
    assert found == pytest.approx(limit + step, abs=0.002)


@pytest.mark.parametrize("step", [-0.01, 0.01])
def test_an_early_lead_just_past_the_limit_falls_on_its_side(tmp_path, capsys, step):
    limit = row("clock_early")["min"]
    assert clocks.main(write(tmp_path, *waveforms(early=limit + step))) == 0
    found = figures(capsys.readouterr().out)["early_ns"]
    assert (found < limit) == (step < 0)
    assert found == pytest.approx(limit + step, abs=0.002)


@pytest.mark.parametrize("gaps, order", [((6.0, 7.5), "phase 1 to 2"), ((7.5, 6.0), "phase 2 to 1")])
def test_unequal_gaps_in_both_orders_give_the_least(tmp_path, capsys, gaps, order):
    to_two, to_one = gaps
    assert clocks.main(write(tmp_path, *waveforms(gap_to_two=to_two, gap_to_one=to_one))) == 0
    output = capsys.readouterr()
    assert figures(output.out)["nonoverlap_ns"] == pytest.approx(6.0, abs=0.01)
    assert order in output.err


def test_a_complement_that_turns_off_late_sets_the_gap(tmp_path, capsys):
    def later(windows):
        return [(start, stop + 1.5) for start, stop in windows]

    assert clocks.main(write(tmp_path, *waveforms(changes={"phi1_b": later}))) == 0
    output = capsys.readouterr()
    assert figures(output.out)["nonoverlap_ns"] == pytest.approx(5.5, abs=0.01)
    assert "phi1_b off" in output.err


def test_a_complement_that_turns_off_early_sets_the_lead(tmp_path, capsys):
    def earlier(windows):
        return [(start, stop - 2.5) for start, stop in windows]

    assert clocks.main(write(tmp_path, *waveforms(changes={"phi2_b": earlier}))) == 0
    output = capsys.readouterr()
    assert figures(output.out)["early_ns"] == pytest.approx(1.5, abs=0.01)
    assert "before phi2_b" in output.err


def test_a_missing_edge_fails(tmp_path, capsys):
    def dropped(windows):
        return windows[:2] + windows[3:]

    assert clocks.main(write(tmp_path, *waveforms(changes={"phi2e": dropped}))) == 1
    assert "phi2e has no edge" in capsys.readouterr().err


def test_a_drive_line_on_in_the_wrong_phase_fails(tmp_path, capsys):
    def added(windows):
        return sorted(windows + [(FIRST + LATE + 7.0, FIRST + PERIOD / 2 + LATE)])

    assert clocks.main(write(tmp_path, *waveforms(changes={"dac_n_up_b": added}))) == 1
    output = capsys.readouterr()
    assert figures(output.out)["drive_errors"] == 1
    assert "dac_n_up_b on in phase 1 of period 0 with D = 0" in output.err


def test_a_chop_that_misses_a_toggle_fails(tmp_path, capsys):
    assert clocks.main(write(tmp_path, *waveforms(changes={"chop": lambda windows: windows[:1]}))) == 1
    assert "chop" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", " time v(clk)\n 0 0\n 1e-9 0\n",
                                  None, "garbled"])
def test_an_empty_short_or_garbled_file_fails(tmp_path, capsys, text):
    windows, stop = waveforms()
    environment = write(tmp_path, windows, stop)
    path = tmp_path / clocks.DATA
    if text is None:
        lines = path.read_text().splitlines()
        text = "\n".join(lines[:40] + [lines[40].rsplit(" ", 1)[0]] + lines[41:])
    elif text == "garbled":
        text = path.read_text().replace("e-", "x-", 1)
    path.write_text(text)
    assert clocks.main(environment) == 1
    assert capsys.readouterr().err.startswith("clocks: ")


def test_a_missing_file_or_supply_fails(tmp_path, capsys):
    environment = write(tmp_path, *waveforms())
    (tmp_path / clocks.DATA).unlink()
    assert clocks.main(environment) == 1
    assert "No such file" in capsys.readouterr().err
    environment = write(tmp_path, *waveforms())
    (tmp_path / "run.log").write_text("Circuit: clocks\n global symbol definitions:\n       ---> period = 1e-06\n")
    assert clocks.main(environment) == 1
    assert "no parameter vdd" in capsys.readouterr().err


def test_a_chop_that_moves_before_phase_one_fails(tmp_path, capsys):
    def early(windows):
        return [(start - 5.0, stop - 5.0) for start, stop in windows]

    assert clocks.main(write(tmp_path, *waveforms(changes={"chop": early}))) == 1
    assert "chop in period 1" in capsys.readouterr().err
