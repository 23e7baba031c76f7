import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from lervik_sizer import lef, limits, netlist, spec
from lervik_sizer.layout import cells, cmfb
from lervik_sizer.sizes import Capacitor, Sizes, Transistor
from lervik_sizer.sizing.first_cut import FIRST_CUT
from lervik_sizer.sizing.ota import Sizer
from lervik_sizer.tables.lookup import Tables

ROOT = Path(__file__).resolve().parent.parent
# The post scripts import their shared module from benches/, as they do when signoff runs them.
sys.path.insert(0, str(ROOT / "benches"))
# Every ngspice run of the tests takes one thread, whatever its deck sets, because the tests run on every core at once.
_INIT = Path(tempfile.mkdtemp(prefix="lervik_spiceinit_"))
(_INIT / ".spiceinit").write_text("set num_threads=1\n")
os.environ["SPICE_USERINIT_DIR"] = str(_INIT)
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
BUILT_TABLES = ROOT / "build" / "tables"
BUILT_NETLISTS = ROOT / "build" / "netlist"


def built_tables():
    """The tables that make builds; a test that needs them fails when they are missing, never skips."""
    missing = [name for name in ("nfet_01v8_tt_27.npz", "pfet_01v8_tt_27.npz") if not (BUILT_TABLES / name).exists()]
    assert not missing, f"{BUILT_TABLES} has no {', '.join(missing)}; run make first"
    return BUILT_TABLES


def built_netlists(*names):
    """The netlists that make builds from the sized OTA; a test that needs them fails when they are missing."""
    paths = [BUILT_NETLISTS / f"{name}.spice" for name in names]
    missing = [path.name for path in paths if not path.exists()]
    assert not missing, f"{BUILT_NETLISTS} has no {', '.join(missing)}; run make first"
    return paths


TROUBLE = re.compile(r"\b(error|warning|singular|abort\w*|failed)\b|converge", re.I)


# the kit's parameter checks, which ngspice prints for each device when a run starts without an operating point
MODEL_CHECK = re.compile(r"^(Checking parameters for BSIM|Warning: \w+ = \S+ (is negative|is not positive|"
                         r"is larger than 1|may be too small))")


def simulate(deck, folder, name="deck.sp", text=False, checks=False, timeout=120):
    """Run one ngspice deck in batch and return the figures that it echoes as name = number, and with text=True its
    standard output as well.

    ngspice returns 0 even when an operating point fails, and says so only in warnings, so any warning fails, but for
    the kit's parameter checks where checks is true."""
    path = Path(folder) / name
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    output = done.stdout + done.stderr
    trouble = [line for line in output.splitlines()
               if TROUBLE.search(line) and not (checks and MODEL_CHECK.search(line))]
    assert done.returncode == 0 and not trouble, "\n".join(trouble) or output[-2000:]
    values = {key: float(value) for key, value in re.findall(r"^(\w+)\s*=\s*(\S+)$", done.stdout, re.M)}
    return (values, done.stdout) if text else values


@pytest.fixture(scope="session")
def sized():
    """The sizes that the sizer gives from the built tables."""
    return Sizer(spec.load(ROOT / "specs" / "first_integrator.toml"),
                 limits.load(ROOT / "signoff" / "first_integrator.limits.toml"), Tables(built_tables())).size().sizes


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """The views of both cells from the first-cut sizes, written once for the session."""
    folder = tmp_path_factory.mktemp("build")
    for name, array in cells.ARRAYS.items():
        gds = folder / "gds" / f"{name}.gds"
        gds.parent.mkdir(exist_ok=True)
        cells.draw(array, FIRST_CUT).write(gds)
        netlist.write(name, FIRST_CUT, folder / "netlist")
        lef.write(gds, name, folder / "lef")
    return folder


