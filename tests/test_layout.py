import collections

import klayout.db as db
import pytest

from lervik_sizer.layout import cells
from lervik_sizer.layout.measure import MeasureError, gates
from lervik_sizer.layout.primitives import LayoutError
from lervik_sizer.sizing.first_cut import FIRST_CUT

# gate nets of each cell and the groups whose fingers they carry
PLANNED = {
    "input_pair": {"inp": ["input_pair"], "inn": ["input_pair"], "tail": ["input_pair_dummy"]},
    "sink_mirror": {"vbn": ["sink_fixed", "sink_fixed"], "cmfb": ["sink_cmfb", "sink_cmfb"], "vss": ["sink_dummy"]},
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
