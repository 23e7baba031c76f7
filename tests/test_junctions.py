import collections
import re

import klayout.db as db
import pytest

from lervik_sizer.layout import junctions
from lervik_sizer.layout.layers import LAYERS
from lervik_sizer.layout.primitives import Drawing, LayoutError, Unit, mosfet_row
from lervik_sizer.sizes import Sizes, Transistor
from lervik_sizer.tables.sweep import library

from conftest import simulate

WIDTH = 5.0
STRIPE_AREA = 0.42 * WIDTH
STRIPE_PERIMETER = 2 * (WIDTH + 0.42)


def unit(device, fingers, dummy=False):
    return Unit(device, "s" if dummy else f"g{device}", "s" if dummy else f"d{device}", fingers, dummy)


def stripes(junction):
    """The junction as counts of whole stripes of drain and of source, by area and by perimeter."""
    return (junction.ad / STRIPE_AREA, junction.as_ / STRIPE_AREA, junction.pd / STRIPE_PERIMETER,
            junction.ps / STRIPE_PERIMETER)


def test_even_unit_between_neighbours_has_half_its_fingers_of_each():
    middle = junctions.row([unit("a", 2), unit("b", 4), unit("c", 2)], WIDTH)[1]
    assert stripes(middle) == pytest.approx((2, 2, 2, 2))


def test_odd_unit_at_the_row_end_owns_its_end_drain():
    last = junctions.row([unit("a", 2), unit("b", 3)], WIDTH)[1]
    assert stripes(last) == pytest.approx((2, 1.5, 2, 1.5))


def test_dummy_at_each_row_end():
    left, _, right = junctions.row([unit("x", 1, dummy=True), unit("a", 2), unit("x", 1, dummy=True)], WIDTH)
    assert stripes(left) == pytest.approx((0.5, 1, 0.5, 1))
    assert stripes(right) == pytest.approx((1, 0.5, 1, 0.5))


def test_a_row_sums_to_its_stripes():
    units = [unit("x", 1, dummy=True), unit("a", 2), unit("b", 4), unit("a", 2), unit("b", 3)]
    total = sum(junctions.row(units, WIDTH), junctions.NONE)
    count = sum(one.fingers for one in units) + 1
    assert total.ad + total.as_ == pytest.approx(count * STRIPE_AREA)
    assert total.pd + total.ps == pytest.approx(count * STRIPE_PERIMETER)


def test_a_single_finger_is_a_unit_and_none_is_refused():
    assert stripes(junctions.row([unit("a", 1)], WIDTH)[0]) == pytest.approx((1, 1, 1, 1))
    with pytest.raises(LayoutError, match="0 fingers"):
        junctions.row([unit("a", 2), unit("b", 0)], WIDTH)


def drawn_rows(*rows):
    drawing = Drawing("rows")
    drawing.rows.extend((tuple(units), 5000) for units in rows)
    return drawing


def pair_sizes(*extra):
    return Sizes((Transistor("a", "nfet_01v8", width=20.0, length=0.5, fingers=4, units=2), *extra))


def test_per_device_shares_the_drawn_fingers():
    units = [unit("x", 1, dummy=True), unit("a", 2), unit("a", 2), unit("x", 1, dummy=True)]
    drawn = junctions.row(units, WIDTH)
    device = junctions.per_device(pair_sizes(), [drawn_rows(units)])["a"]
    assert stripes(device) == pytest.approx(stripes((drawn[1] + drawn[2]).scaled(0.5)))


def test_per_device_refuses_a_group_that_no_row_draws():
    other = Transistor("b", "nfet_01v8", width=10.0, length=0.5, fingers=2, units=1)
    with pytest.raises(LayoutError, match="no row draws b"):
        junctions.per_device(pair_sizes(other), [drawn_rows([unit("a", 2), unit("a", 2)])])["b"]


def test_per_device_refuses_fingers_that_are_no_whole_number_of_devices():
    with pytest.raises(LayoutError, match="5 fingers of a"):
        junctions.per_device(pair_sizes(), [drawn_rows([unit("a", 2), unit("a", 3)])])


# rows drawn into a GDS, as (units, diffusion nets, gate nets, width and length in nm, reverse)
ROWS = {
    "even": ([unit("x", 1, dummy=True), unit("a", 2), unit("b", 2), unit("a", 2), unit("x", 1, dummy=True)],
             ["s", "da", "db"], ["ga", "gb"], 4000, 500, False),
    "odd": ([unit("a", 3)], ["s", "da"], ["ga"], 5000, 150, False),
    "odd_reversed": ([unit("a", 3)], ["s", "da"], ["ga"], 5000, 150, True),
}


