import collections
import re

import pytest

from lervik_sizer import netlist
from lervik_sizer.layout.measure import gates
from lervik_sizer.sizes import MissingGroup
from lervik_sizer.sizing.first_cut import FIRST_CUT

DEVICE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\w+) w=(\S+) l=(\S+) nf=(\d+)$")


def devices(text):
    found = [DEVICE.match(line) for line in text.splitlines() if line.startswith("X")]
    assert all(found), text
    return found


def test_input_pair_devices():
    found = devices(netlist.render("input_pair", FIRST_CUT))
    pair = FIRST_CUT["input_pair"]
    by_gate = collections.defaultdict(float)
    for match in found:
        assert match[6] == "pfet_01v8" and float(match[8]) == pair.length
        assert match[4] == match[5] == "tail"
        by_gate[match[3], match[2]] += float(match[7])
    assert by_gate == pytest.approx({("inp", "drain_p"): pair.width, ("inn", "drain_n"): pair.width,
                                     ("tail", "tail"): FIRST_CUT["input_pair_dummy"].width})
    assert len(found) == 2 * pair.units + FIRST_CUT["input_pair_dummy"].units


def test_no_multiplier_on_any_instance():
    for cell in netlist.CELLS:
        assert not re.search(r"\bm\s*=", netlist.render(cell, FIRST_CUT))


@pytest.mark.parametrize("cell", sorted(netlist.CELLS))
def test_netlist_and_layout_carry_the_same_gate_width(built, cell):
    drawn = collections.defaultdict(float)
    for gate in gates(built / "gds" / f"{cell}.gds", cell):
        drawn[gate.net] += gate.width
    written = collections.defaultdict(float)
    for match in devices((built / "netlist" / f"{cell}.spice").read_text()):
        written[match[3]] += float(match[7])
    assert written == pytest.approx(dict(drawn))


@pytest.mark.parametrize("cell, group", [("input_pair", "input_pair_dummy"), ("sink_mirror", "sink_cmfb"),
                                         ("sink_mirror", "sink_dummy")])
def test_missing_group_is_refused(cell, group):
    with pytest.raises(MissingGroup, match=group):
        netlist.render(cell, FIRST_CUT.without(group))
