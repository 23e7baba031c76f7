import collections
import re

import pytest

from lervik_sizer import netlist
from lervik_sizer.layout import cells
from lervik_sizer.layout.measure import gates
from lervik_sizer.sizes import MissingGroup
from lervik_sizer.sizing.first_cut import FIRST_CUT
from lervik_sizer.tables.sweep import library

from conftest import simulate

DEVICE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\w+) w=(\S+) l=(\S+) nf=(\d+) ad=\S+ as=\S+ pd=\S+ ps=\S+$")
INSTANCE = re.compile(r"^X(\S+) (.+?) (sky130_fd_pr__\w+ .*|\w+)$")
PORTS = {
    "source_mirror": "top_p top_n tail vbp vbt vdd",
    "ota": "inp inn outp outn cmfb vbn ibias chop chop_b vdd vss",
    "cmfb": "outp outn cmfb vcm vbn phi1 phi1_b phi2 phi2_b vdd vss",
}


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


def test_no_multiplier_on_any_instance(ota_sizes, sized):
    for cell in netlist.CELLS:
        sizes = sized if cell in netlist.PLANNED + ("capacitor_array",) else ota_sizes
        assert not re.search(r"\bm\s*=", netlist.render(cell, sizes))


@pytest.mark.parametrize("cell", sorted(cells.ARRAYS))
def test_netlist_and_layout_carry_the_same_gate_width(built, cell):
    drawn = collections.defaultdict(float)
    for gate in gates(built / "gds" / f"{cell}.gds", cell):
        drawn[gate.net] += gate.width
    written = collections.defaultdict(float)
    for match in devices((built / "netlist" / f"{cell}.spice").read_text()):
        written[match[3]] += float(match[7])
    assert written == pytest.approx(dict(drawn))


@pytest.mark.parametrize("cell, group", [("input_pair", "input_pair_dummy"), ("sink_mirror", "sink_cmfb"),
                                         ("sink_mirror", "sink_dummy"), ("sink_mirror", "sink_cmfb_dummy")])
def test_missing_group_is_refused(cell, group):
    with pytest.raises(MissingGroup, match=group):
        netlist.render(cell, FIRST_CUT.without(group))


def instances(text):
    """Each instance line as its name, its nodes and the kit device or cell that it instances."""
    found = [INSTANCE.match(line) for line in text.splitlines() if line.startswith("X")]
    assert all(found), text
    return [(match[1], match[2].split(), match[3].split()[0].removeprefix("sky130_fd_pr__")) for match in found]


def expected_devices(cell, sizes):
    units = {group: sizes[group].units for group in netlist.CELLS[cell].values()}
    if cell == "source_mirror":
        return {"pfet_01v8": 2 * units["top_source"] + units["tail"] + units["top_source_dummy"] + units["tail_dummy"]}
    if cell == "cmfb":
        return {"nfet_01v8": 8 * units["cmfb_switch_n"], "pfet_01v8": 8 * units["cmfb_switch_p"],
                "cap_mim_m3_1": 2 * units["cmfb_cc"] + 2 * units["cmfb_cr"]}
    nfet = (4 * units["chopper_input"] + 4 * units["chopper_output"] + 2 * units["nmos_cascode"]
            + sum(units[group] for group in ("bias_reference", "bias_sink_top", "bias_sink_tail", "bias_sink_cascode",
                                             "bias_nmos_cascode", "bias_nmos_triode", "bias_vbn",
                                             "bias_vbn_cascode", "nmos_cascode_dummy", "bias_mirror_dummy")))
    pfet = 2 * units["pmos_cascode"] + sum(units[group] for group in ("bias_top", "bias_tail", "bias_pmos_cascode",
                                                                      "bias_pmos_triode", "bias_source",
                                                                      "bias_vbn_source", "pmos_cascode_dummy",
                                                                      "bias_source_dummy"))
    return {"nfet_01v8": nfet, "pfet_01v8": pfet, "input_pair": 1, "sink_mirror": 1, "source_mirror": 1}


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_cell_names_its_ports_in_order(ota_sizes, cell):
    lines = netlist.render(cell, ota_sizes).splitlines()
    assert lines[0] == f"* {cell}, written by lervik_sizer from a Sizes instance"
    assert [line for line in lines if line.startswith(".subckt")] == [f".subckt {cell} {PORTS[cell]}"]
    assert lines[-1] == f".ends {cell}"


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_cell_holds_the_expected_devices(ota_sizes, cell):
    text = netlist.render(cell, ota_sizes)
    assert collections.Counter(kind for _, _, kind in instances(text)) == expected_devices(cell, ota_sizes)
    assert not re.search(r"\bm\s*=", text)


