import dataclasses
import math
import types
import re

import pytest

from lervik_sizer import cli, limits, mim, netlist, spec
from lervik_sizer.sizes import Transistor
from lervik_sizer.sizing import phase_margin
from lervik_sizer.sizing.operating import Condition
from lervik_sizer.sizing.constraints import TWO_PI, Constraint, judge, quartered_ugf
from lervik_sizer.sizing.ota import Sizer, SizingError, controlled, refuse
from lervik_sizer.tables.lookup import TableError, Tables
from lervik_sizer.tables.sweep import library

from conftest import ROOT, built_tables, simulate
from direct import operating_points

SLICE = ROOT / "tests" / "cases" / "tables"
SPECIFICATION = ROOT / "specs" / "first_integrator.toml"
LIMITS = ROOT / "signoff" / "first_integrator.limits.toml"
# The bench load on each side and the share of the pair's current that reaches the output are those of the sized
# OTA's operating points at 125 C (2.30 pF, 0.966 to 0.970); the slice holds VSD = 0.9 V near the pair's 0.67 to
# 0.78 V there.
FAULT_LOAD = 2.3e-12
FAULT_SHARE = 0.969
# the ugf row, under which the input_width fault is caught
FAULT_LIMIT = 20e6


def fault_check(width, current=25e-6, length=1.0):
    """The quartered-width figure on the committed slice, at its two corners at 125 C."""
    tables = Tables(SLICE)
    pair = Transistor("input_pair", "pfet_01v8", width=width, length=length, fingers=int(width / 10), units=1)
    values = {Condition(corner, 125.0, 1.62): (quartered_ugf(tables, Condition(corner, 125.0, 1.62), pair, current, 0.9,
                                                             FAULT_LOAD, FAULT_SHARE), FAULT_LIMIT)
              for corner in ("tt", "ss")}
    return judge("quartered-width UGF", "the ugf row", values, "max", "Hz")


def test_a_narrow_pair_quartered_falls_under_the_limit_and_a_wide_one_stays_over():
    assert fault_check(160.0).figure < FAULT_LIMIT < fault_check(320.0).figure


@pytest.mark.parametrize("sense, values, worst", [
    ("min", {"a": (3.0, 1.0), "b": (1.5, 1.0), "c": (2.0, 1.0)}, "b"),
    ("max", {"a": (3.0, 4.0), "b": (1.5, 4.0), "c": (3.5, 4.0)}, "c"),
    ("min", {"a": (1.2, 1.0), "b": (1.5, 1.4), "c": (2.0, 1.0)}, "b"),
])
def test_worst_point_in_both_orders(sense, values, worst):
    for order in (values, dict(reversed(list(values.items())))):
        constraint = judge("test", "", order, sense, "V")
        assert constraint.where == worst
        assert constraint.figure == values[worst][0]


@pytest.mark.parametrize("sense, figure, limit, met", [
    ("max", 180.1e-6, 180e-6, False), ("max", 179.9e-6, 180e-6, True),
    ("min", 21.99e6, 22e6, False), ("min", 22.01e6, 22e6, True),
])
def test_a_bound_just_past_and_just_inside(sense, figure, limit, met):
    constraint = judge("bound", "", {"only": (figure, limit)}, sense, "A")
    assert constraint.met is met
    if met:
        refuse([constraint])
    else:
        with pytest.raises(SizingError, match="bound"):
            refuse([constraint])


def test_the_part_on_cmfb_scales_its_width_with_its_length_in_whole_units():
    """At 2.8 um the part on cmfb keeps the fixed part's 7.05 um fingers, two to a unit, in two units a side, so that
    W/L stays at 10.07; at 8 um its 80.6 um round to six units, 84.6 um."""
    fixed = Transistor("sink_fixed", "nfet_01v8", width=56.4, length=5.6, fingers=8, units=4, current=24.37e-6)
    assert controlled(fixed, fixed.length) == dataclasses.replace(fixed, group="sink_cmfb")
    short = controlled(fixed, 2.8)
    assert (short.width, short.length, short.finger_width, short.fingers, short.units) == (28.2, 2.8, 7.05, 4, 2)
    assert short.current == fixed.current
    assert short.width / short.length == pytest.approx(fixed.width / fixed.length)
    longer = controlled(fixed, 8.0)
    assert (longer.width, longer.finger_width, longer.fingers, longer.units) == (84.6, 7.05, 12, 6)
    # at a density 15 % under the fixed part's, 33.12 um in two units of two 8.28 um fingers
    lower = controlled(fixed, 2.8, density=24.37e-6 / 33.12)
    assert (lower.width, lower.finger_width, lower.fingers, lower.units) == (33.12, 8.28, 4, 2)


