import importlib.util
from pathlib import Path

import harness
import numpy as np
import pytest

from lervik_sizer import limits, spec
from lervik_sizer.sizing.operating import Condition
from lervik_sizer.sizing.ota import Sizer
from lervik_sizer.tables.lookup import Tables

from bench_runs import BENCHES, OTA_CELLS, deck
from conftest import ROOT, built_netlists, built_tables, simulate

CELLS = (*OTA_CELLS, "icmfb", "switches", "capacitor_array", "clock_generator", "first_integrator")
# the step bench's worst point on the schematic, and the point of finding 1
WORST = dict(corner="ss", temp=-40.0, vdd=1.62)
TAIL_UNITS = sum(line.startswith("Xtail") and line[5].isdigit()
                 for line in (ROOT / "build" / "netlist" / "source_mirror.spice").read_text().splitlines()) \
    if (ROOT / "build" / "netlist" / "source_mirror.spice").exists() else 0
TAIL = [f"@m.xdut.xota.xsources.xtail{index}.msky130_fd_pr__pfet_01v8[id]" for index in range(TAIL_UNITS)]


def post_script():
    found = importlib.util.spec_from_file_location("step_post", BENCHES / "step.py")
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


def step_run(folder, stray=None, probe=False):
    """One run of the step bench on the built schematics at the worst point, with the stray on cx_sense changed and
    the OTA's tail current written beside the traces when asked, and the post script's result."""
    text = (BENCHES / "step.sp").read_text()
    if stray is not None:
        assert ".param stray = 1p" in text
        text = text.replace(".param stray = 1p", f".param stray = {stray}")
    if probe:
        text = text.replace("tran 10n $&stop uic", f"save all {' '.join(TAIL)}\ntran 10n $&stop uic")
        text = text.replace("listing param", f"wrdata tail.txt {' '.join(TAIL)}\nlisting param")
    # A run of the whole integrator takes minutes, so it is stopped as hung only after 15.
    _, output = simulate(deck("step", built_netlists(*CELLS), body=text, **WORST), folder, "step.sp", text=True,
                         checks=True, timeout=900)
    (Path(folder) / "run.log").write_text(output)
    post = post_script()
    settings = harness.settings(post.NEEDED, {"SIGNOFF_DIR": str(folder)})
    traces = post.read_traces(folder / post.TRACES)
    return post, settings, traces, post.measure(traces, settings)


@pytest.fixture(scope="module")
def worst(tmp_path_factory):
    folder = tmp_path_factory.mktemp("step_worst")
    return folder, step_run(folder, probe=True)


def tail_in_reset(worst):
    """The pair's tail current at the end of each phase 2 in reset, and once the integrator runs."""
    folder, (_, _, _, result) = worst
    tail = np.loadtxt(folder / "tail.txt", skiprows=1)
    assert TAIL_UNITS and tail.shape[1] == TAIL_UNITS + 1
    time, current = tail[:, 0], np.abs(tail[:, 1:]).sum(axis=1)
    rows = result["rows"]
    return [np.interp(rows[index]["end"], time, current) for index in range(result["release"])], \
        np.interp(rows[-1]["end"], time, current)


def test_reset_keeps_the_tail_current_and_the_inputs_at_vcmi(worst):
    """Finding 1: at ss, -40 C and 1.62 V, at the end of each phase 2 in reset from the second period on, the pair
    keeps at least 80 % of the tail current that it carries once the integrator runs, and both inputs lie within
    0.1 V of vcmi in every period of reset."""
    _, (post, settings, traces, result) = worst
    resets, running = tail_in_reset(worst)
    assert running > 40e-6 and len(resets) >= 2
    assert all(value >= 0.8 * running for value in resets[1:])
    for row in result["rows"][:result["release"]]:
        for name in ("inp", "inn"):
            assert abs(harness.value_at(traces["time"], traces[name], row["end"]) - settings["vcmi"]) < 0.1


def test_the_tail_current_is_there_in_the_first_period(worst):
    """Finding 1, the review's first period: the tail current at the end of the first phase 2 in reset."""
    resets, running = tail_in_reset(worst)
    assert resets[0] >= 0.8 * running


def test_the_worst_point_keeps_the_output_in_range_and_settles_the_icmfb(worst):
    """Finding L1 on the real circuit: the run is measured, so no end of phase 2 left the range before the step,
    and the ICMFB holds the input common mode within its limit from its settling period on."""
    _, (_, settings, _, result) = worst
    figures = result["figures"]
    assert figures["icmfb_settling"] <= 20
    assert figures["icmfb_residual_mv"] <= 20
    assert all(abs(row["output"]) <= settings["output_range"] for row in result["rows"][result["release"]:])


def test_the_predicted_settling_lies_within_20_percent_of_the_bench(worst):
    """Finding 7: the sizer's settling budget at the bench's worst point against the bench."""
    _, (_, _, _, result) = worst
    sizer = Sizer(spec.load(ROOT / "specs" / "first_integrator.toml"),
                  limits.load(ROOT / "signoff" / "first_integrator.limits.toml"), Tables(built_tables()))
    sizing = sizer.size()
    model = sizer.model(sizing.sizes)
    predicted = sizer.settling(model, model.operate(Condition(WORST["corner"], WORST["temp"], WORST["vdd"]))) * 1e9
    measured = result["figures"]["settle_ns"]
    print(f"settling at ss, -40 C, 1.62 V: predicted {predicted:.1f} ns, step bench {measured:.1f} ns")
    assert predicted == pytest.approx(measured, rel=0.2)


def test_the_bench_runs_with_no_stray_and_settles_sooner(worst, tmp_path):
    """Case B2: the step bench at 0 pF of stray on cx_sense, against the run at 1 pF."""
    _, (_, _, _, result) = worst
    _, _, _, bare = step_run(tmp_path, stray="0")
    with_stray, without = result["figures"]["settle_ns"], bare["figures"]["settle_ns"]
    print(f"settling at ss, -40 C, 1.62 V: {without:.1f} ns with no stray, {with_stray:.1f} ns with 1 pF")
    assert 0 < without < with_stray
    assert bare["figures"]["icmfb_residual_mv"] <= 20
