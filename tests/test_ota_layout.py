import collections
import dataclasses
import re

import klayout.db as db
import pytest

from lervik_sizer import netlist
from lervik_sizer.layout import blocks, cells, ota
from lervik_sizer.layout.layers import LAYERS, METALS
from lervik_sizer.layout.measure import gates
from lervik_sizer.layout.primitives import LayoutError

DEVICE = re.compile(r"^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(nfet|pfet)_01v8 w=(\S+) l=(\S+) nf=(\d+) ad=\S+ as=\S+ pd=\S+ ps=\S+$")
JUNCTION = re.compile(r"^X(fixed|cmfb)(_dummy)?(?:_[pn])?\d+ .* w=(\S+) l=\S+ nf=(\d+) "
                      r"ad=(\S+) as=(\S+) pd=(\S+) ps=(\S+)$")
# the length of the sinks' part on cmfb in the test of a short controlled part, in um
SHORT = 2.0
SUBCIRCUIT = re.compile(r"^X\S+ (.+) (\w+)$")


def schematic_fingers(sizes, cell, nets=None):
    """Each finger of the cell's netlist, flattened through its subcircuits, as (pmos, gate net, W, L)."""
    text = netlist.render(cell, sizes)
    ports = next(line.split()[2:] for line in text.splitlines() if line.startswith(".subckt"))
    nets = nets or {port: port for port in ports}
    found = collections.Counter()
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        if device := DEVICE.match(line):
            _, gate, _, _, kind, width, length, fingers = device.groups()
            key = (kind == "pfet", nets.get(gate, ""), round(float(width) / int(fingers), 3), float(length))
            found[key] += int(fingers)
        else:
            nodes, name = SUBCIRCUIT.match(line).groups()
            inner = next(one.split()[2:] for one in netlist.render(name, sizes).splitlines() if one.startswith(".subckt"))
            found += schematic_fingers(sizes, name, {port: nets.get(node, "") for port, node in zip(inner, nodes.split())})
    return found


def drawn_fingers(path, cell, labelled=True):
    return collections.Counter((gate.pmos, gate.net, round(gate.width, 3), gate.length)
                               for gate in gates(path, cell, labelled=labelled))


@pytest.fixture(scope="module")
def ota_gds(sized, tmp_path_factory):
    path = tmp_path_factory.mktemp("ota") / "ota.gds"
    ota.draw(sized).write(path)
    return path


def test_ota_draws_every_finger_of_its_netlist(sized, ota_gds):
    # The OTA labels only its ports, so inner gate nets are compared by device, width and length alone.
    def unnamed(counter):
        merged = collections.Counter()
        for (pmos, _, width, length), count in counter.items():
            merged[pmos, width, length] += count
        return merged

    assert unnamed(drawn_fingers(ota_gds, "ota", labelled=False)) == unnamed(schematic_fingers(sized, "ota"))


def test_ota_gates_on_ports_carry_their_fingers(sized, ota_gds):
    drawn = drawn_fingers(ota_gds, "ota", labelled=False)
    written = schematic_fingers(sized, "ota")
    assert {key: count for key, count in drawn.items() if key[1]} == {key: count for key, count in written.items()
                                                                      if key[1]}


def test_source_mirror_draws_its_netlist_net_by_net(sized, tmp_path):
    path = tmp_path / "source_mirror.gds"
    blocks.draw(blocks.SOURCE_MIRROR, sized).write(path)
    assert drawn_fingers(path, "source_mirror") == schematic_fingers(sized, "source_mirror")


def gate_rows(path, cell):
    """The gates of a cell's GDS in rows, each row from left to right."""
    rows = collections.defaultdict(list)
    for gate in gates(path, cell):
        rows[gate.y].append(gate)
    return [sorted(row, key=lambda gate: gate.x) for row in rows.values()]


def test_source_mirror_rows_end_in_dummies(sized, tmp_path):
    path = tmp_path / "source_mirror.gds"
    blocks.draw(blocks.SOURCE_MIRROR, sized).write(path)
    rows = gate_rows(path, "source_mirror")
    assert len(rows) == 3
    for row in rows:
        assert row[0].net == row[-1].net == "vdd"
        assert all(gate.net != "vdd" for gate in row[1:-1])


@pytest.mark.parametrize("name", sorted(blocks.BLOCKS))
def test_each_block_sits_in_one_closed_tap_ring(sized, tmp_path, name):
    block = blocks.BLOCKS[name]
    path = tmp_path / f"{name}.gds"
    blocks.draw(block, sized).write(path)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    tap = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["tap"]))).merged()
    strips = sum(line.tap_below for line in block.lines)
    assert tap.count() == 1 and next(tap.each()).holes() == 1 + strips
    well = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["nwell"])))
    assert well.is_empty() == (block.ring == "ptap")
    diffusion = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["diff"])))
    assert diffusion.inside(db.Region(next(tap.each()).bbox())).count() == diffusion.count()


def test_ota_labels_every_port_at_its_top_edge(ota_gds):
    layout = db.Layout()
    layout.read(str(ota_gds))
    cell = layout.cell("ota")
    boundary = db.Region(cell.shapes(layout.layer(*LAYERS["boundary"]))).bbox()
    labels = collections.defaultdict(list)
    for _, _, _, label in METALS.values():
        index = layout.find_layer(*label)
        if index is not None:
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                labels[shape.text.string].append(shape.text.y)
    assert set(labels) == set(ota.PORTS)
    assert all(boundary.top - ota.PIN_LENGTH <= y <= boundary.top for ys in labels.values() for y in ys)