def test_a_missed_constraint_that_refuses_nothing_is_only_reported():
    refuse([Constraint("stretch", "", 0.03, 0.02, "max", "V", "tt", binding=False)])


def test_an_unknown_sense_is_an_error():
    with pytest.raises(ValueError):
        judge("bound", "", {"only": (1.0, 1.0)}, "mean", "V")


@pytest.fixture(scope="module")
def specification():
    return spec.load(SPECIFICATION)


@pytest.fixture(scope="module")
def rows():
    return limits.load(LIMITS)


@pytest.fixture(scope="module")
def tables():
    """The built tables, opened once, so that each evaluation below finds the curves that the sizing built."""
    return Tables(built_tables())


@pytest.fixture(scope="module")
def sized(specification, rows, tables):
    return Sizer(specification, rows, tables).size()


@pytest.fixture
def evaluate(tables):
    def run(specification, rows, sizing, **changes):
        return Sizer(dataclasses.replace(specification, **changes), rows, tables).evaluate(sizing.sizes)
    return run


def constraint(sizing, name):
    return next(one for one in sizing.constraints if one.name == name)


def refused_names(call):
    with pytest.raises(SizingError) as error:
        call()
    return {one.name for one in error.value.constraints if one.binding and not one.met}


def test_the_sizing_meets_every_constraint_that_refuses(sized):
    assert all(one.met for one in sized.constraints if one.binding)


@pytest.mark.parametrize("name", ["tail headroom", "folding node", "pair drain", "top source headroom", "output high",
                                  "output low"])
def test_headroom_budget_just_past_and_just_inside(specification, rows, sized, evaluate, name):
    margin = constraint(sized, name).margin
    past = specification.headroom_margin + margin + 1e-4
    assert name in refused_names(lambda: evaluate(specification, rows, sized, headroom_margin=past))
    inside = specification.headroom_margin + margin - 1e-4
    try:
        evaluate(specification, rows, sized, headroom_margin=inside)
    except SizingError as error:
        assert name not in {one.name for one in error.constraints if not one.met}


def test_supply_current_just_past_and_just_inside(specification, rows, sized, evaluate):
    figure = constraint(sized, "supply current").figure
    assert "supply current" in refused_names(lambda: evaluate(specification, rows, sized,
                                                              current_limit=figure - 0.1e-6))
    evaluate(specification, rows, sized, current_limit=figure + 0.1e-6)


def test_unity_gain_target_just_past_and_just_inside(specification, rows, sized, evaluate):
    figure, row = constraint(sized, "unity-gain frequency").figure, rows["ugf"].si(rows["ugf"].minimum)
    past = (figure + 1e3) / row - 1
    assert "unity-gain frequency" in refused_names(lambda: evaluate(specification, rows, sized, ugf_margin=past))
    evaluate(specification, rows, sized, ugf_margin=(figure - 1e3) / row - 1)


CASES = ROOT / "tests" / "cases" / "specifications"


def test_a_one_picofarad_load_is_refused_with_the_load_that_its_phase_margin_needs(rows, tables):
    """Finding C2: with 1 pF the pair at 30 uA brings the unity-gain frequency near the folding and cascode poles,
    and the estimate at ff, -40 C, 1.62 V lies under the row with the estimate's error."""
    with pytest.raises(SizingError) as error:
        Sizer(spec.load(CASES / "load_1pf.toml"), rows, tables).size()
    message = str(error.value)
    found = re.search(r"phase margin: (\S+) degrees .* against at least (\S+) degrees.*needs at least (\S+) pF on each "
                      r"output against (\S+) pF", message)
    assert found, message
    estimate, bound, needed, load = map(float, found.groups())
    assert estimate < bound and needed > load


