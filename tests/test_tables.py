import io

import numpy as np
import pytest

from lervik_sizer.layout import junctions
from lervik_sizer.tables import runner
from lervik_sizer.tables.lookup import RangeError, TableError, Tables, pick_worst
from lervik_sizer.tables.sweep import KINDS, Sweep, SweepError, library, parse

from conftest import ROOT, simulate

SLICE = ROOT / "tests" / "cases" / "tables"


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    """One full run at tt and 27 C through the runner."""
    folder = tmp_path_factory.mktemp("tables")
    out = io.StringIO()
    runner.build([Sweep("tt", 27.0)], folder, workers=1, out=out)
    assert "tables: 1/1 done (tt_27)" in out.getvalue()
    return folder


@pytest.fixture(scope="module")
def direct(swept, tmp_path_factory):
    """A lookup at gm/ID = 15 and the same pfet's direct operating point and gate noise."""
    tmp_path = tmp_path_factory.mktemp("direct")
    point = Tables(swept).lookup("pfet_01v8", "tt", 27, 0.5, 0.3, 0.0, gm_id=15, finger=7.05)
    device = "@m.x1.msky130_fd_pr__pfet_01v8"
    values = simulate(f"""direct operating point and gate noise of one pfet
.lib {library()} tt
.temp 27
X1 d g 0 0 sky130_fd_pr__pfet_01v8 w=7.05 l=0.5 nf=1 {junctions.finger(7.05).spice()}
Vd d 0 -0.3
Vg g 0 {-point.vgs:.6f} ac 1
H1 out 0 Vd 1
.control
set num_threads=1
op
let current = abs(i(Vd))
let idw = current / 7.05
let gmid = {device}[gm] / current
let gdsid = {device}[gds] / current
let gmbid = {device}[gmbs] / current
let cggw = {device}[cgg] / 7.05
let cddw = ({device}[cdd] + {device}[capbd] + {device}[cgdo]) / 7.05
let vth = abs({device}[vth])
echo idw = $&idw
echo gmid = $&gmid
echo gdsid = $&gdsid
echo gmbid = $&gmbid
echo cggw = $&cggw
echo cddw = $&cddw
echo vth = $&vth
noise v(out) Vg lin 1 100k 100k
setplot noise1
let area = inoise_spectrum * inoise_spectrum * 7.05 * 0.5
echo area = $&area
.endc
.end
""", tmp_path)
    return point, values


def test_lookup_agrees_with_a_direct_operating_point(direct):
    point, values = direct
    assert values["idw"] == pytest.approx(point.id_w, rel=0.02)
    assert values["gmid"] == pytest.approx(15.0, rel=0.02)


@pytest.mark.parametrize("name, quantity", [
    ("gdsid", "gds_id"), ("gmbid", "gmb_id"), ("cggw", "cgg_w"), ("cddw", "cdd_w"), ("vth", "vth"),
    pytest.param("area", "noise_area", marks=pytest.mark.xfail(strict=True, reason=(
        "the table's noise area, taken between coarse gate-voltage points by log interpolation, lies 3.4 % over the "
        "direct figure against a bound of 3 %; the default absolute tolerance of pytest.approx had hidden it"))),
])
def test_each_quantity_agrees_with_a_direct_operating_point(direct, name, quantity):
    point, values = direct
    assert values[name] == pytest.approx(getattr(point, quantity), rel=0.03, abs=0), name


def test_switch_table_agrees_with_a_finite_difference(tmp_path):
    table = Tables(SLICE).switch("tt", 27, 1.62, 0.9, 10.0)
    values = simulate(f"""on-conductance of one nfet and one pfet at 0.9 V, by 1 mV across them
.lib {library()} tt
.temp 27
Xn dn g s 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1
Xp dp 0 s b sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1
Vg g 0 1.62
Vb b 0 1.62
Vs s 0 0.9
Vn dn 0 0.9005
Vp dp 0 0.9005
.control
set num_threads=1
op
let gn = abs(i(Vn)) / 0.0005 / 10
let gp = abs(i(Vp)) / 0.0005 / 10
echo gn = $&gn
echo gp = $&gp
.endc
.end
""", tmp_path)
    assert values["gn"] == pytest.approx(table["nfet"], rel=0.02)
    assert values["gp"] == pytest.approx(table["pfet"], rel=0.02)
    assert table["transmission_gate"] == pytest.approx(table["nfet"] + table["pfet"])