def test_source_mirror_widths_by_gate(ota_sizes):
    by_gate = collections.defaultdict(float)
    for match in devices(netlist.render("source_mirror", ota_sizes)):
        assert match[4] == match[5] == "vdd"
        by_gate[match[3], match[2]] += float(match[7])
    assert by_gate == pytest.approx({("vbp", "top_p"): ota_sizes["top_source"].width,
                                     ("vbp", "top_n"): ota_sizes["top_source"].width,
                                     ("vbt", "tail"): ota_sizes["tail"].width,
                                     ("vdd", "vdd"): ota_sizes["top_source_dummy"].width + ota_sizes["tail_dummy"].width})


def test_cmfb_switches_are_transmission_gates(ota_sizes):
    found = instances(netlist.render("cmfb", ota_sizes))
    capacitors = [tuple(nodes) for _, nodes, kind in found if kind == "cap_mim_m3_1"]
    assert collections.Counter(capacitors) == {
        ("outp", "cmfb"): 2, ("outn", "cmfb"): 2, ("refresh_top_p", "refresh_bottom_p"): 1,
        ("refresh_top_n", "refresh_bottom_n"): 1}
    gates_by_path = collections.defaultdict(set)
    for _, (drain, gate, source, bulk), kind in (one for one in found if one[2] != "cap_mim_m3_1"):
        gates_by_path[drain, source].add((kind, gate, bulk))
    side = {"phi1": [("refresh_top_{}", "vcm"), ("refresh_bottom_{}", "vbn")],
            "phi2": [("refresh_top_{}", "out{}"), ("refresh_bottom_{}", "cmfb")]}
    wanted = {(plate.format(one), other.format(one)): {("nfet_01v8", phase, "vss"), ("pfet_01v8", f"{phase}_b", "vdd")}
              for phase, paths in side.items() for plate, other in paths for one in "pn"}
    assert gates_by_path == wanted


@pytest.mark.parametrize("cell, group", [("ota", "nmos_cascode"), ("ota", "bias_reference"), ("source_mirror", "tail"),
                                         ("cmfb", "cmfb_switch_p"), ("cmfb", "cmfb_cr"), ("cmfb", "cmfb_cc")])
def test_missing_group_of_a_new_cell_is_refused(ota_sizes, cell, group):
    with pytest.raises(MissingGroup, match=group):
        netlist.render(cell, ota_sizes.without(group))


def ota_deck(sizes, folder):
    for cell in ("input_pair", "sink_mirror", "source_mirror", "ota"):
        netlist.write(cell, sizes, folder)
    tail = " + ".join(f"abs(@m.xota.xsources.xtail{index}.msky130_fd_pr__pfet_01v8[id])"
                      for index in range(sizes["tail"].units))
    nodes = ("fold_p", "fold_n", "csource_p", "top_p", "vcn", "vcp", "vbp", "vbt", "tail")
    steps = []
    for state, (chop, chop_b) in (("chop", (1.8, 0)), ("chop_b", (0, 1.8))):
        for name, (inp, inn) in (("rest", (0.15, 0.15)), ("step", (0.151, 0.149))):
            steps += [f"alter Vchop dc={chop:g}", f"alter Vchop_b dc={chop_b:g}", f"alter Vinp dc={inp:g}",
                      f"alter Vinn dc={inn:g}", "op"]
            for output in ("outp", "outn"):
                figure = f"{state}_{name}_{output}"
                steps += [f"let {figure} = i(Vout{output[-1]})", f"echo {figure} = $&{figure}"]
    figures = [f"let tail_current = {tail}", "echo tail_current = $&tail_current", "let node_vbn = v(vbn)",
               "echo node_vbn = $&node_vbn"]
    for node in nodes:
        figures += [f"let node_{node} = v(xota.{node})", f"echo node_{node} = $&node_{node}"]
    return "\n".join([
        "ota operating point with forced outputs",
        f".lib {library()} tt",
        *(f".include {cell}.spice" for cell in ("input_pair", "sink_mirror", "source_mirror", "ota")),
        "Vdd vdd 0 1.8", "Vss vss 0 0", "Ibias vdd ibias 10u",
        "Vinp inp 0 0.15", "Vinn inn 0 0.15", "Voutp outp 0 0.9", "Voutn outn 0 0.9",
        "Vcmfb cmfb vbn 0", "Vchop chop 0 1.8", "Vchop_b chop_b 0 0",
        "Xota inp inn outp outn cmfb vbn ibias chop chop_b vdd vss ota",
        ".control", "set num_threads=1", "op", *figures, *steps, ".endc", ".end", ""])