@pytest.mark.parametrize("order", [1, -1])
def test_the_phase_margin_bound_just_past_and_just_inside(specification, rows, sized, evaluate, order):
    """The bound is the row plus the specification's allowance; an allowance that lifts it 0.01 degrees past the
    estimate refuses the sizing, one that leaves it 0.01 degrees under does not. Both allowances are tried in either
    order."""
    figure = constraint(sized, "phase margin").figure
    row = rows["phase_margin"].minimum
    cases = [(figure - row + 0.01, True), (figure - row - 0.01, False)][::order]
    for allowance, refused in cases:
        if refused:
            assert "phase margin" in refused_names(lambda: evaluate(specification, rows, sized,
                                                                   phase_margin_allowance=allowance))
        else:
            try:
                evaluate(specification, rows, sized, phase_margin_allowance=allowance)
            except SizingError as error:
                assert "phase margin" not in {one.name for one in error.constraints if not one.met}


def test_the_needed_load_by_hand():
    """Two poles at 100 Mrad/s give 60 degrees where each lags 15 degrees, at 26.795 Mrad/s, so 300 uS needs
    11.196 pF. At 2 pF the estimate is -22.6 degrees, so a target of -30 needs no more than that load, and one of 90
    degrees is reached by no load."""
    nominal = types.SimpleNamespace(cascode_conductance=100e-6, top_conductance=100e-6, top_capacitance=1e-12)
    operating = types.SimpleNamespace(nominal=nominal, fold_capacitance=1e-12, transconductance=300e-6)
    model = types.SimpleNamespace(load=lambda _: 2e-12)
    assert phase_margin.needed_load(model, operating, 60.0) == pytest.approx(300e-6 / (1e8 * math.tan(math.radians(15))),
                                                                              rel=1e-9)
    assert phase_margin.needed_load(model, operating, -30.0) == 2e-12
    assert phase_margin.needed_load(model, operating, 90.0) == math.inf


def test_a_four_picofarad_load_is_refused_with_the_current_it_needs_and_the_limit(rows, tables):
    with pytest.raises(SizingError) as error:
        Sizer(spec.load(CASES / "load_4pf.toml"), rows, tables).size()
    message = str(error.value)
    assert re.search(r"needs about \d+(\.\d+)? uA in each side of the pair", message), message
    assert re.search(r"supply current would be about \d+(\.\d+)? uA against the limit of 180 uA", message), message


def test_the_quartered_width_figure_is_printed_and_binds_nothing(sized, rows):
    quartered = constraint(sized, "quartered-width UGF")
    assert not quartered.binding
    assert quartered.limit == rows["ugf"].si(rows["ugf"].minimum)


@pytest.mark.parametrize("name, row", [("DC gain", "dc_gain"), ("gain at the swing ends", "swing_gain")])
def test_gain_just_past_and_just_inside(specification, rows, sized, evaluate, name, row):
    figure = constraint(sized, name).figure
    past = figure - rows[row].minimum + 0.01
    assert name in refused_names(lambda: evaluate(specification, rows, sized, gain_margin=past))
    try:
        evaluate(specification, rows, sized, gain_margin=past - 0.02)
    except SizingError as error:
        assert name not in {one.name for one in error.constraints if not one.met}


def test_settling_just_past_and_just_inside(specification, rows, sized, tables):
    figure = constraint(sized, "settling").figure
    for change, refused in ((-0.1, True), (0.1, False)):
        changed = dataclasses.replace(rows, rows=tuple(
            dataclasses.replace(one, maximum=figure * 1e9 + change) if one.name == "settling" else one
            for one in rows.rows))
        call = lambda: Sizer(specification, changed, tables).evaluate(sized.sizes)
        # the settling target lies a margin under the row, so it refuses both
        assert ("settling" in refused_names(call)) is refused


def test_settling_target_just_past_and_just_inside(specification, rows, sized, evaluate):
    figure = constraint(sized, "settling target").figure
    row = rows["settling"].si(rows["settling"].maximum)
    past = 1 - (figure - 0.1e-9) / row
    assert "settling target" in refused_names(lambda: evaluate(specification, rows, sized, settling_margin=past))
    evaluate(specification, rows, sized, settling_margin=1 - (figure + 0.1e-9) / row)


