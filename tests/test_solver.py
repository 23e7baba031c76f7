import math
import re
import time
import tomllib
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from lervik_sizer.tables.sweep import library

from bench_runs import BENCHES, OTA_CELLS, deck
from conftest import ROOT, built_netlists, simulate

CONFIGURATION = ROOT / "signoff" / "first_integrator.toml"
SOLVER = ".options klu rshunt=1e12"
HARNESS = ROOT / "benches" / "harness.inc"
INCLUDE = ".include harness.inc"
KLU_BENCHES = ("ac", "loop", "swing", "predict", "psrr")
# decks on the default solver: noise, which KLU refuses, and offset, which KLU slows on the extracted cells
DEFAULT_BENCHES = ("noise", "offset")
# the benches whose rows hold at mismatch samples, each run as signoff runs its first sample
SAMPLED = ("offset", "psrr")
SEED = 1
TOLERANCE = 1e-3
# An offset or output difference near zero agrees to 1 uV, 1/6000 of the 6 mV offset row, because 0.1 % of it lies
# below the operating point's convergence tolerance (vntol 1 uV).
FLOORS = {"offset_mv": 1e-3, "output_diff_mv": 1e-3}
OPERATING_POINT = ("input_cm_v", "tail_vsd_v", "output_diff_mv")
JUDGED = {
    "ac": ("dc_gain_db", "ugf_mhz", "supply_ua"),
    "loop": ("pm_deg", "cm_pm_deg", *OPERATING_POINT),
    "swing": ("swing_vpp", "gain_at_swing_db"),
    "predict": tuple(f"measured {shift} {name}" for shift in (0, 1, -1) for name in ("gm_us", "gbw_mhz", "supply_ua")),
    "noise": ("input_nv",),
    "offset": ("offset_mv", *OPERATING_POINT),
    "psrr": ("psrr_db", *OPERATING_POINT),
}
FIGURE_START = re.compile(r"^(measured -?\d+ )?\w+\s*=")
FIGURE = re.compile(r"^((?:measured -?\d+ )?\w+)\s*=\s*(\S+)\s*$")


def figures(output):
    """Every figure that a run prints, echoed as name = number or measured SHIFT name = number, or printed by meas,
    in the order printed; a line that starts as a figure and holds no finite number raises ValueError."""
    found = []
    for line in output.splitlines():
        if not FIGURE_START.match(line):
            continue
        match = FIGURE.match(line)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ValueError(f"garbled figure line: {line!r}")
        found.append((match[1], value))
    return found


def disagreements(reference, other, tolerance=TOLERANCE, floors=FLOORS):
    """The figures of two runs that differ by more than the tolerance of the reference's value, or by more than the
    floor where a figure has one, and every figure that one run printed more often than the other."""
    counts, other_counts = Counter(name for name, _ in reference), Counter(name for name, _ in other)
    problems = [f"{name} printed {counts[name]} times against {other_counts[name]}"
                for name in sorted(counts | other_counts) if counts[name] != other_counts[name]]
    if problems or [name for name, _ in reference] != [name for name, _ in other]:
        return problems or ["the figures are printed in another order"]
    for (name, expected), (_, value) in zip(reference, other):
        allowed = max(tolerance * abs(expected), floors.get(name, 0.0))
        if abs(value - expected) > allowed:
            problems.append(f"{name}: {value:g} against {expected:g}, {abs(value - expected):.3g} apart, "
                            f"{allowed:.3g} allowed")
    return problems


def largest_differences(reference, other, tolerance=TOLERANCE, floors=FLOORS):
    """The largest relative difference of the figures held to the tolerance, and the largest absolute difference of
    those held to their floor."""
    relative, absolute = 0.0, 0.0
    for (name, expected), (_, value) in zip(reference, other):
        if tolerance * abs(expected) >= floors.get(name, 0.0):
            relative = max(relative, abs(value - expected) / abs(expected))
        else:
            absolute = max(absolute, abs(value - expected))
    return relative, absolute


