import importlib.util
import math

import harness
import numpy as np
import pytest

from conftest import ROOT

VDD = 1.8
VCM = 0.9
VCMI = 0.15
NS = 1e-9
UA = 1e-6
PERIOD = 1000.0
FIRST = 100.0
PERIODS = 10
SEARCH_FROM = 5
LIMIT = 250.0
# phi2e rises LAG ns after the falling edge of clk and falls EARLY ns before the next rising edge
LAG = 10.0
EARLY = 3.0
# every edge is a ramp this long, so that it crosses half its swing at its nominal time
RAMP = 0.02
TAU = LIMIT / math.log(1000.0)
# the step is at index 6, from -0.2 to 0.4 V. Index 4 would qualify but lies before search_from.
OUTPUTS = (0.0, 0.0, 0.05, -0.1, 0.1, -0.2, 0.4, -0.1, 0.2, -0.15)
BITS = (1, 1, 1, 1, 0, 1, 0, 1, 0, 1)
# supply current in uA in the two halves of each period, and after the last whole period
SUPPLY = ((400, 600),) * 2 + ((1000, 1000),) * 3 + ((100, 300),) * 5
TAIL = 5000
REFERENCE = 20
SETTINGS = dict(vdd=VDD, vcm=VCM, vcmi=VCMI, period=PERIOD * NS, first=FIRST * NS, release=(FIRST + 1.75 * PERIOD) * NS,
                search_from=SEARCH_FROM, output_range=0.3, accuracy=0.001, residual_limit=0.02)


def script(name):
    found = importlib.util.spec_from_file_location(f"{name}_post", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


step = script("step")


def steps(time, edges, values):
    """values[0] before edges[0], then values[i + 1] from edges[i] on, each change a ramp of RAMP ns."""
    points = np.repeat(np.asarray(edges, float), 2) + np.tile([-RAMP / 2, RAMP / 2], len(edges))
    return np.interp(time, points, np.repeat(np.asarray(values, float), 2)[1:-1])


def toggled(time, edges):
    """A line that starts low and toggles at each edge."""
    return steps(time, edges, [VDD * (index % 2) for index in range(len(edges) + 1)])


def traces(outputs=OUTPUTS, bits=BITS, output_cm=(VCM,) * PERIODS, input_cm=(VCMI,) * PERIODS, tau=TAU,
           drop=None):
    """The columns of an ideal integrator, with times in ns here and in s in the columns. The differential output
    settles from the value that it reached in the last period towards outputs[period] with time constant tau from the
    falling edge of clk and holds from the fall of phi2e. drop names a line and a period whose falling edge is left
    out with the rising edge after it."""
    stop = FIRST + PERIODS * PERIOD + 40.0
    rising = FIRST + PERIOD * np.arange(PERIODS + 1)
    falling = rising[:-1] + PERIOD / 2
    ends = rising[1:] - EARLY
    clock = list(np.sort(np.concatenate([rising, falling])))
    phase = list(np.sort(np.concatenate([falling + LAG, ends])))
    if drop:
        line, index = drop
        edges = clock if line == "clk" else phase
        fall = falling[index] if line == "clk" else ends[index]
        edges[edges.index(fall):edges.index(fall) + 2] = []
    halves = rising[0] + PERIOD / 2 * np.arange(2 * PERIODS + 1)
    marks = np.concatenate([clock, phase, halves])
    time = np.union1d(np.arange(0.0, stop, 1.0), np.concatenate([marks - RAMP / 2, marks + RAMP / 2, [stop]]))
    output = np.zeros_like(time)
    reached = 0.0
    for index, target in enumerate(outputs):
        elapsed = np.clip(time - falling[index], 0.0, ends[index] - falling[index])
        settling = reached + (target - reached) * (1.0 - np.exp(-elapsed / tau))
        output[time >= falling[index]] = settling[time >= falling[index]]
        reached += (target - reached) * (1.0 - math.exp(-(ends[index] - falling[index]) / tau))
    output_cm = steps(time, rising[1:-1], output_cm)
    input_cm = steps(time, rising[1:-1], input_cm)
    currents = [SUPPLY[0][0], *np.ravel(SUPPLY), TAIL]
    return {
        "time": time * NS,
        "v(clk)": toggled(time, clock), "v(xdut.phi2e)": toggled(time, phase),
        "v(outp)": output_cm + output / 2, "v(outn)": output_cm - output / 2,
        "v(xdut.inp)": input_cm + 0.004, "v(xdut.inn)": input_cm - 0.004,
        "v(fb_bit)": steps(time, rising[1:-1] - PERIOD / 4, np.array(bits) * VDD),
        "v(xdut.vicm)": np.full_like(time, 0.6),
        "i(vdd)": -steps(time, halves, currents) * UA, "i(vrefp)": np.full_like(time, -REFERENCE * UA)}


def write(folder, columns=None, **changes):
    columns = traces() if columns is None else columns
    names = list(columns)
    np.savetxt(folder / step.TRACES, np.column_stack([columns[name] for name in names]), fmt="%.12e",
               header=" ".join(names), comments="")
    (folder / "run.log").write_text(listing({**SETTINGS, **changes}))
    return folder


def listing(settings):
    """The run log's parameters as ngspice's 'listing param' prints them."""
    lines = ["Circuit: step bench", " global symbol definitions:",
             *(f"       ---> {name} = {value:.12g}" for name, value in settings.items())]
    return "\n".join(lines) + "\n"


def run(folder, capsys):
    code = step.main({"SIGNOFF_DIR": str(folder)})
    return code, capsys.readouterr().out


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines() if " = " in line)}