def draw_row(name, folder):
    units, diffusion, gates, width, length, reverse = ROWS[name]
    drawing = Drawing(name)
    row = mosfet_row(drawing, 0, 0, units, "s", width, length, diffusion, gates, reverse=reverse)
    path = folder / f"{name}.gds"
    drawing.write(path)
    return path, row


def measured_junctions(path, name, buses):
    """Area in um2 and perimeter in um of the diffusion not under poly, summed by the net that its contacts, m1
    strip and via1 cuts reach on the m2 bus boxes."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    assert cell is not None, f"{path} has no cell {name}"

    def region(layer):
        index = layout.find_layer(*LAYERS[layer])
        assert index is not None, f"{path} has no {layer}"
        return db.Region(cell.begin_shapes_rec(index)).merged()

    shapes = {layer: region(layer) for layer in ("diff", "poly", "licon", "li", "mcon", "met1", "via1", "met2")}
    # nets of the m2 polygons
    nets_on_metal2 = []
    for polygon in shapes["met2"].each():
        nets = {net for net, boxes in buses.items() for box in boxes if db.Region(polygon).interacting(db.Region(box))}
        assert len(nets) == 1, f"an m2 polygon at {polygon.bbox()} carries {nets or 'no bus'}"
        nets_on_metal2.append((db.Region(polygon), nets.pop()))
    areas, perimeters = collections.defaultdict(float), collections.defaultdict(float)
    pieces = list((shapes["diff"] - shapes["poly"]).merged().each())
    for piece in pieces:
        reached = db.Region(piece)
        for layer in ("licon", "li", "mcon", "met1", "via1"):
            reached = shapes[layer].interacting(reached)
            assert not reached.is_empty(), f"the diffusion at {piece.bbox()} reaches no {layer}"
        nets = {net for metal, net in nets_on_metal2 if not metal.interacting(reached).is_empty()}
        assert len(nets) == 1, f"the diffusion at {piece.bbox()} reaches {nets or 'no bus'}"
        net = nets.pop()
        areas[net] += piece.area() / 1e6
        perimeters[net] += piece.perimeter() / 1e3
    return len(pieces), dict(areas), dict(perimeters)


def rule_junctions(units, width):
    """junctions.row summed by net. A dummy's drain is the row's source."""
    areas, perimeters = collections.defaultdict(float), collections.defaultdict(float)
    for one, junction in zip(units, junctions.row(units, width / 1000)):
        drain = "s" if one.dummy else one.drain
        areas[drain] += junction.ad
        areas["s"] += junction.as_
        perimeters[drain] += junction.pd
        perimeters["s"] += junction.ps
    return dict(areas), dict(perimeters)


@pytest.mark.parametrize("name", sorted(ROWS))
def test_drawn_diffusion_matches_the_netlist_rule(name, tmp_path):
    path, row = draw_row(name, tmp_path)
    count, areas, perimeters = measured_junctions(path, name, row.buses)
    units, *_, width, _, _ = ROWS[name]
    rule_areas, rule_perimeters = rule_junctions(units, width)
    assert count == sum(one.fingers for one in units) + 1
    assert areas == pytest.approx(rule_areas, rel=0.01)
    assert perimeters == pytest.approx(rule_perimeters, rel=0.01)


def test_measuring_a_row_without_via1_on_its_diffusion_fails(tmp_path):
    path, row = draw_row("odd", tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    # the gate's via1 stays
    cuts = layout.cell("odd").shapes(layout.find_layer(*LAYERS["via1"]))
    for cut in [cut for cut in cuts.each() if cut.bbox().top < row.gates[0].top]:
        cuts.erase(cut)
    garbled = tmp_path / "garbled.gds"
    layout.write(str(garbled))
    with pytest.raises(AssertionError, match="reaches no via1"):
        measured_junctions(garbled, "odd", row.buses)


def test_measuring_a_missing_layout_fails(tmp_path):
    with pytest.raises(RuntimeError):
        measured_junctions(tmp_path / "none.gds", "odd", {})


# devices of the direct operating point, with their junctions
DEVICES = {"bare": junctions.NONE, "finger": junctions.finger(WIDTH), "end": junctions.row([unit("a", 1)], WIDTH)[0]}
MODEL = ("cjs", "cjsws", "cjswgs")


@pytest.fixture(scope="module")
def zero_bias(tmp_path_factory):
    """cdd, capbd and the drain node's capacitance of each device at d = s = b = 0 V and 0.9 V on the gate, and the
    junction parameters of their model as ngspice evaluates them."""
    folder = tmp_path_factory.mktemp("junctions")
    lines = ["junctions of one nfet at zero drain bias", f".lib {library()} tt", ".temp 27", "Vg g 0 0.9"]
    echoes, after_ac = [], []
    for name, junction in DEVICES.items():
        lines += [f"X{name} d{name} g 0 0 sky130_fd_pr__nfet_01v8 w={WIDTH:g} l=0.5 nf=1 {junction.spice()}",
                  f"Vd{name} d{name} 0 0 ac 1"]
        device = f"@m.x{name}.msky130_fd_pr__nfet_01v8"
        for part in ("cdd", "capbd", "ad", "pd", "w"):
            echoes += [f"let {part}_{name} = {device}[{part}]", f"echo {part}_{name} = $&{part}_{name}"]
        # The source gives out what the drain takes in, so the drain's susceptance is -imag(i(Vd)).
        after_ac += [f"let node_{name} = -imag(i(vd{name})) / (2 * pi * 1e6)", f"echo node_{name} = $&node_{name}"]
    control = [".control", "set num_threads=1", "op", *echoes,
               f"showmod m.xbare.msky130_fd_pr__nfet_01v8 : {' '.join(MODEL)}", "ac lin 1 1e6 1e6", *after_ac,
               ".endc", ".end", ""]
    values, text = simulate("\n".join(lines + control), folder, text=True)
    model = dict(re.findall(rf"^\s+({'|'.join(MODEL)})\s+(\S+)\s*$", text, re.M))
    assert sorted(model) == sorted(MODEL), f"showmod gave {model}"
    values.update({name: float(value) for name, value in model.items()})
    return values


def expected(values, junction):
    return values["cjs"] * junction.ad * 1e-12 + values["cjsws"] * junction.pd * 1e-6


@pytest.mark.parametrize("name", ["finger", "end"])
def test_ngspice_takes_the_junctions_in_metres(zero_bias, name):
    assert (zero_bias[f"ad_{name}"], zero_bias[f"pd_{name}"]) == pytest.approx(
        (DEVICES[name].ad * 1e-12, DEVICES[name].pd * 1e-6), rel=1e-6, abs=0)


# ngspice reports cdd of BSIM4 positive, as dQd/dVd with no minus sign, and it is the intrinsic capacitance alone.
# The drain junction is in capbd, which cdd leaves out, so the junctions that the sweep writes do not reach cdd_w.
@pytest.mark.xfail(strict=True, reason="ngspice's BSIM4 cdd holds no junction; cdd is the same with and without "
                                       "ad and pd, and the junction is in capbd")
@pytest.mark.parametrize("name", ["finger", "end"])
def test_cdd_rises_by_the_junction(zero_bias, name):
    rise = zero_bias[f"cdd_{name}"] - zero_bias["cdd_bare"]
    assert rise == pytest.approx(expected(zero_bias, DEVICES[name]), rel=0.1, abs=0)


@pytest.mark.parametrize("name", ["finger", "end"])
def test_capbd_rises_by_the_junction(zero_bias, name):
    rise = zero_bias[f"capbd_{name}"] - zero_bias["capbd_bare"]
    assert rise == pytest.approx(expected(zero_bias, DEVICES[name]), rel=0.1, abs=0)


@pytest.mark.parametrize("name", ["finger", "end"])
def test_drain_node_capacitance_rises_by_the_junction(zero_bias, name):
    rise = zero_bias[f"node_{name}"] - zero_bias["node_bare"]
    assert rise == pytest.approx(expected(zero_bias, DEVICES[name]), rel=0.1, abs=0)


def test_bare_drain_keeps_the_gate_edge_less_the_sidewall(zero_bias):
    # With permod = 1 ngspice takes the sidewall as cjsws (PD - W), below zero when PD is under W, and the gate
    # edge as cjswgs W. So the gate edge cancels between the devices and the rise carries cjsws PD whole.
    width = zero_bias["w_bare"]
    assert zero_bias["capbd_bare"] == pytest.approx((zero_bias["cjswgs"] - zero_bias["cjsws"]) * width, rel=0.1, abs=0)