def harness_without_solver(folder):
    """A copy of the benches' include without its solver line."""
    text = HARNESS.read_text()
    assert text.count(SOLVER + "\n") == 1, f"{HARNESS} holds '{SOLVER}' {text.count(SOLVER)} times"
    path = Path(folder) / "harness.inc"
    path.write_text(text.replace(SOLVER + "\n", ""))
    return path


def spice_options():
    """The [spice] options of the configuration and of the files that it includes, which reach every deck."""
    configuration = tomllib.loads(CONFIGURATION.read_text())
    include = configuration.get("include", [])
    parts = [configuration, *(tomllib.loads((ROOT / path).read_text())
                              for path in ([include] if isinstance(include, str) else include))]
    return " ".join(filter(None, (part.get("spice", {}).get("options", "") for part in parts)))


def with_options(name, options):
    title, *rest = (BENCHES / f"{name}.sp").read_text().splitlines()
    return "\n".join([title, *([f".options {options}"] if options else []), *rest, ""])


def sample_models(seed):
    """The kit's typical section with its mismatch switched on and a fixed seed, as signoff writes a sample's run."""
    path = library()
    section = re.search(r"^\.lib tt\n(.*?)^\.endl tt$", path.read_text(), re.M | re.S)
    assert section, f"{path} has no tt section"
    lines = [f".include {path.parent / line.split()[1]}" if line.startswith(".include ") else line
             for line in section[1].splitlines()]
    assert lines.count(".param MC_MM_SWITCH=0") == 1, f"the tt section of {path} sets no MC_MM_SWITCH"
    lines[lines.index(".param MC_MM_SWITCH=0")] = ".param MC_MM_SWITCH=1"
    return "\n".join([*lines, f".option seed={seed}"])


def timed_run(name, folder, body=None, harness=None):
    text = deck(name, built_netlists(*OTA_CELLS), body=body, harness=harness)
    if name in SAMPLED:
        text = text.replace(f".lib {library()} tt\n", sample_models(SEED) + "\n")
    start = time.perf_counter()
    _, output = simulate(text, folder, f"{name}.sp", text=True)
    return figures(output), time.perf_counter() - start


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Each bench at tt, 27 C and 1.8 V on the schematic, two runs at a time, the slowest first: the six solver
    benches as committed and without their solver line, and noise under the configuration's options. The sampled
    benches run with mismatch, since without it their figures are rounding residue of a symmetric circuit."""
    plain = harness_without_solver(tmp_path_factory.mktemp("harness"))
    jobs = {name: (name, with_options(name, spice_options()), None) for name in DEFAULT_BENCHES}
    for name in KLU_BENCHES:
        jobs[f"{name} klu"] = (name, None, None)
        jobs[f"{name} default"] = (name, None, plain)
    order = sorted(jobs, key=lambda job: job.split()[0] not in ("swing", "loop"))
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {job: pool.submit(timed_run, jobs[job][0], tmp_path_factory.mktemp(job.replace(" ", "_")),
                                    *jobs[job][1:]) for job in order}
        return {job: future.result() for job, future in futures.items()}


def test_solver_line_only_in_the_include_and_the_default_solver_decks_set_it_back():
    lines = [line for line in HARNESS.read_text().splitlines() if re.search(r"\bklu\b", line, re.I)]
    assert [line for line in lines if line.startswith(".")] == [SOLVER]
    for path in sorted(BENCHES.glob("*.sp")):
        text = path.read_text()
        if path.stem == "first_cut":
            continue
        assert INCLUDE in text.splitlines(), path.name
        assert not re.search(r"^\.options.*\bklu\b", text, re.I | re.M), path.name
        own = re.findall(r"^\.options.*\bsparse\b", text, re.I | re.M)
        assert len(own) == (1 if path.stem in DEFAULT_BENCHES else 0), path.name


def test_configuration_sets_no_solver():
    assert not re.search(r"\bklu\b", spice_options(), re.I)


@pytest.mark.parametrize("name", KLU_BENCHES)
def test_figures_agree_with_and_without_klu(runs, name):
    (klu, klu_seconds), (default, default_seconds) = runs[f"{name} klu"], runs[f"{name} default"]
    for found in (klu, default):
        printed = {figure for figure, _ in found}
        assert not [figure for figure in JUDGED[name] if figure not in printed], f"{name}: missing figures"
    assert not disagreements(default, klu), "\n".join(disagreements(default, klu))
    relative, absolute = largest_differences(default, klu)
    print(f"{name}: {len(klu)} figures, largest relative difference {relative:.2e}, largest difference under a floor "
          f"{absolute:.2g}, {klu_seconds:.1f} s with KLU, {default_seconds:.1f} s without")


@pytest.mark.parametrize("name", SAMPLED)
def test_sampled_benches_run_with_mismatch(runs, name):
    """Without mismatch the schematic's output difference is under 1 nV."""
    jobs = [job for job in runs if job.split()[0] == name]
    assert jobs, f"{name} did not run"
    for job in jobs:
        assert abs(dict(runs[job][0])["output_diff_mv"]) > 0.1, job


