import pytest

from lervik_sizer import limits, netlist, spec
from lervik_sizer.layout import junctions
from lervik_sizer.sizing import switches
from lervik_sizer.sizing.ota import Sizer
from lervik_sizer.tables.lookup import Tables
from lervik_sizer.tables.sweep import library

from conftest import ROOT, built_tables, simulate

SPECIFICATION = ROOT / "specs" / "first_integrator.toml"
LIMITS = ROOT / "signoff" / "first_integrator.limits.toml"


@pytest.fixture(scope="module")
def sizing():
    return Sizer(spec.load(SPECIFICATION), limits.load(LIMITS), Tables(built_tables())).size()


def test_every_switch_meets_its_share_of_the_phase(sizing):
    assert len(sizing.switches) == 12
    for one in sizing.switches:
        assert one.reached <= one.time_constant * (1 + 1e-9), one.group
        assert one.width == sizing.sizes[one.group].width


@pytest.mark.parametrize("width, count, finger", [(0.3, 1, 0.42), (9.999, 1, 10.0), (10.001, 2, 5.005),
                                                   (34.0, 4, 8.5)])
def test_a_switch_is_drawn_in_fingers_no_wider_than_the_table(width, count, finger):
    assert switches.fingers_of(width) == (count, pytest.approx(finger, abs=1e-9))


def test_a_wider_switch_is_never_drawn_for_a_smaller_load(sizing):
    found = {one.group: one for one in sizing.switches}
    assert found["dac_down"].width <= found["drive_down"].width
    assert found["dac_up"].width <= found["drive_up"].width


@pytest.mark.parametrize("values, worst", [({"a": 2.0, "b": 1.0}, "b"), ({"b": 1.0, "a": 2.0}, "b")])
def test_the_weakest_point_in_both_orders(values, worst):
    class Fake:
        def switch(self, corner, temperature, drive, node, finger):
            return {"nfet": values[corner]}

    class Specification:
        temperature = (-40.0,)

    where, conductance = switches.weakest(Fake(), Specification(), tuple(values), "nfet", {"node": 0.1}, 1.0)
    assert where.startswith(worst) and conductance == values[worst]


def test_the_transfer_switch_resistance_against_a_direct_operating_point(sizing, tmp_path):
    """The table's on-resistance of the sense-plate switch at its weakest point against ngspice's operating point of
    the drawn device, 1 mV across it at the node."""
    one = next(switch for switch in sizing.switches if switch.group == "transfer_switch")
    corner, temperature, drive, _ = one.where.split(", ")
    temperature = float(temperature.split()[0])
    drive = float(drive.split()[0])
    specification = spec.load(SPECIFICATION)
    node = specification.vcmi + specification.icmfb_residual
    device = sizing.sizes["transfer_switch"]
    deck = "\n".join([
        "transfer switch on-resistance", f".lib {library()} {corner}", f".temp {temperature:g}",
        f"X1 d {drive:g} s 0 sky130_fd_pr__nfet_01v8 w={device.unit_width:g} l={device.length:g} "
        f"nf={device.unit_fingers} {junctions.alone(device).spice()}",
        f"Vg {drive:g} 0 {drive:g}", f"Vs s 0 {node:g}", f"Vd d 0 {node + 1e-3:g}",
        ".control", "set num_threads=1", "op", "let resistance = 1e-3 / abs(i(vd))", "echo resistance = $&resistance",
        ".endc", ".end", ""])
    measured = simulate(deck, tmp_path)["resistance"]
    assert one.resistance == pytest.approx(measured, rel=0.05, abs=0)


def test_the_switches_netlist_puts_each_group_on_its_gate_lines(sizing):
    """Every gate line's devices in the switches cell, by group, against the gate lines that the clock generator is
    sized for. The cmfb and ota cells' own switches on the lines are left out here."""
    text = netlist.render("switches", sizing.sizes)
    found = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        width = float(next(word for word in words if word.startswith("w=")).split("=")[1])
        groups = [one.group for one in sizing.sizes.transistors if one.group in switches.GROUPS
                  and abs(one.unit_width - width) < 1e-9 and one.device in words[5]]
        found.setdefault(words[2], []).append(groups)
    own = {line: sorted((group, count) for group, count in drives if group in switches.GROUPS)
           for line, drives in switches.GATE_LINES.items()}
    for line, drives in own.items():
        if not drives:
            continue
        counted = {}
        for groups in found.get(line, []):
            for group, _ in drives:
                if group in groups:
                    counted[group] = counted.get(group, 0) + 1
                    break
        assert sorted(counted.items()) == drives, line
    assert set(found) <= set(switches.GATE_LINES)
