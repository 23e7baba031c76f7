import collections
import dataclasses

import klayout.db as db
import pytest

from lervik_sizer.layout import capacitors, cells, cmfb
from lervik_sizer.layout.measure import MeasureError, gates
from lervik_sizer.layout.primitives import LayoutError
from lervik_sizer.sizes import Capacitor
from lervik_sizer.sizing.first_cut import FIRST_CUT

# gate nets of each cell and the groups whose fingers they carry
PLANNED = {
    "input_pair": {"inp": ["input_pair"], "inn": ["input_pair"], "tail": ["input_pair_dummy"]},
    "sink_mirror": {"vbn": ["sink_fixed", "sink_fixed"], "cmfb": ["sink_cmfb", "sink_cmfb"],
                    "vss": ["sink_dummy", "sink_cmfb_dummy"]},
}


@pytest.mark.parametrize("name", sorted(PLANNED))
def test_every_gate_has_its_planned_width_and_length(built, name):
    for gate in gates(built / "gds" / f"{name}.gds", name):
        group = FIRST_CUT[PLANNED[name][gate.net][0]]
        assert (gate.width, gate.length) == pytest.approx((group.finger_width, group.length)), gate


@pytest.mark.parametrize("name", sorted(PLANNED))
def test_finger_and_dummy_counts(built, name):
    counted = collections.Counter(gate.net for gate in gates(built / "gds" / f"{name}.gds", name))
    assert counted == {net: sum(FIRST_CUT[group].fingers for group in groups) for net, groups in PLANNED[name].items()}


@pytest.mark.parametrize("name", sorted(PLANNED))
def test_dummies_close_every_row(built, name):
    found = gates(built / "gds" / f"{name}.gds", name)
    source = cells.ARRAYS[name].source
    rows = collections.defaultdict(list)
    for gate in found:
        rows[gate.y].append(gate)
    assert len(rows) == len(cells.ARRAYS[name].rows)
    for row in rows.values():
        row.sort(key=lambda gate: gate.x)
        assert row[0].net == row[-1].net == source
        assert all(gate.net != source for gate in row[1:-1])


def test_pattern_and_sizes_must_agree():
    with pytest.raises(LayoutError, match="units"):
        cells.draw(cells.INPUT_PAIR, FIRST_CUT.replaced("input_pair", fingers=12, units=6, width=84.0))


@pytest.mark.parametrize("units, row", [(2, "CDDC"), (4, "CDDCCDDC"), (6, "CDDCCDDCCDDC")])
def test_a_row_repeats_its_pattern_for_the_units_of_its_part(units, row):
    sizes = FIRST_CUT.replaced("sink_cmfb", fingers=2 * units, units=units, width=round(7.05 * 2 * units, 3))
    assert cells.patterns(cells.SINK_MIRROR, sizes) == ["ABBAABBA", row]


def test_a_row_whose_devices_ask_for_different_repeats_is_refused():
    uneven = dataclasses.replace(cells.SINK_MIRROR, rows=("ABCD",), dummies=("sink_dummy",))
    with pytest.raises(LayoutError, match="different numbers of repeats"):
        cells.patterns(uneven, FIRST_CUT.replaced("sink_cmfb", fingers=4, units=2, width=28.2))


def test_a_row_whose_dummies_differ_from_its_part_is_refused():
    with pytest.raises(LayoutError, match="sink_cmfb, sink_cmfb_dummy share the diffusion of a row"):
        cells.draw(cells.SINK_MIRROR, FIRST_CUT.replaced("sink_cmfb_dummy", width=10.0))


def test_odd_fingers_in_a_unit_are_refused():
    with pytest.raises(LayoutError, match="even"):
        cells.draw(cells.INPUT_PAIR, FIRST_CUT.replaced("input_pair", fingers=12, units=4, width=84.0))


def test_dummies_that_do_not_fill_the_row_ends_are_refused():
    with pytest.raises(LayoutError, match="dummy fingers"):
        cells.draw(cells.INPUT_PAIR, FIRST_CUT.replaced("input_pair_dummy", fingers=6, units=6, width=42.0))


def test_measuring_a_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(MeasureError):
        gates(tmp_path / "none.gds", "input_pair")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x05not a layout")
    with pytest.raises(MeasureError):
        gates(garbled, "input_pair")


def test_measuring_a_cell_that_is_not_there_fails(built):
    with pytest.raises(MeasureError, match="no cell"):
        gates(built / "gds" / "input_pair.gds", "sink_mirror")


@pytest.mark.parametrize("name", sorted(PLANNED))
def test_guard_ring_is_closed_and_contacted_along_its_length(built, name):
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{name}.gds"))
    cell = layout.cell(name)
    tap = db.Region(cell.begin_shapes_rec(layout.layer(65, 44))).merged()
    assert tap.count() == 1 and next(tap.each()).holes() == 1
    ring = next(tap.each())
    contacts = db.Region(cell.begin_shapes_rec(layout.layer(66, 44))) & tap
    # contacts at a pitch of 0.34 um along the centre line of the ring, less one space at each corner
    centre_line = 2 * (ring.bbox().width() + ring.bbox().height()) / 1000 - 4 * 0.41
    assert contacts.count() >= centre_line / 0.34 - 8
    well = db.Region(cell.begin_shapes_rec(layout.layer(64, 20)))
    assert (well.is_empty()) == (cells.ARRAYS[name].ring == "ptap")