def test_noise_runs_under_the_configurations_options(runs):
    found, seconds = runs["noise"]
    assert [value for name, value in found if name == "input_nv"], "noise printed no input_nv"
    print(f"noise: input_nv {dict(found)['input_nv']:g} in {seconds:.1f} s")


REFERENCE = [("dc_gain_db", 72.8995), ("ugf_mhz", 27.994), ("offset_mv", 0.0123)]


def edited(name, value, figures=REFERENCE):
    return [(figure, value if figure == name else old) for figure, old in figures]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("factor, agree", [(1.0009, True), (1.0011, False), (0.9991, True), (0.9989, False)])
def test_a_figure_just_inside_and_just_past_a_tenth_of_a_percent(order, factor, agree):
    pair = [REFERENCE, edited("ugf_mhz", 27.994 * factor)][::order]
    assert (not disagreements(*pair)) == agree


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("offset, agree", [(0.0123 + 0.00099, True), (0.0123 + 0.00101, False)])
def test_an_offset_near_zero_agrees_to_the_floor(order, offset, agree):
    pair = [REFERENCE, edited("offset_mv", offset)][::order]
    assert (not disagreements(*pair)) == agree


@pytest.mark.parametrize("order", [1, -1])
def test_a_missing_figure_fails(order):
    pair = [REFERENCE, REFERENCE[:-1]][::order]
    assert disagreements(*pair) == [f"offset_mv printed {1 if order == 1 else 0} times against {0 if order == 1 else 1}"]


def test_a_figure_printed_once_more_fails():
    assert disagreements(REFERENCE, [*REFERENCE, ("ugf_mhz", 27.994)])


def test_figures_in_another_order_fail():
    assert disagreements(REFERENCE, REFERENCE[::-1]) == ["the figures are printed in another order"]


@pytest.mark.parametrize("order", [1, -1])
def test_largest_differences_in_both_orders(order):
    other = [("dc_gain_db", 72.8995 * 1.0002), ("ugf_mhz", 27.994 * 0.9995), ("offset_mv", 0.0125)]
    relative, absolute = largest_differences(*[REFERENCE, other][::order])
    assert relative == pytest.approx(0.0005, rel=1e-3)
    assert absolute == pytest.approx(0.0002)


def test_figures_of_echo_measure_and_predict_lines():
    output = ("Circuit: ac\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
              "gain_low            =  7.294718e+01\nmeasured -1 gm_us = 344.5\ndc_gain_db = 72.8995\n")
    assert figures(output) == [("gain_low", 72.94718), ("measured -1 gm_us", 344.5), ("dc_gain_db", 72.8995)]


@pytest.mark.parametrize("line", ["dc_gain_db = 72.9dB", "dc_gain_db = nan", "dc_gain_db = inf", "dc_gain_db =",
                                  "dc_gain_db = 72.9 and more", "measured 0 gm_us = *****"])
def test_garbled_output_fails(line):
    with pytest.raises(ValueError, match="garbled figure line"):
        figures(f"ugf_mhz = 27.994\n{line}\n")