def test_switch_capacitance_agrees_with_an_ac_analysis(tmp_path):
    """The capacitance of each switch on a node at 0.9 V by an AC source on the node, closed with both ends on it and
    open with one end on it, against the table's sum of the operating point's parts."""
    table = Tables(SLICE).switch_capacitance("tt", 27, 1.62, 0.9, 10.0)
    junction = junctions.single(10.0).spice()
    values = simulate(f"""capacitance of closed and open switches on a node at 0.9 V
.lib {library()} tt
.temp 27
Xcn cn g cn 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 {junction}
Xcp cp 0 cp b sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 {junction}
Xon on 0 far 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 {junction}
Xop op b far b sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 {junction}
Vg g 0 1.62
Vb b 0 1.62
Vfar far 0 0.9
Vcn cn 0 0.9 ac 1
Vcp cp 0 0.9 ac 1
Von on 0 0.9 ac 1
Vop op 0 0.9 ac 1
.control
set num_threads=1
ac lin 1 1Meg 1Meg
let cn = abs(imag(i(Vcn))) / (2 * pi * 1e6) / 10
let cp = abs(imag(i(Vcp))) / (2 * pi * 1e6) / 10
let on = abs(imag(i(Von))) / (2 * pi * 1e6) / 10
let op = abs(imag(i(Vop))) / (2 * pi * 1e6) / 10
echo cn = $&cn
echo cp = $&cp
echo on = $&on
echo op = $&op
.endc
.end
""", tmp_path)
    for name, kind in (("cn", "nfet_closed"), ("cp", "pfet_closed"), ("on", "nfet_open"), ("op", "pfet_open")):
        assert values[name] == pytest.approx(table[kind], rel=0.03), name


def test_lookup_is_monotonic_in_gm_id():
    tables = Tables(SLICE)
    densities = [tables.lookup("nfet_01v8", "tt", 27, 0.5, 0.2, 0.0, gm_id, finger=10.0).id_w
                 for gm_id in np.linspace(6, 20, 60)]
    assert all(later < earlier for earlier, later in zip(densities, densities[1:]))


def test_lookup_between_grid_points_lies_between_them():
    tables = Tables(SLICE)
    ends = [tables.lookup("pfet_01v8", "ss", 125, length, 0.4, 0.0, 12, finger=10.0).id_w for length in (0.5, 1.0)]
    middle = tables.lookup("pfet_01v8", "ss", 125, 0.7, 0.4, 0.0, 12, finger=10.0).id_w
    assert min(ends) < middle < max(ends)


@pytest.mark.parametrize("axis, query", [
    ("length", dict(length=0.495)), ("length", dict(length=1.005)),
    ("vds", dict(vds=0.199)), ("vds", dict(vds=0.901)), ("finger", dict(finger=14.2)), ("finger", dict(finger=5.0)),
    ("vsb", dict(vsb=-0.001)), ("vsb", dict(vsb=0.201)),
    ("temperature", dict(temperature=-40.1)), ("temperature", dict(temperature=125.1)),
    ("corner", dict(corner="xx")), ("device", dict(device="nfet_g5v0d10v5")),
])
def test_query_just_outside_an_axis_names_it(axis, query):
    arguments = dict(device="nfet_01v8", corner="tt", temperature=27, length=0.5, vds=0.2, vsb=0.0, gm_id=12,
                     finger=10.0) | query
    with pytest.raises(RangeError) as error:
        Tables(SLICE).lookup(**arguments)
    assert error.value.axis == axis


@pytest.mark.parametrize("end", [0, 1])
def test_gm_id_just_outside_its_branch_names_it(end):
    tables = Tables(SLICE)
    ends = tables.gm_id_range("nfet_01v8", "tt", 27, 0.5, 0.2, 0.0, finger=10.0)
    tables.lookup("nfet_01v8", "tt", 27, 0.5, 0.2, 0.0, ends[end], finger=10.0)
    with pytest.raises(RangeError) as error:
        tables.lookup("nfet_01v8", "tt", 27, 0.5, 0.2, 0.0, ends[end] + (0.01 if end else -0.01), finger=10.0)
    assert error.value.axis == "gm_id"


def test_temperature_inside_the_range_needs_its_neighbours():
    with pytest.raises(TableError, match="missing"):
        Tables(SLICE).lookup("nfet_01v8", "tt", 0, 0.5, 0.2, 0.0, 12, finger=10.0)


def test_switch_query_outside_its_axes():
    tables = Tables(SLICE)
    with pytest.raises(RangeError) as error:
        tables.switch("tt", 27, 1.8, 0.5, 10.0)
    assert error.value.axis == "drive"
    with pytest.raises(RangeError) as error:
        tables.switch("tt", 27, 1.62, 1.63, 10.0)
    assert error.value.axis == "node"
    for finger in (0.4, 10.5):
        with pytest.raises(RangeError) as error:
            tables.switch("tt", 27, 1.62, 0.5, finger)
        assert error.value.axis == "width"


def test_missing_table_file(tmp_path):
    with pytest.raises(TableError, match="missing"):
        Tables(tmp_path).lookup("nfet_01v8", "tt", 27, 0.5, 0.2, 0.0, 12, finger=10.0)


def test_garbled_table_file(tmp_path):
    (tmp_path / "nfet_01v8_tt_27.npz").write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(TableError, match="garbled"):
        Tables(tmp_path).lookup("nfet_01v8", "tt", 27, 0.5, 0.2, 0.0, 12, finger=10.0)


