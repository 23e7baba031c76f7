from pathlib import Path

from lervik_sizer.tables.sweep import library

from conftest import ROOT, built_netlists, simulate

BENCHES = ROOT / "benches"
OTA_CELLS = ("input_pair", "sink_mirror", "source_mirror", "ota", "cmfb")
BEHAVIOURAL = ROOT / "tests" / "cases" / "behavioural_ota.spice"


def includes(lines, harness=None):
    """The deck's lines with each .include of a path relative to benches/ made absolute, and the harness replaced by
    the file given."""
    found = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
            path = (BENCHES / words[1]).resolve()
            if harness is not None and path == BENCHES / "harness.inc":
                path = Path(harness)
            line = f".include {path}"
        found.append(line)
    return found


def deck(name, cells, corner="tt", temp=27.0, vdd=1.8, cload=2e-12, body=None, harness=None):
    """A bench as signoff runs it: the kit's models at one corner, the conditions as parameters, the cells, and the
    deck after its title line, its includes found from benches/."""
    title, *rest = (body or (BENCHES / f"{name}.sp").read_text()).splitlines()
    return "\n".join([title, f".lib {library()} {corner}", f".temp {temp}", f".param vdd={vdd} cload={cload}",
                      *(f".include {Path(cell)}" for cell in cells), *includes(rest, harness), ""])


def run(name, folder, cells=None, text=False, **conditions):
    """One run of a bench on the sized OTA's schematic, or on the cells given, with its figures and output."""
    cells = cells or built_netlists(*OTA_CELLS)
    return simulate(deck(name, cells, **conditions), folder, f"{name}.sp", text=text)