@pytest.fixture(scope="module")
def ota_point(ota_sizes, tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota")
    return simulate(ota_deck(ota_sizes, folder), folder)


def test_ota_netlist_is_connected_and_simulates_without_sizing_check(ota_point):
    assert 20e-6 < ota_point["tail_current"] < 200e-6
    assert 0.3 < ota_point["node_vbn"] < 1.2


@pytest.mark.parametrize("state", ["chop", "chop_b"])
def test_ota_output_follows_the_input_in_both_chop_states(ota_point, state):
    assert ota_point[f"{state}_step_outp"] > ota_point[f"{state}_rest_outp"]
    assert ota_point[f"{state}_step_outn"] < ota_point[f"{state}_rest_outn"]


def test_cmfb_netlist_simulates_in_both_phases(ota_sizes, tmp_path):
    netlist.write("cmfb", ota_sizes, tmp_path)
    levels = {"outp": 0.95, "outn": 0.85, "cmfb": 0.7, "vcm": 0.9, "vbn": 0.68, "vdd": 1.8, "vss": 0}
    steps = []
    for phase, other in (("phi1", "phi2"), ("phi2", "phi1")):
        steps += [f"alter V{phase} dc=1.8", f"alter V{phase}_b dc=0", f"alter V{other} dc=0",
                  f"alter V{other}_b dc=1.8", "op", f"let {phase}_top = v(xcmfb.refresh_top_p)",
                  f"echo {phase}_top = $&{phase}_top"]
    deck = "\n".join([
        "cmfb operating point", f".lib {library()} tt", ".include cmfb.spice",
        *(f"V{port} {port} 0 {level:g}" for port, level in levels.items()),
        *(f"V{line} {line} 0 0" for line in ("phi1", "phi1_b", "phi2", "phi2_b")),
        f"Xcmfb {PORTS['cmfb']} cmfb",
        ".control", "set num_threads=1", *steps, ".endc", ".end", ""])
    values = simulate(deck, tmp_path)
    assert values["phi1_top"] == pytest.approx(0.9, abs=1e-3)
    assert values["phi2_top"] == pytest.approx(0.95, abs=1e-3)


def test_the_clock_loads_follow_the_chopper_width(sized):
    """A sizing with a wider input chopper writes wider load devices on chop and chop_b, and the chop wiring
    allowance goes onto both lines."""
    text = netlist.render_loads(sized, 96e-15)
    wider = netlist.render_loads(sized.replaced("chopper_input", width=0.96, fingers=1, units=1), 96e-15)
    width = sized["chopper_input"].unit_width

    def inputs(netlist_text):
        return re.findall(r"^Xinput_\w+ input (chop_b|chop) input vss \S+ w=(\S+) ", netlist_text, re.M)

    assert sorted(inputs(text)) == [("chop", f"{width:g}")] * 2 + [("chop_b", f"{width:g}")] * 2
    assert sorted(inputs(wider)) == [("chop", "0.96")] * 2 + [("chop_b", "0.96")] * 2
    assert re.findall(r"^Cwiring\w* (\w+) vss (\S+)$", text, re.M) == [("chop", "9.6e-14"), ("chop_b", "9.6e-14")]


def test_the_clock_loads_carry_the_devices_of_their_cells(sized):
    """Each load device is the line of the ota or the switches that it stands for, with its nets renamed."""
    text = netlist.render_loads(sized, 96e-15)
    ota = netlist.render("ota", sized)
    switches = netlist.render("switches", sized)
    for load, cell, original in (("Xinput_pp0", ota, "Xchop_in_pp0"), ("Xoutput_np0", ota, "Xchop_out_np0"),
                                 ("Xdac_p_up0", switches, "Xdac_p_up0"), ("Xdac_n_down0", switches, "Xdac_n_down0")):
        found = re.search(rf"^{load} (?:\S+ ){{4}}(.*)$", text, re.M)[1]
        assert found == re.search(rf"^{original} (?:\S+ ){{4}}(.*)$", cell, re.M)[1], load
    assert "Xoutput_np0 fold chop_b fold vss" in text


def test_the_clock_loads_need_their_groups(sized):
    with pytest.raises(MissingGroup):
        netlist.render_loads(sized.without("chopper_output"), 96e-15)