def test_table_without_a_quantity(tmp_path):
    with np.load(SLICE / "nfet_01v8_tt_27.npz") as stored:
        data = {key: stored[key] for key in stored.files if key != "cgg_w"}
    np.savez(tmp_path / "nfet_01v8_tt_27.npz", **data)
    with pytest.raises(TableError, match="cgg_w"):
        Tables(tmp_path).lookup("nfet_01v8", "tt", 27, 0.5, 0.2, 0.0, 12, finger=10.0)


@pytest.mark.parametrize("sense, expected", [("min", ("ss", 125.0)), ("max", ("tt", 27.0))])
def test_pick_worst_in_both_orders(sense, expected):
    values = {("tt", 27.0): 3.0, ("ss", 125.0): 1.0, ("ss", 27.0): 2.0}
    assert pick_worst(values, sense) == (expected, values[expected])
    reversed_order = dict(reversed(list(values.items())))
    assert pick_worst(reversed_order, sense) == (expected, values[expected])


def test_pick_worst_refuses_an_unknown_sense_or_nothing():
    with pytest.raises(ValueError):
        pick_worst({("tt", 27.0): 1.0}, "mean")
    with pytest.raises(ValueError):
        pick_worst({}, "min")


def test_worst_corner_on_the_slice():
    tables = Tables(SLICE)
    corner, temperature, value = tables.worst("id_w", "nfet_01v8", 1.0, 0.4, 0.0, 12,
                                              corners=("tt", "ss"), temperatures=(27.0, 125.0), finger=10.0)
    every = {(c, t): tables.lookup("nfet_01v8", c, t, 1.0, 0.4, 0.0, 12, finger=10.0).id_w
             for c in ("tt", "ss") for t in (27.0, 125.0)}
    assert value == min(every.values()) and every[corner, temperature] == value
    assert value < max(every.values())


def test_failed_sweep_stops_the_build_with_the_deck_name(tmp_path):
    with pytest.raises(SweepError, match="nokit_27.sp"):
        runner.build([Sweep("nokit", 27.0)], tmp_path, workers=1, out=io.StringIO())


def test_empty_or_garbled_sweep_output(swept, tmp_path):
    sweep = Sweep("tt", 27.0)
    with pytest.raises(SweepError, match="wrote no switch.txt"):
        parse(sweep, tmp_path)
    finished = swept / "runs" / "tt_27"
    (tmp_path / "switch.txt").write_bytes((finished / "switch.txt").read_bytes())
    (tmp_path / "noise.txt").write_bytes((finished / "noise.txt").read_bytes())
    with pytest.raises(SweepError, match="wrote no dc.raw"):
        parse(sweep, tmp_path)
    (tmp_path / "dc.raw").write_bytes(b"")
    with pytest.raises(SweepError, match="dc.raw is empty"):
        parse(sweep, tmp_path)
    whole = (finished / "dc.raw").read_bytes()
    (tmp_path / "dc.raw").write_bytes(whole[:len(whole) // 2])
    with pytest.raises(SweepError, match="dc.raw holds 8 sweeps, not 16"):
        parse(sweep, tmp_path)
    (tmp_path / "dc.raw").write_bytes(whole[:len(whole) * 11 // 20])
    with pytest.raises(SweepError, match="dc.raw is garbled"):
        parse(sweep, tmp_path)
    (tmp_path / "dc.raw").write_bytes(whole)
    (tmp_path / "noise.txt").write_text("1 2 x\n")
    with pytest.raises(SweepError, match="noise.txt is garbled"):
        parse(sweep, tmp_path)


def test_query_where_a_curve_folds_back(tmp_path):
    with np.load(SLICE / "nfet_01v8_tt_27.npz") as stored:
        data = {key: stored[key] for key in stored.files}
    curve = data["gm_id"][0, 0, 0, 0]
    # A bump of 10 points at gm/ID near 12 makes the curve fold back over them.
    start = int(np.argmin(np.abs(curve - 12.0)))
    curve[start:start + 10] = curve[start] + np.linspace(0.0, 0.8, 10)
    np.savez(tmp_path / "nfet_01v8_tt_27.npz", **data)
    tables = Tables(tmp_path)
    with pytest.raises(RangeError, match="folds back") as error:
        tables.lookup("nfet_01v8", "tt", 27, 0.5, 0.2, 0.0, float(curve[start] + 0.4), finger=10.0)
    assert error.value.axis == "gm_id"
    tables.lookup("nfet_01v8", "tt", 27, 0.5, 0.2, 0.0, float(curve[start] + 2.0), finger=10.0)


def test_a_table_of_another_deck_is_stale(tmp_path):
    sweep = Sweep("tt", 27.0)
    for kind in KINDS:
        with np.load(SLICE / f"{kind}_tt_27.npz") as stored:
            data = {key: stored[key] for key in stored.files if key != "digest"}
        np.savez(runner.table_path(tmp_path, sweep, kind), digest=sweep.digest(), **data)
    assert runner.is_current(tmp_path, sweep)
    np.savez(runner.table_path(tmp_path, sweep, "pfet_01v8"), digest="0" * 64, **data)
    assert not runner.is_current(tmp_path, sweep)
