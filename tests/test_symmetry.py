import dataclasses
import re
import subprocess

import pytest

from lervik_sizer import cli, spec
from lervik_sizer.sizing import symmetry

from conftest import ROOT, simulate

CASES = ROOT / "tests" / "cases" / "symmetry"
FREQUENCY = 1e6


def measured(name):
    extracted = symmetry.read(CASES / f"{name}.spice")
    return {(pair.first, pair.second): pair for pair in symmetry.pairs(extracted)}


def femtofarad(pair):
    return pair.first_f * 1e15, pair.second_f * 1e15


def test_equal_pairs_with_pieces_and_coupling():
    found = measured("ota_equal")
    # inp and inn each carry the 0.5 fF between them, fold_p and fold_n the 1 fF between two of their pieces
    assert femtofarad(found["inp", "inn"]) == pytest.approx((4.0, 4.0))
    assert femtofarad(found["fold_p", "fold_n"]) == pytest.approx((16.0, 16.0))
    assert femtofarad(found["outp", "outn"]) == pytest.approx((24.0, 24.0))
    assert all(pair.difference_pct == pytest.approx(0.0) and pair.within for pair in found.values())


def test_a_net_that_only_begins_with_a_pairs_name_is_not_a_piece():
    # outp_sense carries 9 fF, which outp must not take
    assert measured("ota_equal")["outp", "outn"].first_f == pytest.approx(24e-15, abs=0)


@pytest.mark.parametrize("name, capacitances", [("ota_inn_raised", (4.0, 4.175)), ("ota_inp_raised", (4.175, 4.0))])
def test_one_side_raised_by_five_percent_in_both_orders_is_outside_the_band(name, capacitances):
    pair = measured(name)["inp", "inn"]
    assert femtofarad(pair) == pytest.approx(capacitances)
    assert pair.difference_pct == pytest.approx(100 * 0.175 / 4.175)
    assert not pair.within


@pytest.mark.parametrize("name, difference, within", [
    ("ota_outn_past", 100 * 0.481 / 24, False), ("ota_outn_inside", 100 * 0.479 / 24, True)])
def test_a_difference_just_past_and_just_inside_the_band(name, difference, within):
    pair = measured(name)["outp", "outn"]
    assert pair.difference_pct == pytest.approx(difference)
    assert pair.within is within


@pytest.mark.parametrize("name, error", [
    ("ota_no_fold_n", symmetry.MissingNet),
    ("ota_outn_bare", symmetry.NoCapacitance),
    ("ota_garbled", symmetry.GarbledLine),
    ("absent", symmetry.MissingNetlist),
])
def test_a_missing_net_or_capacitance_a_garbled_line_or_a_missing_file_fails(name, error):
    with pytest.raises(error):
        measured(name)


@pytest.mark.parametrize("old, new", [
    pytest.param("Cw5 fold_p vss 1.0e-14", "Cw5 fold_p vss ten", id="word"),
    pytest.param("Cw5 fold_p vss 1.0e-14", "Cw5 fold_p vss -1.0e-14", id="negative"),
    pytest.param("Cw5 fold_p vss 1.0e-14", "Cw5 fold_p vss 1.0e-14 m=2", id="long capacitor"),
    pytest.param("Rw2 fold_p fold_p__1 5.2", "Rw2 fold_p fold_p__1 five", id="resistance"),
    pytest.param("Rw2 fold_p fold_p__1 5.2", "Lw2 fold_p fold_p__1 5.2n", id="inductor"),
    pytest.param("X8 outp_sense cmfb vss vss sky130_fd_pr__nfet_01v8", "X8 outp_sense", id="short device"),
    pytest.param(".ends ota", "", id="no ends"),
    pytest.param(".subckt ota", ".subckt amplifier", id="no ota"),
    pytest.param("Cw15 outp_sense vss 9.0e-15\n.ends ota", ".ends ota\nCw15 outp_sense vss 9.0e-15", id="outside"),
])
def test_garbled_netlists_fail(tmp_path, old, new):
    text = (CASES / "ota_equal.spice").read_text()
    assert old in text
    path = tmp_path / "ota.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(symmetry.SymmetryError):
        symmetry.read(path)


def test_values_with_scale_factors_and_continuations(tmp_path):
    text = (CASES / "ota_equal.spice").read_text().replace("Cw5 fold_p vss 1.0e-14", "Cw5 fold_p\n+ vss 10f")
    path = tmp_path / "ota.spice"
    path.write_text(text)
    assert symmetry.pairs(symmetry.read(path))[1].first_f == pytest.approx(16e-15, abs=0)


