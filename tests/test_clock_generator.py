import dataclasses
import re
import subprocess
from pathlib import Path

import pytest

from lervik_sizer import netlist, spec
from lervik_sizer.sizes import SizeError, Sizes, Transistor
from lervik_sizer.sizing import clocks

from bench_runs import BENCHES, deck
from conftest import ROOT, TROUBLE, built_netlists, simulate

CASES = ROOT / "tests" / "cases" / "clocks"
# hand-written widths of the switch groups, for the loads of the sizing
SWITCHES = (
    Transistor("sample_switch", "nfet_01v8", width=0.5, length=0.15, fingers=1, units=1),
    Transistor("transfer_switch", "nfet_01v8", width=4.0, length=0.15, fingers=2, units=2),
    Transistor("drive_up", "pfet_01v8", width=6.0, length=0.15, fingers=2, units=2),
    Transistor("drive_down", "nfet_01v8", width=2.4, length=0.15, fingers=1, units=1),
    Transistor("dac_up", "pfet_01v8", width=1.25, length=0.15, fingers=1, units=1),
    Transistor("dac_down", "nfet_01v8", width=0.5, length=0.15, fingers=1, units=1),
    Transistor("icmfb_switch_n", "nfet_01v8", width=2.0, length=0.15, fingers=1, units=1),
    Transistor("icmfb_switch_p", "pfet_01v8", width=2.0, length=0.15, fingers=1, units=1),
    Transistor("reset_input", "nfet_01v8", width=0.5, length=0.15, fingers=1, units=1),
    Transistor("reset_output_n", "nfet_01v8", width=1.0, length=0.15, fingers=1, units=1),
    Transistor("reset_output_p", "pfet_01v8", width=1.0, length=0.15, fingers=1, units=1),
    Transistor("reset_cmfb", "nfet_01v8", width=0.5, length=0.15, fingers=1, units=1),
    Transistor("icmfb_window", "nfet_01v8", width=0.42, length=0.15, fingers=1, units=1),
    Transistor("icmfb_preset_n", "nfet_01v8", width=1.0, length=0.15, fingers=1, units=1),
    Transistor("icmfb_preset_p", "pfet_01v8", width=1.0, length=0.15, fingers=1, units=1),
)
# the kit's parameter checks, which ngspice prints again for each analysis after an alter
MODEL_CHECK = re.compile(r"^(Checking parameters for BSIM|Warning: \w+ = \S+ (is negative|is larger than 1|"
                         r"may be too small))")
SEARCH = re.compile(r"^latch search ([01]): the last change taken lies (\S+) s after the edge$", re.M)


@pytest.fixture(scope="module")
def specification():
    return spec.load(ROOT / "specs" / "first_integrator.toml")


@pytest.fixture(scope="module")
def loaded(ota_sizes):
    return Sizes(ota_sizes.transistors + SWITCHES, ota_sizes.capacitors)


@pytest.fixture(scope="module")
def generator(loaded, specification):
    return Sizes(loaded.transistors + clocks.size(loaded, specification), loaded.capacitors)


def test_each_line_carries_the_gate_area_of_its_switches(loaded):
    loads = clocks.line_loads(loaded)
    assert loads["phi1_b"] == pytest.approx(2 * 6.0 * 0.15 + 2 * 2.0 * 0.15 + 4 * 1.415 * 0.15)
    assert loads["phi1"] == pytest.approx(2 * 2.4 * 0.15 + 2 * 2.0 * 0.15 + 4 * 1.415 * 0.15 + 0.42 * 0.15)
    assert loads["reset_b"] == pytest.approx(2 * 1.0 * 0.15 + 1.0 * 0.15)
    assert loads["chop"] == pytest.approx(2 * 0.42 * 0.15 + 2 * 3 * 0.15)
    assert loads["phi1"] == pytest.approx(loads["phi2"])
    assert set(loads) == set(clocks.GATE_LINES)


def test_every_gate_drives_at_most_its_fanout(loaded):
    strength = clocks.strengths(clocks.line_loads(loaded))
    area = dict(clocks.line_loads(loaded))
    for gate in clocks.GATES:
        for net in set(gate.inputs):
            area[net] = area.get(net, 0.0) + gate.input_area(strength[gate.name], net)
    for gate in clocks.GATES:
        if gate.fixed:
            assert strength[gate.name] == 1.0
        else:
            assert area.get(gate.output, 0.0) <= clocks.FANOUT * gate.input_unit * strength[gate.name] * (1 + 1e-9)
    assert strength["phase1_complement"] > 2.0