@pytest.fixture(scope="session")
def ota_sizes():
    """Every group of the OTA and its CMFB, fixed values copied from the sizes that the sizer gave, in the units that
    the layout draws. The mirror ratios set the tail to 57.5 uA, the top sources to 20 uA and each folding sink to
    48.75 uA."""
    return Sizes((
        *FIRST_CUT.transistors,
        Transistor("tail", "pfet_01v8", width=80.94, length=1, fingers=6, units=3, current=57.5e-6),
        Transistor("nmos_cascode", "nfet_01v8", width=7.86, length=0.5, fingers=1, units=1, current=20e-6),
        Transistor("pmos_cascode", "pfet_01v8", width=51.6, length=0.5, fingers=4, units=2, current=20e-6),
        Transistor("top_source", "pfet_01v8", width=156.24, length=4, fingers=12, units=6, current=20e-6),
        Transistor("bias_reference", "nfet_01v8", width=23.14, length=5.6, fingers=2, units=1, current=10e-6),
        Transistor("bias_sink_top", "nfet_01v8", width=23.14, length=5.6, fingers=2, units=1, current=10e-6),
        Transistor("bias_sink_tail", "nfet_01v8", width=23.14, length=5.6, fingers=2, units=1, current=10e-6),
        Transistor("bias_sink_cascode", "nfet_01v8", width=23.14, length=5.6, fingers=2, units=1, current=10e-6),
        Transistor("bias_top", "pfet_01v8", width=78.12, length=4, fingers=6, units=3, current=10e-6),
        Transistor("bias_source", "pfet_01v8", width=78.12, length=4, fingers=6, units=3, current=10e-6),
        Transistor("bias_tail", "pfet_01v8", width=14.075, length=1, fingers=1, units=1, current=10e-6),
        Transistor("bias_vbn_source", "pfet_01v8", width=39.06, length=4, fingers=3, units=1, current=5e-6),
        Transistor("bias_vbn", "nfet_01v8", width=11.57, length=5.6, fingers=1, units=1, current=5e-6),
        Transistor("bias_nmos_cascode", "nfet_01v8", width=5, length=0.5, fingers=2, units=2, current=10e-6),
        Transistor("bias_pmos_cascode", "pfet_01v8", width=25.8, length=0.5, fingers=2, units=1, current=10e-6),
        Transistor("bias_vbn_cascode", "nfet_01v8", width=2.5, length=0.5, fingers=1, units=1, current=5e-6),
        Transistor("bias_pmos_triode", "pfet_01v8", width=2.5, length=0.805, fingers=1, units=1, current=10e-6),
        Transistor("bias_nmos_triode", "nfet_01v8", width=2.5, length=4.425, fingers=1, units=1, current=10e-6),
        Transistor("chopper_input", "nfet_01v8", width=0.42, length=0.15, fingers=1, units=1),
        Transistor("chopper_output", "nfet_01v8", width=3, length=0.15, fingers=1, units=1),
        Transistor("cmfb_switch_n", "nfet_01v8", width=1.415, length=0.15, fingers=1, units=1),
        Transistor("cmfb_switch_p", "pfet_01v8", width=1.415, length=0.15, fingers=1, units=1),
        Transistor("top_source_dummy", "pfet_01v8", width=52.08, length=4, fingers=4, units=4, dummy_for="top_source"),
        Transistor("tail_dummy", "pfet_01v8", width=26.98, length=1, fingers=2, units=2, dummy_for="tail"),
        Transistor("pmos_cascode_dummy", "pfet_01v8", width=25.8, length=0.5, fingers=2, units=2,
                   dummy_for="pmos_cascode"),
        Transistor("nmos_cascode_dummy", "nfet_01v8", width=15.72, length=0.5, fingers=2, units=2,
                   dummy_for="nmos_cascode"),
        Transistor("bias_mirror_dummy", "nfet_01v8", width=23.14, length=5.6, fingers=2, units=2,
                   dummy_for="bias_reference"),
        Transistor("bias_source_dummy", "pfet_01v8", width=26.04, length=4, fingers=2, units=2, dummy_for="bias_top"),
    ), (Capacitor("cmfb_cc", 2, 6.92, 6.92), Capacitor("cmfb_cr", 1, 6.92, 6.92)))


@pytest.fixture(scope="session")
def built_cmfb(tmp_path_factory, ota_sizes):
    """The views of the cmfb cell from the hand-written OTA sizes, written once for the session."""
    folder = tmp_path_factory.mktemp("cmfb")
    gds = folder / "gds" / "cmfb.gds"
    gds.parent.mkdir()
    cmfb.draw(ota_sizes).write(gds)
    netlist.write("cmfb", ota_sizes, folder / "netlist")
    lef.write(gds, "cmfb", folder / "lef")
    return folder