# the switch group on each phase line, which drives four transmission gates
SWITCH_GATES = {"phi1": "cmfb_switch_n", "phi2": "cmfb_switch_n", "phi1_b": "cmfb_switch_p", "phi2_b": "cmfb_switch_p"}


def _cmfb(built_cmfb):
    return built_cmfb / "gds" / "cmfb.gds"


def _region(gds, layer):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("cmfb")
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged(), cell.bbox()


def test_cmfb_switches_have_their_sizes_and_wells(built_cmfb, ota_sizes):
    found = gates(_cmfb(built_cmfb), "cmfb")
    well, _ = _region(_cmfb(built_cmfb), (64, 20))
    for gate in found:
        group = ota_sizes[SWITCH_GATES[gate.net]]
        assert (gate.width, gate.length) == pytest.approx((group.finger_width, group.length)), gate
        centre = db.Region(db.Box(round(gate.x * 1000) - 1, round(gate.y * 1000) - 1, round(gate.x * 1000) + 1,
                                  round(gate.y * 1000) + 1))
        assert (not (well & centre).is_empty()) == (group.device == "pfet_01v8"), gate
    counted = collections.Counter(gate.net for gate in found)
    assert counted == {net: 4 * ota_sizes[group].fingers for net, group in SWITCH_GATES.items()}


def test_cmfb_units_have_the_counts_and_size_of_the_sizes(built_cmfb, ota_sizes):
    found = capacitors.units(_cmfb(built_cmfb), "cmfb")
    cc, cr = ota_sizes["cmfb_cc"], ota_sizes["cmfb_cr"]
    counted = collections.Counter((unit.top, unit.bottom) for unit in found)
    # the refresh capacitors' plates are inner nets, which reach no port label
    assert counted == {("outp", "cmfb"): cc.units, ("outn", "cmfb"): cc.units, (None, None): 2 * cr.units}
    for unit in found:
        one = cc if unit.bottom == "cmfb" else cr
        assert (unit.width, unit.length) == (one.width, one.length), unit


def test_cmfb_unit_counts_follow_the_sizes(ota_sizes, tmp_path):
    sizes = dataclasses.replace(ota_sizes, capacitors=(Capacitor("cmfb_cc", 3, 6.92, 6.92),
                                                       Capacitor("cmfb_cr", 2, 6.92, 6.92)))
    path = tmp_path / "cmfb.gds"
    cmfb.draw(sizes).write(path)
    counted = collections.Counter((unit.top, unit.bottom) for unit in capacitors.units(path, "cmfb"))
    assert counted == {("outp", "cmfb"): 3, ("outn", "cmfb"): 3, (None, None): 4}


def test_cmfb_halves_mirror_about_the_axis(built_cmfb):
    gds = _cmfb(built_cmfb)
    _, box = _region(gds, (235, 4))
    width = box.width() / 1000
    placed = {(round(gate.x, 3), round(gate.y, 3), gate.net) for gate in gates(gds, "cmfb")}
    assert placed == {(round(width - x, 3), y, net) for x, y, net in placed}
    swapped = {"outp": "outn", "outn": "outp"}
    units = {(round(unit.x, 3), round(unit.y, 3), unit.top) for unit in capacitors.units(gds, "cmfb")}
    assert units == {(round(width - x, 3), y, swapped.get(top, top)) for x, y, top in units}
    assert all(x < width / 2 for x, _, top in units if top == "outp")


def test_cmfb_rings_are_closed_around_their_own_switches(built_cmfb):
    gds = _cmfb(built_cmfb)
    tap, _ = _region(gds, (65, 44))
    well, _ = _region(gds, (64, 20))
    contacts, _ = _region(gds, (66, 44))
    found = gates(gds, "cmfb")
    assert tap.count() == 2
    for ring in tap.each():
        assert ring.holes() == 1
        centre_line = 2 * (ring.bbox().width() + ring.bbox().height()) / 1000 - 4 * 0.41
        assert (contacts & db.Region(ring)).count() >= centre_line / 0.34 - 8
        hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
        inside = [gate for gate in found if hole.interacting(db.Region(db.Box(
            round(gate.x * 1000) - 1, round(gate.y * 1000) - 1, round(gate.x * 1000) + 1, round(gate.y * 1000) + 1))).count()]
        in_well = not (well & db.Region(ring)).is_empty()
        assert {SWITCH_GATES[gate.net] for gate in inside} == {"cmfb_switch_p" if in_well else "cmfb_switch_n"}
        assert len(inside) == 8


def test_cmfb_refuses_switches_it_does_not_draw(ota_sizes):
    with pytest.raises(LayoutError, match="one finger"):
        cmfb.draw(ota_sizes.replaced("cmfb_switch_n", width=2.83, fingers=2))
    with pytest.raises(LayoutError, match="differ in width or length"):
        cmfb.draw(ota_sizes.replaced("cmfb_switch_p", width=2.0))


def test_cmfb_refuses_unequal_or_small_units(ota_sizes):
    unequal = dataclasses.replace(ota_sizes, capacitors=(Capacitor("cmfb_cc", 2, 6.92, 6.92),
                                                         Capacitor("cmfb_cr", 1, 6.9, 6.9)))
    with pytest.raises(LayoutError, match="one unit"):
        cmfb.draw(unequal)
    small = dataclasses.replace(ota_sizes, capacitors=(Capacitor("cmfb_cc", 2, 1.995, 1.995),
                                                       Capacitor("cmfb_cr", 1, 1.995, 1.995)))
    with pytest.raises(LayoutError, match="smallest side of 2 um"):
        cmfb.draw(small)
