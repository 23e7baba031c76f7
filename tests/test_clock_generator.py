import dataclasses
import re
import subprocess
from pathlib import Path

import pytest

from lervik_sizer import netlist, spec
from lervik_sizer.sizes import SizeError, Sizes, Transistor
from lervik_sizer.sizing import clocks

from bench_runs import BENCHES, OTA_CELLS, deck
from conftest import ROOT, TROUBLE, built_netlists, simulate

CASES = ROOT / "tests" / "cases" / "clocks"
CELLS = (*OTA_CELLS, "switches", "icmfb", "clock_generator")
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


def bench_run(folder, corner="tt", temp=27.0, vdd=1.8, body=None, name="clocks.sp"):
    """One run of the clocks bench or another deck on its circuit. ngspice prints the kit's parameter checks again
    after each alter, and only those warnings are let through."""
    path = Path(folder) / name
    path.write_text(deck("clocks", built_netlists(*CELLS), corner, temp, vdd, body=body))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr
    trouble = [line for line in output.splitlines() if TROUBLE.search(line) and not MODEL_CHECK.search(line)]
    assert done.returncode == 0 and not trouble, "\n".join(trouble) or output[-2000:]
    return done.stdout


def sweep(text, bits):
    """The bench's circuit with rst low, fb_en high, clk at a 200 ns period and fb_bit changing at each offset in ns
    after the rising edges 1 to 4; it prints each period's D from dac_p's up line in mid phase 1."""
    kept = []
    lines = iter(text.split(".control")[0].splitlines())
    skip = False
    for line in lines:
        if line.startswith(("Vclk", "Vrst", "Vbit", "Ven")):
            skip = True
            continue
        if skip and line.startswith("+"):
            continue
        skip = False
        kept.append(line)
    level, points = 0.0, ["0 0"]
    for index, offset in enumerate(bits, start=1):
        at = 100.0 + 200.0 * index + offset
        level = 1.0 - level
        points += [f"{at - 0.5:.4f}n {{vdd * {1.0 - level:g}}}", f"{at + 0.5:.4f}n {{vdd * {level:g}}}"]
    sources = ["Vclk clk 0 pulse(0 {vdd} 99.5n 1n 1n 99n 200n)", "Vrst rst 0 0", "Ven fb_en 0 {vdd}",
               f"Vbit fb_bit 0 pwl({' '.join(points)})"]
    control = [".control", "set num_threads=1", "tran 0.5n 1000n"]
    for index in range(1, len(bits) + 1):
        control += [f"meas tran level{index} find v(dac_p_up_b) at={100 + 200 * index + 50}n",
                    f"let plus = level{index} lt 0.9", f"echo period{index} = $&plus"]
    return "\n".join(kept + sources + control + [".endc", ".end", ""])


def test_the_latch_search_agrees_with_a_direct_sweep(tmp_path):
    text = (BENCHES / "clocks.sp").read_text().replace(".param periods = 5", ".param periods = 2")
    output = bench_run(tmp_path, body=text)
    found = {direction: float(value) * 1e9 for direction, value in SEARCH.findall(output)}
    figures = {key: float(value) for key, value in re.findall(r"^(setup_ns|hold_ns) = (\S+)$", output, re.M)}
    assert set(found) == {"0", "1"} and set(figures) == {"setup_ns", "hold_ns"}
    assert figures["setup_ns"] == pytest.approx(max(-found["1"], -found["0"]), abs=1e-4)
    assert figures["hold_ns"] == pytest.approx(max(found["1"], found["0"]), abs=1e-4)
    # A rising and a falling bit each half a ns inside and outside its boundary: taken, taken, missed, missed. The
    # search ends within 0.19 ns of the boundary, and a quarter ns missed one case of four at that resolution.
    margin = 0.5
    offsets = (found["1"] - margin, found["0"] - margin, found["1"] + margin, found["0"] + margin)
    values = simulate(sweep(deck("clocks", built_netlists(*CELLS), body=text), offsets), tmp_path, "sweep.sp")
    assert [values[f"period{index}"] for index in range(1, 5)] == [1.0, 0.0, 0.0, 1.0]


def test_the_feedback_charge_follows_the_latched_bit(tmp_path):
    """Case B4: fb_bit falls between phase 1 and phase 2 of period 0, which still delivers the charge of D = +1; the
    change takes effect in period 1, a rise 20 ns before the edge of period 2 takes effect there, and with fb_en low
    in period 3 neither Cdac delivers any."""
    body = (CASES / "feedback.sp").read_text()
    values = simulate(deck("feedback", built_netlists("clock_generator", "switches"), body=body), tmp_path)
    for index, value in enumerate((1, -1, 1, 0)):
        assert values[f"charge_p{index}"] == pytest.approx(-value, abs=0.01)
        assert values[f"charge_n{index}"] == pytest.approx(value, abs=0.01)
