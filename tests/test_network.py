import dataclasses

import pytest

from lervik_sizer import limits, mim, spec
from lervik_sizer.sizing import network as input_network
from lervik_sizer.sizing.constraints import judge
from lervik_sizer.sizing.ota import Sizer, SizingError
from lervik_sizer.tables.lookup import Tables

from conftest import ROOT, built_tables

SPECIFICATION = ROOT / "specs" / "first_integrator.toml"
LIMITS = ROOT / "signoff" / "first_integrator.limits.toml"


@pytest.fixture(scope="module")
def specification():
    return spec.load(SPECIFICATION)


@pytest.fixture(scope="module")
def rows():
    return limits.load(LIMITS)


@pytest.fixture(scope="module")
def tables():
    return Tables(built_tables())


@pytest.fixture(scope="module")
def sizing(specification, rows, tables):
    return Sizer(specification, rows, tables).size()


def refused(call):
    try:
        call()
    except SizingError as error:
        return {one.name for one in error.constraints if one.binding and not one.met}
    return set()


def evaluate(specification, rows, tables, sizing, **changes):
    return Sizer(dataclasses.replace(specification, **changes), rows, tables).evaluate(sizing.sizes)


def test_every_capacitor_is_whole_units_of_one_drawn_unit(sizing):
    network = sizing.network
    assert {one.group: one.units for one in network.capacitors()} == {
        "cref": 4, "balance_up": 4, "balance_down": 4, "dac": 1, "icmfb": network.icmfb, "feedback": network.feedback}
    assert all((one.width, one.length) == (network.side, network.side) for one in network.capacitors())
    assert network.unit == pytest.approx(0.25e-12, rel=0.002, abs=0)


def test_the_spread_of_the_unit_is_the_kits_at_its_drawn_size(sizing):
    # the review's figures for a 10.46 um unit are -12.6 % and +13.5 %; the drawn unit is larger, so it spreads less
    network = sizing.network
    assert -0.130 < network.spreads["low"] - 1 < -0.120
    assert 0.128 < network.spreads["high"] - 1 < 0.140
    side = network.side
    assert network.spreads["low"] == pytest.approx(mim.capacitance(side, side, "low") / mim.capacitance(side, side),
                                                   rel=1e-9, abs=0)


def test_feedback_use_by_hand_at_the_low_corner(specification, sizing):
    network = sizing.network
    low = network.unit * network.spreads["low"]
    # (1.2 pF - 4 units) / (2 x 1 unit), both units at the low corner
    expected = (1.2e-12 - 4 * low) / (2 * low)
    found = judge("use", "", input_network.feedback_use(specification, network), "max", "%")
    assert found.where == "low capacitance, Cx = 1.2 pF"
    assert found.figure == pytest.approx(expected, rel=1e-9, abs=0)
    assert 0.73 < found.figure < 0.76


@pytest.mark.parametrize("use, refuses", [(0.801, True), (0.799, False)])
def test_a_sensor_range_just_past_the_feedback_use_is_refused(specification, rows, tables, sizing, use, refuses):
    network = sizing.network
    low = network.unit * network.spreads["low"]
    top = 4 * low + use * 2 * low
    names = refused(lambda: evaluate(specification, rows, tables, sizing,
                                     cx_range=(specification.cx_range[0], top)))
    assert ("feedback use" in names) is refuses


def test_vicm_by_hand_at_its_worst_point(specification, sizing):
    network = sizing.network
    low = network.unit * network.spreads["low"]
    icmfb = network.icmfb
    # 1.62 V, Cx = 1.2 pF, stray 1 pF, every capacitor at the low corner, a residual of +20 mV
    switched = 1.2e-12 + 1e-12 + (3 * 4 + 2 * 1 + 2 * icmfb) * low
    vicm = 0.81 + (1.62 * (1.2e-12 - 4 * low) + 0.02 * switched) / (2 * icmfb * low)
    found = judge("vicm", "", input_network.vicm_distance(specification, network), "min", "V")
    assert found.where == "1.62 V, low capacitance, Cx = 1.2 pF, stray 1 pF"
    assert found.figure == pytest.approx(1.62 - vicm, rel=1e-9, abs=0)


def test_the_fewest_cicm_units_that_keep_vicm_off_the_rails(specification, sizing):
    network = sizing.network
    fewer = dataclasses.replace(network, icmfb=network.icmfb - 1)
    margin = judge("vicm", "", input_network.vicm_distance(specification, fewer), "min", "V")
    assert margin.figure < specification.vicm_rail
    assert judge("vicm", "", input_network.vicm_distance(specification, network), "min", "V").met


def test_a_vicm_budget_just_past_its_rail_margin_is_refused(specification, rows, tables, sizing):
    reached = judge("vicm", "", input_network.vicm_distance(specification, sizing.network), "min", "V").figure
    past = dataclasses.replace(specification, icmfb_most=sizing.network.icmfb, vicm_rail=reached + 0.001)
    with pytest.raises(SizingError, match="vicm rail distance"):
        Sizer(past, rows, tables).size()
    names = refused(lambda: evaluate(specification, rows, tables, sizing, vicm_rail=reached - 0.001))
    assert "vicm rail distance" not in names


def test_output_step_by_hand(specification, sizing):
    network = sizing.network
    low = network.unit * network.spreads["low"]
    step = 1.98 * (1.2e-12 - 4 * low + 2 * low) / (network.feedback * low)
    found = judge("step", "", input_network.output_step(specification, network, 1.2), "max", "V")
    assert found.where == "1.98 V, low capacitance"
    assert found.figure == pytest.approx(step, rel=1e-9, abs=0)


def test_cf_meets_the_step_and_the_settling_target_under_the_most_units(specification, sizing):
    names = {one.name: one for one in sizing.constraints}
    assert names["output step"].met and names["settling target"].met
    assert sizing.network.feedback < specification.feedback_most


def test_one_unit_fewer_of_cf_misses_the_settling_target(specification, rows, tables, sizing):
    sizer = Sizer(specification, rows, tables)
    fewer = dataclasses.replace(sizing.network, feedback=sizing.network.feedback - 1)
    sizes = sizer._with_network(sizing.sizes, fewer)
    assert {"settling target"} <= refused(lambda: sizer.evaluate(sizes))
