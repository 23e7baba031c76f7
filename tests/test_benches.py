import cmath
import importlib.util
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from lervik_sizer import limits, spec
from lervik_sizer.tables.sweep import library
from lervik_sizer.units import PREFIXES

from bench_runs import BEHAVIOURAL, BENCHES, OTA_CELLS, run
from conftest import BUILT_NETLISTS, ROOT, built_netlists, simulate

SPECIFICATION = ROOT / "specs" / "first_integrator.toml"
LIMITS = ROOT / "signoff" / "first_integrator.limits.toml"
DECKS = ("ac", "loop", "swing", "predict", "noise", "offset", "psrr")
HEADER = "process,vdd,temp,gm_us,gbw_mhz,supply_ua,quartered_gbw_mhz"


def script(name):
    found = importlib.util.spec_from_file_location(f"{name}_post", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


predict = script("predict")
contributors = script("noise_contributors")


def parameter(text, name):
    found = re.findall(rf"^\.(?:cs)?param\s+{name}\s*=\s*([-+.\deE]+)([a-zA-Z]?)\s*$", text, re.M)
    assert len(found) == 1, f"{name} is set {len(found)} times"
    number, prefix = found[0]
    return float(number) * PREFIXES[prefix]


def test_the_harness_holds_the_levels_and_the_clock_of_the_specification():
    specification = spec.load(SPECIFICATION)
    text = (BENCHES / "harness.inc").read_text()
    assert parameter(text, "vcmi") == pytest.approx(specification.vcmi)
    assert parameter(text, "ibias") == pytest.approx(specification.ibias)
    assert parameter(text, "bench_shift") == pytest.approx(specification.bench_shift)
    assert parameter(text, "period") == pytest.approx(1 / specification.clock)


@pytest.mark.parametrize("name", (*DECKS, "clocks", "latch", "step"))
def test_each_bench_takes_its_levels_from_the_harness(name):
    text = (BENCHES / f"{name}.sp").read_text()
    assert ".include harness.inc" in text.splitlines()
    for level in ("vcmi", "ibias", "bench_shift", "period", "edge"):
        assert not re.search(rf"^\.param\s+{level}\s*=", text, re.M), f"{name} sets {level} itself"


def test_swing_bench_holds_the_rows_of_the_limits():
    rows = limits.load(LIMITS)
    text = (BENCHES / "swing.sp").read_text()
    assert parameter(text, "gain_floor") == rows["swing_gain"].minimum
    assert parameter(text, "swing_target") == rows["swing"].minimum


def predictions(folder, rows):
    path = folder / "predictions.csv"
    path.write_text("\n".join([HEADER, *rows, ""]))
    return path


def measured_log(folder, gm=(344.0, 343.5, 344.5), gbw=(23.5, 23.4, 23.6), supply=(151.2, 151.1, 151.3)):
    lines = [f"measured {shift} {name} = {value}" for name, values in (("gm_us", gm), ("gbw_mhz", gbw),
                                                                          ("supply_ua", supply))
             for shift, value in zip(predict.SHIFTS, values)]
    listed = [" global symbol definitions:", "       ---> vdd = 1.62"]
    (folder / "run.log").write_text("\n".join(["Circuit: predict", *lines, *listed, ""]))
    return {"SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "125", "SIGNOFF_DIR": str(folder)}


def test_predict_prints_the_worst_error_of_each_figure(tmp_path, capsys):
    path = predictions(tmp_path, ["tt,1.62,-40,490,34,147,", "tt,1.62,125,344.0,23.86,151.2,16.9"])
    assert predict.main(measured_log(tmp_path), path) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert float(printed["gm_error_pct"]) == pytest.approx(0.5 / 343.5 * 100, rel=1e-3)
    assert float(printed["gbw_error_pct"]) == pytest.approx(0.46 / 23.4 * 100, rel=1e-3)
    assert float(printed["current_error_pct"]) == pytest.approx(0.1 / 151.1 * 100, rel=1e-3)


def test_a_prediction_above_and_one_below_give_the_same_positive_error():
    assert predict.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert predict.error_pct(90.0, 100.0) == pytest.approx(10.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_of_an_unequal_pair_in_both_orders(order):
    runs = [{"gm_us": 100.0, "gbw_mhz": 20.0, "supply_ua": 150.0},
            {"gm_us": 104.0, "gbw_mhz": 21.0, "supply_ua": 153.0}][::order]
    worst = predict.worst_errors({"gm_us": 102.0, "gbw_mhz": 20.5, "supply_ua": 151.0}, runs)
    assert worst == pytest.approx({"gm_error_pct": 2.0, "gbw_error_pct": 2.5, "current_error_pct": 2 / 1.53})


def test_a_missing_corner_row_fails(tmp_path, capsys):
    path = predictions(tmp_path, ["tt,1.62,-40,490,34,147,", "ss,1.62,125,343,23.7,151,16.8"])
    assert predict.main(measured_log(tmp_path), path) == 1
    assert "no prediction for tt, 1.62 V, 125.0 C" in capsys.readouterr().err


@pytest.mark.parametrize("rows", [
    pytest.param([], id="empty"),
    pytest.param(["tt,1.62,125,344.0,twenty,151.2,16.9"], id="word"),
    pytest.param(["tt,1.62,125,344.0,23.86"], id="short row"),
    pytest.param(["tt,1.62,125,344.0,23.86,151.2,16.9,7"], id="long row"),
    pytest.param(["tt,1.62,125,344.0,nan,151.2,16.9"], id="not finite"),
    pytest.param(["tt,1.62,125,344.0,23.86,151.2,16.9", "tt,1.62,125,344.0,23.86,151.2,16.9"], id="twice"),
])
def test_a_garbled_or_empty_predictions_file_fails(tmp_path, capsys, rows):
    path = predictions(tmp_path, rows)
    assert predict.main(measured_log(tmp_path), path) == 1
    assert capsys.readouterr().err.startswith("predict: ")


def test_an_empty_file_without_header_fails(tmp_path):
    path = tmp_path / "predictions.csv"
    path.write_text("")
    assert predict.main(measured_log(tmp_path), path) == 1


def test_missing_predictions_file_fails(tmp_path):
    assert predict.main(measured_log(tmp_path), tmp_path / "absent.csv") == 1


def test_a_figure_missing_from_the_run_fails(tmp_path, capsys):
    path = predictions(tmp_path, ["tt,1.62,125,344.0,23.86,151.2,16.9"])
    environment = measured_log(tmp_path)
    log = tmp_path / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if "-1 gbw_mhz" not in line))
    assert predict.main(environment, path) == 1
    assert "gbw_mhz at shift -1" in capsys.readouterr().err


def test_a_missing_condition_fails(tmp_path):
    path = predictions(tmp_path, ["tt,1.62,125,344.0,23.86,151.2,16.9"])
    environment = measured_log(tmp_path)
    del environment["SIGNOFF_TEMP"]
    assert predict.main(environment, path) == 1


@pytest.mark.parametrize("instance, group", [
    ("xota.xsinks.xfixed_p0", "xota.xsinks.xfixed"),
    ("xota.xsinks.xcmfb_n3", "xota.xsinks.xcmfb"),
    ("xota.xchop_in_pn0", "xota.xchop_in"),
    ("xota.xpair.xa2", "xota.xpair.xa"),
    ("xcmfb.xtop_p_vcm_n0", "xcmfb.xtop_p_vcm"),
])
def test_noise_groups(instance, group):
    assert contributors.group(instance) == group


@pytest.mark.parametrize("order", [1, -1])
def test_noise_shares_of_unequal_groups_in_both_orders(order):
    devices = dict([("xota.xsinks.xfixed_p0", 2.0), ("xota.xsinks.xfixed_n0", 2.0), ("xota.xpair.xa0", 1.0)][::order])
    ranked = contributors.shares(devices, 3.0)
    assert [name for name, _ in ranked] == ["xota.xsinks.xfixed", "xota.xpair.xa"]
    assert [share for _, share in ranked] == pytest.approx([8 / 9, 1 / 9])


NOISE_CASES = ROOT / "tests" / "cases" / "noise"
NOISE_RUNS = ("schematic_run", "extracted_run", "pair_extracted_run")
LINE = "noise contributor {}: {} % of the output noise power at 100 kHz"


def noise_run(tmp_path, case="schematic_run"):
    """A copy of a hand-written run folder of the noise bench, as signoff leaves it for the post script."""
    folder = tmp_path / case
    shutil.copytree(NOISE_CASES / case, folder)
    return folder


def contributors_main(folder, schematics=NOISE_CASES / "schematics"):
    return contributors.main({"SIGNOFF_DIR": str(folder)}, schematics)


@pytest.mark.parametrize("case, wiring", [
    ("schematic_run", None), ("extracted_run", "xota.wiring"), ("pair_extracted_run", "xota.xpair.wiring")])
def test_noise_contributors_in_schematic_groups_on_the_schematic_and_extracted_cells(tmp_path, capsys, case, wiring):
    assert contributors_main(noise_run(tmp_path, case)) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:5] == [LINE.format("xota.xpair.xa", "25.0"), LINE.format("xota.xpair.xb", "25.0"),
                         LINE.format("xota.xchop_in", "18.0"), LINE.format("xota.xtail", "4.0"),
                         LINE.format("rload", "2.0")]
    assert lines[5] == LINE.format(wiring, "2.0") if wiring else LINE.format("xota.xpair.xdummy", "0.0")