def measured(folder):
    settings = harness.settings(step.NEEDED, {"SIGNOFF_DIR": str(folder)})
    return step.measure(step.read_traces(folder / step.TRACES), settings)


def test_an_ideal_trace_gives_its_figures(tmp_path, capsys):
    code, output = run(write(tmp_path), capsys)
    assert code == 0, output
    found = figures(output)
    assert found["step_mv"] == pytest.approx(600.0, abs=0.01)
    assert found["settle_ns"] == pytest.approx(LIMIT, abs=0.1)
    assert found["cm_error_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["icmfb_residual_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["icmfb_settling"] == 0
    rows = {int(line.split()[0]): line for line in output.splitlines()[1:] if " = " not in line}
    assert rows[3].endswith("first after release") and rows[7].endswith("step")


def test_columns_in_another_order_with_more_columns_give_the_same_figures(tmp_path, capsys):
    columns = traces()
    shuffled = {"time": columns.pop("time"), "V(XDUT.NET1)": np.zeros_like(columns["v(clk)"])}
    shuffled.update({name.upper(): columns[name] for name in reversed(columns)})
    code, output = run(write(tmp_path, shuffled), capsys)
    assert code == 0, output
    code, reference = run(write(tmp_path), capsys)
    assert figures(output) == figures(reference)


@pytest.mark.parametrize("margin", [-0.4, 0.4])
def test_settling_just_past_the_limit_falls_on_its_side(tmp_path, capsys, margin):
    tau = (LIMIT + margin) / math.log(1000.0)
    code, output = run(write(tmp_path, traces(tau=tau)), capsys)
    assert code == 0, output
    settle = figures(output)["settle_ns"]
    assert (settle > LIMIT) == (margin > 0)
    assert settle == pytest.approx(tau * math.log(1000.0), abs=0.1)


@pytest.mark.parametrize("drop", [("clk", 3), ("phi2e", 3), ("phi2e", 9)])
def test_a_missing_phase_edge_fails(tmp_path, capsys, drop):
    code, output = run(write(tmp_path, traces(drop=drop)), capsys)
    assert code == 1
    assert output.startswith(f"step: period {drop[1] + 1} has 0 ")


@pytest.mark.parametrize("release, index, value, code", [
    (1.75, 0, 0.5, 0),
    (1.75, 3, -0.31, 1),
    (1.75, 5, -0.301, 1),
    (1.75, 5, -0.299, 0),
    (1.75, 6, 0.5, 0),
    (1.75, 8, -0.5, 0),
    (1.75, 1, 0.4, 1),
    (1.25, 1, 0.4, 1)])
def test_an_output_out_of_range_fails_only_between_release_and_step(tmp_path, capsys, release, index, value, code):
    outputs = list(OUTPUTS)
    outputs[index] = value
    found, output = run(write(tmp_path, traces(outputs), release=(FIRST + release * PERIOD) * NS), capsys)
    assert found == code, output
    assert ("left the range" in output) == bool(code)


def spoil_column(folder):
    lines = (folder / step.TRACES).read_text().splitlines()
    position = lines[0].split().index("v(xdut.vicm)")
    return "\n".join(" ".join(word for place, word in enumerate(line.split()) if place != position)
                     for line in lines)


def spoil_line(folder, change):
    lines = (folder / step.TRACES).read_text().splitlines()
    lines[500] = change(lines[500])
    return "\n".join(lines) + "\n"


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("spoil, message", [
    (spoil_column, "no xdut.vicm"),
    (lambda folder: spoil_line(folder, lambda line: line.replace("e-", "x-", 1)), "is not a number"),
    (lambda folder: spoil_line(folder, lambda line: line.rsplit(" ", 1)[0]), "fields where the header names"),
    (lambda folder: spoil_line(folder, lambda line: line.replace(line.split()[3], "nan")), "not a finite number"),
    (lambda folder: spoil_line(folder, lambda line: line.replace(line.split()[0], "0.0")), "does not rise"),
    (lambda folder: (folder / step.TRACES).read_text().splitlines()[0] + "\n", "fewer than two rows"),
    (lambda folder: "", "the file is empty"),
    (None, "No such file")])
def test_a_missing_or_garbled_trace_fails(tmp_path, capsys, spoil, message):
    write(tmp_path)
    if spoil:
        (tmp_path / step.TRACES).write_text(spoil(tmp_path))
    else:
        (tmp_path / step.TRACES).unlink()
    code, output = run(tmp_path, capsys)
    assert code == 1
    assert output.startswith("step: ") and message in output


@pytest.mark.parametrize("name", step.NEEDED)
def test_a_missing_or_garbled_setting_fails(tmp_path, capsys, name):
    write(tmp_path)
    (tmp_path / "run.log").write_text(listing({key: value for key, value in SETTINGS.items() if key != name}))
    code, output = run(tmp_path, capsys)
    assert code == 1 and f"no parameter {name}" in output
    garbled = listing(SETTINGS).replace(f"---> {name} = ", f"---> {name} = x")
    (tmp_path / "run.log").write_text(garbled)
    code, output = run(tmp_path, capsys)
    assert code == 1 and "is not a number" in output


def test_a_missing_run_log_fails(tmp_path, capsys):
    write(tmp_path)
    (tmp_path / "run.log").unlink()
    code, output = run(tmp_path, capsys)
    assert code == 1 and output.startswith("step: ")


@pytest.mark.parametrize("early, late", [(0.018, -0.012), (0.012, -0.018), (-0.018, 0.012), (-0.012, 0.018)])
def test_the_worst_common_mode_errors_from_search_from_on(tmp_path, capsys, early, late):
    output_cm = [VCM] * PERIODS
    input_cm = [VCMI] * PERIODS
    # larger errors before search_from must not count
    output_cm[SEARCH_FROM - 1] = VCM + 0.05
    input_cm[SEARCH_FROM - 1] = VCMI - 0.019
    output_cm[SEARCH_FROM], output_cm[8] = VCM + early, VCM + late
    input_cm[SEARCH_FROM + 1], input_cm[8] = VCMI + early, VCMI + late
    code, output = run(write(tmp_path, traces(output_cm=output_cm, input_cm=input_cm)), capsys)
    assert code == 0, output
    found = figures(output)
    assert found["cm_error_mv"] == pytest.approx(18.0, abs=1e-6)
    assert found["icmfb_residual_mv"] == pytest.approx(18.0, abs=1e-6)


@pytest.mark.parametrize("changes, index, step_mv", [
    ({}, 6, 600.0),
    ({6: 0.1, 8: 0.5}, 6, 300.0),
    ({"bit": 6, 6: 0.25}, 8, 300.0),
    ({5: 0.05, 6: 0.25}, 8, 300.0),
    ({5: 0.05, 7: 0.1}, None, None)])
def test_the_step_is_the_first_period_from_search_from_below_zero_with_the_bit_low(tmp_path, changes, index,
                                                                                   step_mv):
    outputs, bits = list(OUTPUTS), list(BITS)
    for key, value in changes.items():
        if key == "bit":
            bits[value] = 1
        else:
            outputs[key] = value
    write(tmp_path, traces(outputs, bits))
    if index is None:
        with pytest.raises(harness.BenchError, match="no period from 6 on"):
            measured(tmp_path)
        return
    result = measured(tmp_path)
    assert result["step_index"] == index
    assert result["figures"]["step_mv"] == pytest.approx(step_mv, abs=0.01)


def test_the_supply_current_is_the_average_over_whole_periods(tmp_path, capsys):
    code, output = run(write(tmp_path), capsys)
    assert code == 0, output
    found = figures(output)
    # (100 + 300) / 2 from search_from to the last whole period, and (400 + 600) / 2 in period 1 of the reset
    assert found["supply_ua"] == pytest.approx(200.0 + REFERENCE, abs=0.01)
    assert found["reset_supply_ua"] == pytest.approx(500.0 + REFERENCE, abs=0.01)


@pytest.mark.parametrize("errors, settling", [
    ({}, 0),
    ({2: 0.0199}, 0),
    ({2: -0.0201}, 1),
    ({2: 0.03, 4: -0.03}, 3),
    ({3: 0.03, 4: 0.01, 6: -0.03, 7: 0.019}, 5),
    ({9: 0.03}, None)])
def test_icmfb_settling_counts_periods_from_the_release(tmp_path, capsys, errors, settling):
    input_cm = [VCMI + 0.1, VCMI - 0.08, *[VCMI] * (PERIODS - 2)]
    for index, error in errors.items():
        input_cm[index] = VCMI + error
    code, output = run(write(tmp_path, traces(input_cm=input_cm)), capsys)
    if settling is None:
        assert code == 1 and output.startswith("step: the input common mode is outside its band")
        return
    assert code == 0, output
    found = figures(output)
    assert found["icmfb_settling"] == settling
    assert found["reset_input_mv"] == pytest.approx(100.0, abs=1e-6)


@pytest.mark.parametrize("search_from", [0, 1])
def test_a_search_from_before_the_release_fails(tmp_path, capsys, search_from):
    # with the bit low in the first period, a search from 0 would take the last period's output before it
    bits = list(BITS)
    bits[0] = 0
    code, output = run(write(tmp_path, traces(bits=bits), search_from=search_from), capsys)
    assert code == 1 and output.startswith(f"step: the search for the step starts in period {search_from + 1}")


def test_a_release_that_leaves_no_reset_period_to_average_fails(tmp_path, capsys):
    code, output = run(write(tmp_path, release=(FIRST + 0.75 * PERIOD) * NS), capsys)
    assert code == 1 and output.startswith("step: no whole period to average the supply current")