@pytest.mark.parametrize("name", ["fold_p", "inp"])
def test_summed_capacitance_against_an_ac_run_of_the_case(tmp_path, name):
    """A second measurement: the case's wires and capacitors in ngspice, the net driven at 1 MHz from its main
    node and every other net held at AC ground, and the capacitance read from the current."""
    extracted = symmetry.read(CASES / "ota_equal.spice")
    text = (CASES / "ota_equal.spice").read_text()
    elements = re.findall(r"^[RC]w\d+ .*$", text, re.M)
    nets = sorted({symmetry.net(node) for node in extracted.nodes} - {"0"})
    held = [f"Vheld_{other} {other} 0 0" for other in nets if other != name]
    deck = [f"capacitance at {name}", *elements, f"Vdrive {name} 0 dc 0 ac 1", *held,
            ".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let c = abs(imag(i(Vdrive))) / (2 * pi * {FREQUENCY:g})", "echo c = $&c", ".endc", ".end", ""]
    values = simulate("\n".join(deck), tmp_path)
    assert symmetry.capacitance(extracted, name) == pytest.approx(values["c"], rel=1e-6, abs=0)


def test_symmetry_step_writes_and_prints_the_report(tmp_path, capsys):
    build = tmp_path / "build"
    status = cli.main(["symmetry", "--netlist", str(CASES / "ota_outn_past.spice"), "--build", str(build)])
    assert status == 1
    text = (build / "sizing" / "symmetry.md").read_text()
    # a pair outside the band prints the report with the error
    assert text in capsys.readouterr().err
    assert "| outp, outn | 24.000 | 23.519 | 2.004 | no |" in text
    assert "| inp, inn | 4.000 | 4.000 | 0.000 | yes |" in text


def test_symmetry_step_reads_the_signoff_runs_ota_by_default(tmp_path):
    build = tmp_path / "build"
    netlists = build / "signoff" / "first_integrator" / "netlists"
    netlists.mkdir(parents=True)
    (netlists / "ota.spice").write_text((CASES / "ota_inp_raised.spice").read_text())
    (netlists / "cmfb.spice").write_text((CASES / "cmfb.spice").read_text())
    # a pair outside the band is reported, and fails the step
    assert cli.main(["symmetry", "--build", str(build)]) == 1
    assert "| inp, inn | 4.175 | 4.000 | 4.192 | no |" in (build / "sizing" / "symmetry.md").read_text()


@pytest.mark.parametrize("name", ["absent", "ota_garbled", "ota_no_fold_n"])
def test_symmetry_step_fails_and_leaves_no_report(tmp_path, capsys, name):
    build = tmp_path / "build"
    report = build / "sizing" / "symmetry.md"
    report.parent.mkdir(parents=True)
    report.write_text("an earlier report")
    assert cli.main(["symmetry", "--netlist", str(CASES / f"{name}.spice"), "--build", str(build)]) == 1
    assert not report.exists()
    assert capsys.readouterr().err.startswith("lervik_sizer: ")


def test_symmetry_step_passes_pairs_inside_the_band(tmp_path, capsys):
    build = tmp_path / "build"
    assert cli.main(["symmetry", "--netlist", str(CASES / "ota_outn_inside.spice"), "--build", str(build)]) == 0
    assert (build / "sizing" / "symmetry.md").read_text() in capsys.readouterr().out


ALLOWANCE_NETS = {"wiring": ("outp", "outn"), "fold_wiring": ("fold_p", "fold_n"), "top_wiring": ("top_p", "top_n"),
                  "chop_wiring": ("chop", "chop_b")}


def figures(extracted, cmfb):
    """The larger side of each allowance's nets in the hand-written cases, worked out from their capacitors: the
    outputs carry 20 fF to vss and 4 fF to cmfb in the ota and 3 fF and 1 fF in the cmfb."""
    found = {}
    for field, (first, second) in ALLOWANCE_NETS.items():
        sides = [symmetry.capacitance(extracted, first), symmetry.capacitance(extracted, second)]
        if field == "wiring":
            sides = [side + symmetry.capacitance(cmfb, name) for side, name in zip(sides, (first, second))]
        found[field] = max(sides)
    return found


def specification_with(**allowances):
    return dataclasses.replace(spec.load(ROOT / "specs" / "first_integrator.toml"), **allowances)