def test_the_groups_are_one_finger_instances_named_clock(generator):
    found = [one for one in generator.transistors if one.group.startswith("clock_")]
    assert len(found) == 2 * len(clocks.GATES)
    for one in found:
        assert one.unit_fingers == 1 and 0.42 <= one.unit_width <= clocks.WIDEST_FINGER


def test_the_sizer_adds_the_generator_for_its_own_switches(sized, specification):
    ours = tuple(one for one in sized.transistors if one.group.startswith("clock_"))
    assert clocks.size(sized, specification) == ours
    assert "clock_generator" in netlist.CELLS and all(group in {one.group for one in sized.transistors}
                                                       for group in netlist.CELLS["clock_generator"].values())


def test_a_missing_switch_group_is_refused(loaded, specification):
    with pytest.raises(SizeError, match="dac_up"):
        clocks.size(loaded.without("dac_up"), specification)


@pytest.mark.parametrize("name, step", [("non_overlap", 0.01e-9), ("early_edge", 0.01e-9), ("non_overlap", 0.0)])
def test_a_specification_beyond_the_checked_delays_is_refused(loaded, specification, name, step):
    asked = dataclasses.replace(specification, **{name: clocks.CHECKED[name] + step})
    if step:
        with pytest.raises(SizeError, match=name):
            clocks.size(loaded, asked)
    else:
        assert clocks.size(loaded, asked)


def test_the_netlist_drives_every_net_it_reads(generator):
    text = netlist.render("clock_generator", generator)
    ports = re.search(r"^\.subckt clock_generator (.*)$", text, re.M).group(1).split()
    assert tuple(ports) == clocks.PORTS
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == sum((2 if gate.kind == "nand" else 1) * generator[group].units
                               for gate in clocks.GATES for group in clocks.groups_of(gate))
    assert all("ad=" in line and "pd=" in line for line in text.splitlines() if line.startswith("X"))
    assert not re.search(r"\bm\s*=", text)
    gates = {fields[2] for fields in devices}
    drains = {fields[1] for fields in devices} | {fields[3] for fields in devices}
    inputs = {"clk", "rst", "fb_en", "fb_bit"}
    assert gates - drains <= inputs
    assert set(clocks.GATE_LINES) <= drains


def bench_run(folder, name, cells, corner="tt", temp=27.0, vdd=1.8, body=None):
    """One run of a bench or another deck on its circuit. ngspice prints the kit's parameter checks again after each
    alter, and only those warnings are let through."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck(name, built_netlists(*cells), corner, temp, vdd, body=body))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr
    trouble = [line for line in output.splitlines() if TROUBLE.search(line) and not MODEL_CHECK.search(line)]
    assert done.returncode == 0 and not trouble, "\n".join(trouble) or output[-2000:]
    return done.stdout


# the direct sweep: one short run of the latch bench's circuit for each change of fb_bit, rising and then falling, at
# each offset in ns from SWEEP_FROM to SWEEP_TO in steps of SWEEP_STEP after the rising edge of clk
SWEEP_FROM, SWEEP_TO, SWEEP_STEP = -0.5, 0.5, 0.1
# the interval left by seven halvings of 6 ns on either side of the edge
RESOLUTION = 12.0 / 2 ** 7


def sweep(text, changes):
    """The latch bench's deck with its search replaced by one run for each change, given as (offset in ns, rising),
    each written out in full. Each run prints plus = 1 where phase 1 drives dac_p's up line, as for D = +1."""
    control = [".control", "set num_threads=1"]
    for index, (offset, rising) in enumerate(changes, start=1):
        start, end = ("0", "$&supply") if rising else ("$&supply", "0")
        control += [f"let before = search_edge + {offset:.4f}e-9 - clock_edge / 2",
                    f"let after = search_edge + {offset:.4f}e-9 + clock_edge / 2",
                    f"alter @Vbit[pwl] = [ 0 {start} $&before {start} $&after {end} $&stop {end} ]",
                    "tran 1n $&stop",
                    f"meas tran level{index} find v(dac_p_up_b) at=$&observe_at",
                    f"let plus = level{index} lt supply / 2",
                    f"echo run{index} = $&plus"]
    return "\n".join([text.split(".control")[0].rstrip(), *control, ".endc", ".end", ""])