def test_vcmi_outside_the_window_is_refused_with_the_window_named(specification, rows, sized, evaluate):
    low, high, _, _ = sized.window
    with pytest.raises(SizingError, match="vcmi window"):
        evaluate(specification, rows, sized, vcmi=high + 0.001)
    evaluate(specification, rows, sized, vcmi=high - 0.001)


def linked_tables(folder, left_out=None, garbled=None):
    """A folder of links to the built tables, less one table or with one garbled."""
    folder.mkdir()
    for path in built_tables().iterdir():
        if path.is_file() and path.stem != left_out:
            (folder / path.name).symlink_to(path)
    if garbled:
        (folder / f"{garbled}.npz").write_bytes(b"PK\x03\x04 not a table")
    return folder


def test_a_table_missing_for_one_corner_and_temperature_stops_the_sizer(specification, rows, tmp_path):
    folder = linked_tables(tmp_path / "tables", left_out="pfet_01v8_sf_m40")
    with pytest.raises(TableError, match="pfet_01v8_sf_m40.npz: the table is missing"):
        Sizer(specification, rows, Tables(folder)).size()


def test_a_garbled_table_stops_the_sizer(specification, rows, tmp_path):
    folder = linked_tables(tmp_path / "tables", left_out="nfet_01v8_fs_125", garbled="nfet_01v8_fs_125")
    with pytest.raises(TableError, match="nfet_01v8_fs_125.npz: the table is garbled"):
        Sizer(specification, rows, Tables(folder)).size()


def test_a_refused_sizing_writes_nothing_and_exits_non_zero(tmp_path, capsys):
    build = tmp_path / "build"
    build.mkdir()
    (build / "tables").symlink_to(built_tables())
    text = SPECIFICATION.read_text().replace('vcmi = "0.15 V"', 'vcmi = "0.3 V"')
    assert text != SPECIFICATION.read_text()
    changed = tmp_path / "specification.toml"
    changed.write_text(text)
    status = cli.main(["size", "--spec", str(changed), "--limits", str(LIMITS), "--build", str(build)])
    assert status == 1
    assert "vcmi window" in capsys.readouterr().err
    assert not (build / "sizing" / "report.md").exists() and not (build / "predictions.csv").exists()


def test_predicted_gbw_against_gm_over_two_pi_c_worked_by_hand(sized, specification, rows, tables):
    """At tt, 27 C and 1.8 V, from the node voltages of the operating point: the pair's gm from its table, less what
    the folding node's own conductance keeps from the cascode path, over 2 pi times the bench capacitor, the CMFB
    units with the closed and the open switch of a refresh capacitor midway between the swept drives, the two
    cascode drains with their junctions and overlaps, the folding node's and the top node's capacitance in the
    ratio of each cascode's gds to its source conductance, and the wiring allowance."""
    condition = Condition("tt", 27.0, 1.8)
    operating = Sizer(specification, rows, tables).model(sized.sizes).operate(condition)
    sizes, nominal = sized.sizes, operating.nominal

    def point(group, vds, vsb, **at):
        one = sizes[group]
        curve = tables.curve(one.device, "tt", 27.0, one.length, round(vds, 2), round(vsb, 2), one.finger_width)
        return curve.at_vgs(at["vgs"]) if "vgs" in at else curve.at_density(at["current"] / one.width)

    pair = point("input_pair", operating.pair_vsd, 0.0, current=operating.pair_current)
    cascode = point("nmos_cascode", nominal.nmos_vds, nominal.cascode_source, current=nominal.top_current)
    pmos = point("pmos_cascode", nominal.pmos_vsd, nominal.top_vsd, current=nominal.top_current)
    fixed = point("sink_fixed", nominal.fold, 0.0, vgs=operating.vbn)
    fixed_current = fixed.id_w * sizes["sink_fixed"].width
    rest = operating.pair_current + nominal.top_current - fixed_current
    controlled = point("sink_cmfb", nominal.fold, 0.0, current=rest)
    path = 1 / (nominal.chopper_resistance
                + 1 / ((cascode.gm_id + cascode.gmb_id + cascode.gds_id) * nominal.top_current))
    folding = fixed.gds_id * fixed_current + controlled.gds_id * rest + pair.gds_id * operating.pair_current
    gm = pair.gm_id * operating.pair_current * path / (path + folding)
    capacitance = (specification.cload
                   + sum(sizes[group].units * mim.capacitance(sizes[group].width, sizes[group].length)
                         for group in ("cmfb_cc", "cmfb_cr"))
                   + cascode.cdd_w * sizes["nmos_cascode"].width + pmos.cdd_w * sizes["pmos_cascode"].width
                   + operating.fold_capacitance * cascode.gds_id / (cascode.gm_id + cascode.gmb_id + cascode.gds_id)
                   + nominal.top_capacitance * pmos.gds_id / (pmos.gm_id + pmos.gmb_id + pmos.gds_id)
                   + specification.wiring)
    for device, group in (("nfet", "cmfb_switch_n"), ("pfet", "cmfb_switch_p")):
        one = sizes[group]
        for drive in (1.62, 1.98):
            switch = tables.switch_capacitance("tt", 27.0, drive, operating.vcm, one.finger_width)
            capacitance += one.width * (switch[f"{device}_closed"] + switch[f"{device}_open"]) / 2
    prediction = next(one for one in sized.predictions if one.condition == condition)
    assert prediction.gbw == pytest.approx(gm / TWO_PI / capacitance, rel=0.01)
    assert prediction.transconductance == pytest.approx(gm, rel=0.01)


