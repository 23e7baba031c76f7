import argparse
import sys
from pathlib import Path

from . import lef, limits, netlist, spec
from .devices import OTA
from .layout import cells
from .layout.primitives import LayoutError
from .sizes import MissingGroup, SizeError, check_choice
from .sizing.first_cut import FIRST_CUT
from .tables import plots, runner, sweep
from .tables.lookup import TableError

CELLS = ("input_pair", "sink_mirror")


def _sizes():
    if problems := check_choice(FIRST_CUT, OTA):
        raise SizeError("; ".join(problems))
    return FIRST_CUT


def _netlists(build, jobs):
    for cell in CELLS:
        print(netlist.write(cell, _sizes(), build / "netlist"))


def _layouts(build, jobs):
    for cell in CELLS:
        path = build / "gds" / f"{cell}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        drawing = cells.draw(cells.ARRAYS[cell], _sizes())
        drawing.write(path)
        print(path)


def _abstracts(build, jobs):
    for cell in CELLS:
        print(lef.write(build / "gds" / f"{cell}.gds", cell, build / "lef"))


def _tables(build, jobs):
    every = sweep.sweeps()
    runner.build(every, build / "tables", jobs)
    made = plots.plot_all(every, build / "tables", build / "plots")
    print(f"plots: {len(made)} made in {build / 'plots'}")


STEPS = {
    "spec": ("read and check the specification", []),
    "tables": ("sweep the gm/ID and switch tables and plot them", [_tables]),
    "netlist": ("write the SPICE subcircuits", [_netlists]),
    "layout": ("write the GDS of each cell", [_layouts]),
    "lef": ("write the LEF of each cell from its GDS", [_abstracts]),
    "build": ("build the tables and write every netlist, GDS and LEF", [_tables, _netlists, _layouts, _abstracts]),
}


def main(argv=None):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--spec", type=Path, default=Path("specs/first_integrator.toml"), help="the specification (TOML)")
    common.add_argument("--build", type=Path, default=Path("build"), help="the folder that the views are written to")
    common.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: the number of cores)")
    parser = argparse.ArgumentParser(prog="python -m lervik_sizer")
    commands = parser.add_subparsers(dest="step", required=True)
    for name, (text, _) in STEPS.items():
        commands.add_parser(name, help=text, parents=[common])
    arguments = parser.parse_args(argv)
    try:
        specification = spec.load(arguments.spec)
        # Sizes are checked before any file is written, so that a bad instance leaves build/ as it was.
        _sizes()
        if arguments.step == "spec":
            print(f"{arguments.spec}: {specification.block}, {len(limits.load())} rows")
        for step in STEPS[arguments.step][1]:
            step(arguments.build, arguments.jobs)
    except spec.SpecificationError as error:
        print(f"{arguments.spec}: {error}", file=sys.stderr)
        return 2
    except (SizeError, MissingGroup, LayoutError, lef.AbstractError, sweep.SweepError, TableError) as error:
        print(f"lervik_sizer: {error}", file=sys.stderr)
        return 1
    return 0
