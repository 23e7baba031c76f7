import math

import pytest

from lervik_sizer import limits, spec
from lervik_sizer.sizing import common_mode
from lervik_sizer.sizing.common_mode import CommonModeError, Loop
from lervik_sizer.sizing.operating import Condition
from lervik_sizer.sizing.ota import Sizer
from lervik_sizer.tables.lookup import Tables

from bench_runs import OTA_CELLS, deck
from conftest import ROOT, built_netlists, built_tables, simulate

CM_STEP = ROOT / "tests" / "cases" / "cm_step.sp"
# the worst point of the settling row on the schematic
WORST = Condition("ss", -40.0, 1.62)


def test_the_time_constant_by_hand():
    """0.3 pF of coupling against 1.7 pF of gates divides by 0.15, and 2.2 pF with 0.255 pF in series over 300 uS
    times that divider gives 54.6 ns."""
    loop = Loop(transconductance=300e-6, coupling=0.3e-12, gate=1.7e-12, output=2.2e-12)
    assert loop.divider == pytest.approx(0.15)
    assert loop.capacitance == pytest.approx(2.455e-12)
    assert loop.time_constant == pytest.approx(54.56e-9, rel=1e-3)


@pytest.mark.parametrize("gate, faster", [(1.0e-12, True), (4.0e-12, False)])
def test_fewer_gates_speed_the_loop_and_more_slow_it(gate, faster):
    base = Loop(300e-6, 0.3e-12, 2.0e-12, 2.2e-12).time_constant
    assert (Loop(300e-6, 0.3e-12, gate, 2.2e-12).time_constant < base) == faster


def test_a_controlled_part_without_current_never_recovers():
    assert Loop(0.0, 0.3e-12, 1.7e-12, 2.2e-12).time_constant == math.inf


@pytest.mark.parametrize("field, value", [("transconductance", -1e-6), ("gate", math.nan), ("output", math.inf),
                                          ("coupling", 0.0)])
def test_a_garbled_loop_fails(field, value):
    figures = dict(transconductance=300e-6, coupling=0.3e-12, gate=1.7e-12, output=2.2e-12)
    figures[field] = value
    with pytest.raises(CommonModeError):
        Loop(**figures)


def test_a_common_mode_step_recovers_within_a_fifth_of_the_model(tmp_path):
    """The second simulation of the model: equal charges taken from both outputs of the ota with its cmfb in phase 2,
    in unity-gain feedback through the benches' level shift, recover with the time constant of the model at the
    settling row's worst point within 20 %. The model's output capacitance is the sizer's load without the CMFB's
    capacitors and the wiring allowance, with the pair's gates, which the level shift puts on the outputs."""
    specification = spec.load(ROOT / "specs" / "first_integrator.toml")
    sizer = Sizer(specification, limits.load(ROOT / "signoff" / "first_integrator.limits.toml"), Tables(built_tables()))
    sizes = sizer.size().sizes
    model = sizer.model(sizes)
    operating = model.operate(WORST)
    unit = sizer.cmfb_unit[1]
    coupling = (sizes["cmfb_cc"].units + sizes["cmfb_cr"].units) * unit
    output = model.load(operating) - model.cmfb_load - model.wiring + operating.pair_cgg
    control = model.refresh_switches(WORST, operating.vbn + operating.cmfb_offset)
    predicted = common_mode.loop(operating, coupling, output, control).time_constant
    values = simulate(deck("cm_step", built_netlists(*OTA_CELLS), corner=WORST.corner, temp=WORST.temperature,
                           vdd=WORST.vdd, body=CM_STEP.read_text()), tmp_path, "cm_step.sp")
    measured = values["time_constant_ns"] * 1e-9
    print(f"common-mode time constant at {WORST}: model {predicted * 1e9:.1f} ns, bench {measured * 1e9:.1f} ns")
    assert values["kick_mv"] < -1
    assert measured == pytest.approx(predicted, rel=0.2)