def test_ota_subcells_carry_no_labels(ota_gds):
    layout = db.Layout()
    layout.read(str(ota_gds))
    for cell in layout.each_cell():
        if cell.name != "ota":
            for _, _, pin, label in METALS.values():
                for layer in (pin, label):
                    index = layout.find_layer(*layer)
                    assert index is None or cell.shapes(index).is_empty(), (cell.name, layer)


def test_a_port_that_reaches_no_column_is_refused(sized):
    stack = tuple(one for one in ota.STACK if one.name != "choppers")
    with pytest.raises(LayoutError, match="port inp reaches no column"):
        ota.draw(sized, stack=stack)


def test_a_left_net_on_the_right_is_refused(sized):
    swapped = tuple(ota.Placed(one.name, {"drain_p": "fold_n", "drain_n": "fold_p"}) if one.name == "sink_mirror"
                    else one for one in ota.STACK)
    with pytest.raises(LayoutError, match="other half"):
        ota.draw(sized, stack=swapped)


def test_a_pattern_that_misses_the_sizes_is_refused(sized):
    with pytest.raises(LayoutError, match="A draws 8 fingers of pmos_cascode, and the sizes give it 4"):
        blocks.draw(blocks.PMOS_CASCODE, sized.replaced("pmos_cascode", units=1))


def test_a_row_of_two_finger_widths_is_refused(sized):
    dummy = sized["pmos_cascode_dummy"]
    with pytest.raises(LayoutError, match="differ in finger width"):
        blocks.draw(blocks.PMOS_CASCODE, sized.replaced("pmos_cascode_dummy", width=round(dummy.width + 0.01, 3)))


def test_dummy_count_that_misses_the_sizes_is_refused(sized):
    dummy = sized["nmos_cascode_dummy"]
    fewer = sized.replaced("nmos_cascode_dummy", fingers=1, units=1, width=round(dummy.width / 2, 3))
    with pytest.raises(LayoutError, match="dummy fingers of nmos_cascode_dummy"):
        blocks.draw(blocks.NMOS_CASCODE, fewer)


def short_controlled(sizes, length=SHORT):
    """The sizes with the sinks' part on cmfb and its dummies at length, each finger scaled with the length on the
    5 nm grid, so that the part keeps the fixed part's current density."""
    fixed = sizes["sink_fixed"]
    finger = round(fixed.finger_width * length / fixed.length / 0.005) * 0.005
    transistors = tuple(dataclasses.replace(one, width=round(finger * one.fingers, 3), length=length)
                        if one.group in ("sink_cmfb", "sink_cmfb_dummy") else one for one in sizes.transistors)
    return dataclasses.replace(sizes, transistors=transistors)


@pytest.fixture(scope="module")
def short_sink(sized, tmp_path_factory):
    sizes = short_controlled(sized)
    path = tmp_path_factory.mktemp("short_sink") / "sink_mirror.gds"
    cells.draw(cells.SINK_MIRROR, sizes).write(path)
    return sizes, path


def test_a_short_controlled_part_draws_its_netlist_net_by_net(short_sink):
    sizes, path = short_sink
    drawn = drawn_fingers(path, "sink_mirror")
    assert drawn == schematic_fingers(sizes, "sink_mirror")
    assert {length for (_, net, _, length) in drawn if net == "cmfb"} == {SHORT}
    assert {length for (_, net, _, length) in drawn if net == "vbn"} == {sizes["sink_fixed"].length}


def test_a_short_controlled_part_lies_in_a_row_of_its_own(short_sink):
    sizes, path = short_sink
    rows = gate_rows(path, "sink_mirror")
    assert len(rows) == 2
    for row in rows:
        assert row[0].net == row[-1].net == "vss"
        assert len({(gate.width, gate.length) for gate in row}) == 1
        assert len({gate.net for gate in row[1:-1]}) == 1


def test_a_short_controlled_part_keeps_the_netlist_junctions_of_its_rows(short_sink):
    # Each unit owns the stripe between its fingers and half of each stripe that it shares with a neighbour, and each
    # dummy its outer stripe and half of its inner one.
    sizes, path = short_sink
    groups = {("fixed", None): "sink_fixed", ("cmfb", None): "sink_cmfb", ("fixed", "_dummy"): "sink_dummy",
              ("cmfb", "_dummy"): "sink_cmfb_dummy"}
    lines = netlist.render("sink_mirror", sizes).splitlines()
    devices = [JUNCTION.match(line) for line in lines if line.startswith("X")]
    assert all(devices)
    assert len(devices) == sum(2 * sizes[group].units if group in ("sink_fixed", "sink_cmfb") else sizes[group].units
                               for group in groups.values())
    total = 0.0
    for device in devices:
        part, dummy, width, fingers, *values = device.groups()
        group = sizes[groups[part, dummy]]
        finger = float(width) / int(fingers)
        assert finger == pytest.approx(group.finger_width)
        stripes = 1.5 if group.dummy_for else int(fingers)
        area, perimeter = 0.42 * finger, 2 * (finger + 0.42)
        ad, as_, pd, ps = (float(value) for value in values)
        assert (ad + as_, pd + ps) == pytest.approx((stripes * area, stripes * perimeter), rel=1e-4), device[0]
        total += ad + as_
    # the diffusion that no gate covers, which the netlist holds whole
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("sink_mirror")
    diffusion = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["diff"])))
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["poly"])))
    assert total == pytest.approx((diffusion - poly).area() / 1e6, rel=1e-4)