def test_the_allowances_of_the_cases_against_a_hand_sum():
    cmfb = symmetry.read(CASES / "cmfb.spice", "cmfb")
    assert symmetry.capacitance(cmfb, "outp") == pytest.approx(4e-15, abs=0)
    extracted = symmetry.read(CASES / "ota_equal.spice")
    worked = {"wiring": 28e-15, "fold_wiring": 16e-15, "top_wiring": 12e-15, "chop_wiring": 1.5e-15}
    assert figures(extracted, cmfb) == pytest.approx(worked, abs=1e-21)
    held = symmetry.allowances(specification_with(**worked), {"ota": extracted, "cmfb": cmfb})
    assert [one.extracted_f for one in held] == pytest.approx(list(worked.values()), abs=1e-21)


@pytest.mark.parametrize("field", list(ALLOWANCE_NETS))
@pytest.mark.parametrize("share, within", [(0.899, False), (0.901, True)])
def test_an_allowance_just_past_and_just_inside_ten_percent_under_the_extraction(tmp_path, field, share, within):
    extracted, cmfb = symmetry.read(CASES / "ota_equal.spice"), symmetry.read(CASES / "cmfb.spice", "cmfb")
    allowance = figures(extracted, cmfb)[field] * share
    held = {one.key: one for one in symmetry.allowances(specification_with(**{field: allowance}),
                                                         {"ota": extracted, "cmfb": cmfb})}
    assert held[f"load.{field}"].within == within
    build = tmp_path / "build"
    arguments = ["symmetry", "--netlist", str(CASES / "ota_equal.spice"), "--build", str(build)]
    specification = tmp_path / "specification.toml"
    text = (ROOT / "specs" / "first_integrator.toml").read_text()
    line = re.search(rf"^{field} = .*$", text, re.M)[0]
    specification.write_text(text.replace(line, f'{field} = "{allowance * 1e15:.6f} fF"'))
    assert cli.main([*arguments, "--spec", str(specification)]) == (0 if within else 1)
    assert (build / "sizing" / "symmetry.md").exists()


@pytest.mark.parametrize("order", [1, -1])
def test_the_larger_side_of_an_allowance_in_both_orders(tmp_path, order):
    """chop carries 1.5 fF and chop_b 2.5 fF once raised, or the other way round."""
    copy = tmp_path / "ota.spice"
    copy.write_text((CASES / "ota_equal.spice").read_text())
    raised(copy, "chop_b" if order == 1 else "chop", 2.5 / 1.5)
    extracted = symmetry.read(copy)
    chop = [one for one in symmetry.ALLOWANCES if one[0] == "chop_wiring"]
    (held,) = symmetry.allowances(specification_with(chop_wiring=2.3e-15), {"ota": extracted}, chop)
    assert held.extracted_f == pytest.approx(2.5e-15, abs=1e-21) and held.within
    (held,) = symmetry.allowances(specification_with(chop_wiring=2.2e-15), {"ota": extracted}, chop)
    assert not held.within


def test_a_net_missing_from_the_extraction_fails(tmp_path, capsys):
    copy = tmp_path / "ota.spice"
    copy.write_text("".join(line for line in (CASES / "ota_equal.spice").read_text().splitlines(True)
                            if "top_n" not in line))
    (tmp_path / "cmfb.spice").write_text((CASES / "cmfb.spice").read_text())
    assert cli.main(["symmetry", "--netlist", str(copy), "--build", str(tmp_path / "build")]) == 1
    assert "no net top_n" in capsys.readouterr().err


def test_a_missing_cmfb_netlist_fails(tmp_path, capsys):
    copy = tmp_path / "ota.spice"
    copy.write_text((CASES / "ota_equal.spice").read_text())
    assert cli.main(["symmetry", "--netlist", str(copy), "--build", str(tmp_path / "build")]) == 1
    assert "cmfb.spice" in capsys.readouterr().err


def extracted_ota(tmp_path):
    """A copy of the built ota as signoff extracts it; the test fails when the build or the extraction is missing."""
    done = subprocess.run(["signoff", "extract", "signoff/first_integrator.toml", "ota"], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    copy = tmp_path / "ota.spice"
    copy.write_text((ROOT / "build" / "extracted" / "ota.spice").read_text())
    return copy


def raised(path, side, factor):
    """The netlist with every capacitor that touches one net, or one of its pieces, raised by a factor."""
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Cc" and side in {symmetry.net(node) for node in fields[1:3]}:
            fields[3] = f"{symmetry.value(fields[3], path, 0) * factor:.6e}"
            line = " ".join(fields)
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_drawn_ota_is_inside_the_band_and_a_copy_raised_by_five_percent_is_not(tmp_path):
    copy = extracted_ota(tmp_path)
    assert all(pair.within for pair in symmetry.pairs(symmetry.read(copy)))
    found = {pair.first: pair for pair in symmetry.pairs(symmetry.read(raised(copy, "outn", 1.05)))}
    assert not found["outp"].within and found["inp"].within and found["fold_p"].within