def boundaries(values):
    """For each direction, the last offset whose change was taken and the first whose change was missed, or None
    where the changes taken and missed do not fall on the two sides of one boundary."""
    found = {}
    for direction, taken_plus in (("1", 1.0), ("0", 0.0)):
        taken = sorted((offset, value == taken_plus) for offset, value, rising in values
                       if rising == (direction == "1"))
        kinds = [kind for _, kind in taken]
        if not any(kinds) or all(kinds) or kinds != sorted(kinds, reverse=True):
            found[direction] = None
            continue
        found[direction] = (max(offset for offset, kind in taken if kind), min(offset for offset, kind in taken
                                                                               if not kind))
    return found


def test_the_latch_search_agrees_with_a_direct_sweep(tmp_path):
    """The bisection's boundaries against a sweep of the change in 0.1 ns steps across the edge: each boundary's
    interval of 0.094 ns must meet the sweep's interval between its last change taken and its first missed."""
    output = bench_run(tmp_path, "latch", ("clock_generator",))
    found = {direction: float(value) * 1e9 for direction, value in SEARCH.findall(output)}
    figures = {key: float(value) for key, value in re.findall(r"^(setup_ns|hold_ns) = (\S+)$", output, re.M)}
    assert set(found) == {"0", "1"} and set(figures) == {"setup_ns", "hold_ns"}
    assert figures["setup_ns"] == pytest.approx(max(-found["1"], -found["0"]), abs=1e-4)
    assert figures["hold_ns"] == pytest.approx(max(found["1"], found["0"]), abs=1e-4)
    steps = round((SWEEP_TO - SWEEP_FROM) / SWEEP_STEP)
    offsets = [round(SWEEP_FROM + index * SWEEP_STEP, 6) for index in range(steps + 1)]
    changes = [(offset, rising) for offset in offsets for rising in (True, False)]
    text = (BENCHES / "latch.sp").read_text()
    values = simulate(sweep(deck("latch", built_netlists("clock_generator"), body=text), changes), tmp_path,
                      "sweep.sp", checks=True, timeout=600)
    read = [(offset, values[f"run{index}"], rising) for index, (offset, rising) in enumerate(changes, start=1)]
    swept = boundaries(read)
    for direction, boundary in found.items():
        assert swept[direction] is not None, f"direction {direction}: {read}"
        last_taken, first_missed = swept[direction]
        assert boundary + RESOLUTION / 2 >= last_taken - 1e-9 and boundary - RESOLUTION / 2 <= first_missed + 1e-9, \
            f"direction {direction}: bisection {boundary:.4f} ns, sweep {last_taken:.1f} to {first_missed:.1f} ns"


@pytest.mark.parametrize("order", [1, -1])
def test_the_sweep_boundaries_of_changes_taken_and_missed(order):
    """Changes taken before 0.1 ns and missed after it for a rising bit, and before -0.2 ns for a falling one, read in
    either order of offsets; a change taken after one missed gives no boundary."""
    offsets = [-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3][::order]
    read = [(offset, 1.0 if offset <= 0.1 else 0.0, True) for offset in offsets]
    read += [(offset, 0.0 if offset <= -0.2 else 1.0, False) for offset in offsets]
    assert boundaries(read) == {"1": (0.1, 0.2), "0": (-0.2, -0.1)}
    read[0] = (read[0][0], 1.0 - read[0][1], True)
    assert boundaries(read)["1"] is None


def test_the_feedback_charge_follows_the_latched_bit(tmp_path):
    """Case B4: fb_bit falls between phase 1 and phase 2 of period 0, which still delivers the charge of D = +1; the
    change takes effect in period 1, a rise 20 ns before the edge of period 2 takes effect there, and with fb_en low
    in period 3 neither Cdac delivers any."""
    body = (CASES / "feedback.sp").read_text()
    values = simulate(deck("feedback", built_netlists("clock_generator", "switches"), body=body), tmp_path)
    for index, value in enumerate((1, -1, 1, 0)):
        assert values[f"charge_p{index}"] == pytest.approx(-value, abs=0.01)
        assert values[f"charge_n{index}"] == pytest.approx(value, abs=0.01)