def test_noise_contributors_of_ngspice_runs_of_the_cases(tmp_path):
    """The cases' decks run in ngspice, so that the script reads real 'print all' output, with the same groups and
    nearly the same shares on the schematic and on both extracted netlists, whose wires have a few ohms."""
    found = {}
    for case in NOISE_RUNS:
        folder = noise_run(tmp_path, case)
        (folder / "contributions.txt").unlink()
        title, *rest = (folder / "run.sp").read_text().splitlines()
        simulate("\n".join([title, f".lib {library()} tt", *rest, ""]), folder, "run.sp")
        found[case] = dict(contributors.ranked(folder, folder / "cells.spice", NOISE_CASES / "schematics"))
    devices = {name: share for name, share in found["schematic_run"].items() if share > 1e-3}
    assert set(devices) == {"xota.xpair.xa", "xota.xpair.xb", "xota.xchop_in", "rload"}
    for case in NOISE_RUNS[1:]:
        assert {name: found[case][name] for name in devices} == pytest.approx(devices, abs=5e-3), case


def replaced(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("factor, matched", [(1.0099, True), (1.0101, False)])
def test_an_extracted_width_matches_within_one_percent(tmp_path, factor, matched):
    folder = noise_run(tmp_path, "extracted_run")
    replaced(folder / "cells.spice", "X5 outp gate_p__2 tail tail sky130_fd_pr__pfet_01v8 ad=1.4805 pd=7.47 as=1.4805 "
             "ps=7.47 w=7.05", f"X5 outp gate_p__2 tail tail sky130_fd_pr__pfet_01v8 ad=1.4805 pd=7.47 as=1.4805 "
             f"ps=7.47 w={7.05 * factor:.6f}")
    assert contributors_main(folder) == (0 if matched else 1)


def test_an_extracted_device_that_matches_two_groups_fails(tmp_path, capsys):
    schematics = tmp_path / "schematics"
    shutil.copytree(NOISE_CASES / "schematics", schematics)
    replaced(schematics / "input_pair.spice", "Xb1 drain_n inn", "Xb1 drain_p inp")
    assert contributors_main(noise_run(tmp_path, "extracted_run"), schematics) == 1
    assert "devices of 2 groups (xpair.xa, xpair.xb)" in capsys.readouterr().err


def test_dummies_of_two_arrays_that_look_alike_form_one_group(tmp_path, capsys):
    schematics = tmp_path / "schematics"
    shutil.copytree(NOISE_CASES / "schematics", schematics)
    replaced(schematics / "ota.spice", ".ends ota", "Xtail_dummy0 tail tail tail tail sky130_fd_pr__pfet_01v8 w=7.05 "
             "l=0.5 nf=1\n.ends ota")
    # the dummy's share is nil, so it stays under the six groups printed
    assert contributors_main(noise_run(tmp_path, "extracted_run"), schematics) == 0
    assert not capsys.readouterr().err


@pytest.mark.parametrize("change", [
    pytest.param(("contributions.txt", None), id="no contributions"),
    pytest.param(("contributions.txt", ("= 2.5000000000e-07", "= one")), id="word"),
    pytest.param(("contributions.txt", ("= 2.5000000000e-07", "= -2.5e-07")), id="negative"),
    pytest.param(("contributions.txt", ("onoise_spectrum = 1.0000000000e-06", "")), id="no total"),
    pytest.param(("contributions.txt", ("onoise.m.", "onoise.q.")), id="no device"),
    pytest.param(("contributions.txt", ("xota.x12.", "xota.x13.")), id="unknown device"),
    pytest.param(("contributions.txt", ("onoise.m.xota.x", "onoise.m.xamp.x")), id="unknown instance"),
    pytest.param(("cells.spice", None), id="no cells"),
    pytest.param(("cells.spice", ("X12 vdd vss tail__2 vdd sky130_fd_pr__pfet_01v8 ad=0.84 pd=4.42 as=0.84 ps=4.42 "
                                  "w=4 l=1", "X12 vdd")), id="short device line"),
    pytest.param(("cells.spice", ("w=4 l=1\nRw0", "w=four l=1\nRw0")), id="width a word"),
    pytest.param(("cells.spice", (".ends ota", "")), id="no ends"),
    pytest.param(("cells.spice", ("X4 outn gate_n__2", "X4 outn gate_p__2")), id="no schematic device"),
    pytest.param(("run.sp", None), id="no deck"),
])
def test_garbled_or_missing_noise_run_files_fail(tmp_path, capsys, change):
    name, edit = change
    folder = noise_run(tmp_path, "extracted_run")
    if edit is None:
        (folder / name).unlink()
    else:
        replaced(folder / name, *edit)
    assert contributors_main(folder) == 1
    assert capsys.readouterr().err.startswith("noise contributors: ")


@pytest.mark.parametrize("case", ["schematic_run", "extracted_run"])
def test_a_missing_schematic_fails(tmp_path, case):
    schematics = tmp_path / "schematics"
    shutil.copytree(NOISE_CASES / "schematics", schematics)
    (schematics / "input_pair.spice").unlink()
    assert contributors_main(noise_run(tmp_path, case), schematics) == 1


def test_noise_contributors_without_a_run_folder_fail():
    assert contributors.main({}, NOISE_CASES / "schematics") == 1


def measured(output, name):
    return float(re.search(rf"^measured 0 {name} = (\S+)$", output, re.M)[1])


HOT = dict(corner="tt", temp=125.0, vdd=1.62)


def test_short_circuit_gm_against_the_pair_devices_gm(tmp_path):
    """A second simulation of predict's Gm: the gm that ngspice gives each device of one side of the pair, summed."""
    units = re.findall(r"^(Xa\d+) ", (BUILT_NETLISTS / "input_pair.spice").read_text(), re.M)
    assert len(units) >= 2
    total = " + ".join(f"@m.xota.xpair.{unit.lower()}.msky130_fd_pr__pfet_01v8[gm]" for unit in units)
    body = (BENCHES / "predict.sp").read_text().replace(
        "  set supply_now = $&supply\n",
        f"  set supply_now = $&supply\n  let pair = ({total}) * 1e6\n  echo pair_gm_us_$delta = $&pair\n")
    values, output = run("predict", tmp_path, text=True, body=body, **HOT)
    assert measured(output, "gm_us") == pytest.approx(values["pair_gm_us_0"], rel=0.05)


def test_ugf_against_the_bench_gm_over_the_load_worked_by_hand(tmp_path):
    """ugf of ac against Gm / (2 pi C), with C the bench load and the CMFB capacitors that the netlist holds."""
    cmfb = (BUILT_NETLISTS / "cmfb.spice").read_text()
    units = len(re.findall(r"^Xc[cr]_p\d+ ", cmfb, re.M))
    width, length = map(float, re.search(r"^Xcc_p0 .* w=(\S+) l=(\S+)$", cmfb, re.M).groups())
    side = width * length * 2e-15 * units
    ugf = run("ac", tmp_path, **HOT)["ugf_mhz"] * 1e6
    _, output = run("predict", tmp_path, text=True, **HOT)
    assert ugf == pytest.approx(measured(output, "gm_us") * 1e-6 / (2 * math.pi * (2e-12 + side)), rel=0.10)


G, RO, CL, CC, CG, GCM, POLE = 400e-6, 10e6, 2e-12, 0.3e-12, 3e-12, 300e-6, 60e6


def differential_loop(frequency):
    s = 2j * math.pi * frequency
    return G / (1 + s / (2 * math.pi * POLE)) / (1 / RO + s * (CL + CC))


def common_mode_loop(frequency):
    s = 2j * math.pi * frequency
    matrix = np.array([[1 / RO + s * CL + s * CC, -s * CC], [-2 * s * CC, 2 * s * CC + s * CG]])
    output, sense = np.linalg.solve(matrix, np.array([-GCM, 0.0]))
    return -sense


def crossing(loop):
    frequency = brentq(lambda f: abs(loop(f)) - 1, 1e4, 1e9)
    return frequency, 180 + math.degrees(cmath.phase(loop(frequency)))


def test_loop_bench_on_a_behavioural_ota_against_the_loops_in_closed_form(tmp_path):
    values = run("loop", tmp_path, cells=[BEHAVIOURAL])
    assert values["pm_deg"] == pytest.approx(crossing(differential_loop)[1], abs=0.5)
    assert values["cm_pm_deg"] == pytest.approx(crossing(common_mode_loop)[1], abs=0.5)


def test_ac_bench_on_a_behavioural_ota_against_the_gain_in_closed_form(tmp_path):
    values = run("ac", tmp_path, cells=[BEHAVIOURAL])
    assert values["dc_gain_db"] == pytest.approx(20 * math.log10(abs(differential_loop(1.0))), abs=0.05)
    assert values["ugf_mhz"] * 1e6 == pytest.approx(crossing(differential_loop)[0], rel=0.01)


OPERATING_POINT = ("input_cm_v", "tail_vsd_v", "output_diff_mv")


@pytest.mark.parametrize("name", ["loop", "offset", "psrr"])
def test_operating_point_lines_read_only_nets(name):
    """Extraction renumbers the devices and keeps the nets' names, so these lines read no device."""
    text = (BENCHES / f"{name}.sp").read_text()
    assert "@" not in text
    for figure in OPERATING_POINT:
        assert len(re.findall(rf"^\s*echo {figure} = ", text, re.M)) == 1, figure


def renumbered(paths, folder):
    """Copies of the cells with their kit devices renamed X0, X1 and so on in each subcircuit, as extraction names
    them."""
    copies = []
    for path in paths:
        lines, count = [], 0
        for line in path.read_text().splitlines():
            if line.startswith(".subckt"):
                count = 0
            elif re.match(r"X\w+ .* sky130_fd_pr__\w+ ", line):
                line, count = re.sub(r"^X\w+", f"X{count}", line), count + 1
            lines.append(line)
        copy = Path(folder) / path.name
        copy.write_text("\n".join([*lines, ""]))
        copies.append(copy)
    return copies


def test_operating_point_is_the_same_with_renumbered_devices(tmp_path):
    schematic = run("offset", tmp_path, **HOT)
    folder = tmp_path / "renumbered"
    folder.mkdir()
    cells = renumbered(built_netlists(*OTA_CELLS), folder)
    assert "Xtail0" not in (folder / "source_mirror.spice").read_text()
    renamed = run("offset", folder, cells=cells, **HOT)
    for figure in OPERATING_POINT:
        assert renamed[figure] == pytest.approx(schematic[figure], abs=1e-6), figure


def test_tail_vsd_against_the_tail_devices_vds(tmp_path):
    """A second reading of tail_vsd_v: the drain-source voltage that ngspice gives the schematic's tail device, which
    it reports for a pfet with the sign turned, and inside the device's series resistances."""
    body = (BENCHES / "offset.sp").read_text().replace(
        "        echo tail_vsd_v = $&tail_vsd\n",
        "        echo tail_vsd_v = $&tail_vsd\n"
        "        let device_vsd = @m.xota.xsources.xtail0.msky130_fd_pr__pfet_01v8[vds]\n"
        "        echo device_vsd_v = $&device_vsd\n")
    values = run("offset", tmp_path, body=body, **HOT)
    assert 0.1 < values["tail_vsd_v"] < 1.0
    assert values["tail_vsd_v"] == pytest.approx(values["device_vsd_v"], abs=1e-3)


# the largest distance of the middle input common mode's Gm from the line through its neighbours, in percent
LINE_BAND_PCT = 0.2


def off_line_pct(below, middle, above):
    """How far the middle of three figures at equally spaced conditions lies from the line through the outer two,
    in percent of the middle."""
    return abs(middle - (below + above) / 2) / middle * 100


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("middle, within", [(440.0 * (1 + 0.00199), True), (440.0 * (1 + 0.00201), False),
                                            (440.0 * (1 - 0.00199), True), (440.0 * (1 - 0.00201), False)])
def test_the_line_band_just_inside_and_just_past(order, middle, within):
    below, above = (439.0, 441.0)[::order]
    assert (off_line_pct(below, middle, above) <= LINE_BAND_PCT) == within


def test_gm_at_three_neighbouring_input_common_modes_lies_on_a_line(tmp_path):
    """Finding T1: at sf, -40 C and 1.62 V, where the default tolerances put the middle Gm 1 % off the line through
    its neighbours 50 mV away, the harness's tolerances keep it within 0.2 %."""
    _, output = run("predict", tmp_path, text=True, corner="sf", temp=-40.0, vdd=1.62)
    gm = {shift: float(value) for shift, value in re.findall(r"^measured (\S+) gm_us = (\S+)$", output, re.M)}
    assert set(gm) == {"-1", "0", "1"}
    assert off_line_pct(gm["-1"], gm["0"], gm["1"]) <= LINE_BAND_PCT, gm