def test_predicted_pair_gm_against_a_direct_operating_point(sized, specification, rows, tables, tmp_path):
    sizer = Sizer(specification, rows, tables)
    operating = sizer.model(sized.sizes).operate(Condition("tt", 27.0, 1.8))
    pair = sized.sizes["input_pair"]
    direct, = operating_points([dict(device="pfet_01v8", width=pair.width, length=pair.length, fingers=pair.fingers,
                                     vds=operating.pair_vsd, vsb=0.0, current=operating.pair_current)], "tt", 27.0,
                               tmp_path)
    assert direct["gm_id"] * operating.pair_current == pytest.approx(operating.pair_gm, rel=0.03)
    assert math.isclose(direct["vgs"], operating.pair_vsg, abs_tol=0.005)


def test_predictions_against_the_sized_ota_in_ngspice(sized, tmp_path):
    """A second simulation of the sized OTA at tt, 27 C and 1.8 V: the CMFB gate is swept to the voltage at which
    the outputs, held at vcm, carry no current, and the short-circuit transconductance is the AC current of one
    output for a differential input of 2 V (1 V on each side), so that it compares with one side's gm."""
    for cell in ("input_pair", "sink_mirror", "source_mirror", "ota"):
        netlist.write(cell, sized.sizes, tmp_path)
    deck = "\n".join([
        "sized ota at tt, 27 C and 1.8 V", f".lib {library()} tt", ".temp 27",
        *(f".include {cell}.spice" for cell in ("input_pair", "sink_mirror", "source_mirror", "ota")),
        "Vdd vdd 0 1.8", "Vss vss 0 0", "Ibias vdd ibias 10u",
        "Vinp inp 0 dc 0.15 ac 1", "Vinn inn 0 dc 0.15 ac -1", "Voutp outp 0 0.9", "Voutn outn 0 0.9",
        "Vcmfb cmfb 0 0.6", "Vchop chop 0 1.8", "Vchop_b chop_b 0 0",
        "Xota inp inn outp outn cmfb vbn ibias chop chop_b vdd vss ota",
        ".control", "set num_threads=1", "dc Vcmfb 0.4 1.0 0.001", "let out = i(Voutp)",
        "meas dc balanced find v(cmfb) when out=0", "alter Vcmfb dc=$&balanced", "op",
        "let supply = abs(i(Vdd))", "echo supply = $&supply", "ac lin 1 1k 1k", "let gm = abs(i(Voutp))",
        "echo gm = $&gm", ".endc", ".end", ""])
    values = simulate(deck, tmp_path)
    prediction = next(one for one in sized.predictions if one.condition == Condition("tt", 27.0, 1.8))
    assert values["supply"] == pytest.approx(prediction.supply, rel=0.03)
    assert values["gm"] == pytest.approx(prediction.transconductance, rel=0.03)
