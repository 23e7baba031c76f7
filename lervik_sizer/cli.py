import argparse
import sys
from pathlib import Path

from . import lef, limits, netlist, spec
from .layout import blocks, cells, cmfb, junctions, ota
from .layout.primitives import LayoutError
from .sizes import MissingGroup, SizeError
from .sizing import report, symmetry
from .sizing.operating import OperatingError
from .sizing.ota import Sizer, SizingError
from .tables import plots, runner, sweep
from .tables.lookup import TableError, Tables

# cells whose netlist the sizer writes, and those of them that are drawn
NETLISTS = ("input_pair", "sink_mirror", "source_mirror", "ota", "cmfb", "capacitor_array", "switches",
            "clock_generator", "icmfb", "first_integrator")
DRAWN = ("input_pair", "sink_mirror", "source_mirror", "ota", "cmfb")


def _drawing(cell, sizes):
    if cell in cells.ARRAYS:
        return cells.draw(cells.ARRAYS[cell], sizes)
    if cell in blocks.BLOCKS:
        return blocks.draw(blocks.BLOCKS[cell], sizes)
    if cell == "cmfb":
        return cmfb.draw(sizes)
    return ota.draw(sizes)


def _sizing(context):
    """The sized OTA, sized once for each run of the tool."""
    if context.sizing is None:
        context.sizing = Sizer(context.specification, context.rows, Tables(context.build / "tables")).size()
    return context.sizing


def _size(context):
    sizing = _sizing(context)
    folder = context.build / "sizing"
    folder.mkdir(parents=True, exist_ok=True)
    text = report.markdown(sizing, context.specification.temperature[1])
    (folder / "report.md").write_text(text)
    print(text)
    print(report.write_predictions(sizing, context.build / "predictions.csv"))


def _netlists(context):
    sizes = _sizing(context).sizes
    drawn = junctions.of_sizes(sizes)
    for cell in NETLISTS:
        print(netlist.write(cell, sizes, context.build / "netlist", drawn))
    print(netlist.write_loads(sizes, context.specification.chop_wiring, context.build / "netlist", drawn))


def _layouts(context):
    for cell in DRAWN:
        path = context.build / "gds" / f"{cell}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        drawing = _drawing(cell, _sizing(context).sizes)
        drawing.write(path)
        print(path)


def _abstracts(context):
    for cell in DRAWN:
        print(lef.write(context.build / "gds" / f"{cell}.gds", cell, context.build / "lef"))


def _symmetry(context):
    netlist = context.netlist or context.build / "signoff" / "first_integrator" / "netlists" / "ota.spice"
    cmfb = context.cmfb or Path(netlist).with_name("cmfb.spice")
    print(symmetry.report(netlist, context.build / "sizing" / "symmetry.md", context.specification, cmfb))


def _tables(context):
    every = sweep.sweeps()
    runner.build(every, context.build / "tables", context.jobs)
    made = plots.plot_all(every, context.build / "tables", context.build / "plots")
    print(f"plots: {len(made)} made in {context.build / 'plots'}")


STEPS = {
    "spec": ("read and check the specification and the limits", []),
    "tables": ("sweep the gm/ID and switch tables and plot them", [_tables]),
    "size": ("size the OTA from the tables, and write its report and predictions", [_size]),
    "netlist": ("write the SPICE subcircuits of the sized OTA", [_netlists]),
    "layout": ("write the GDS of each drawn cell", [_layouts]),
    "lef": ("write the LEF of each drawn cell from its GDS", [_abstracts]),
    "build": ("build the tables, size the OTA and write every netlist, GDS and LEF",
              [_tables, _size, _netlists, _layouts, _abstracts]),
    "symmetry": ("report the parasitic capacitance of the OTA's matched nets in its extracted netlist, and hold the "
                 "wiring allowances against it", [_symmetry]),
}
# what a refused sizing removes, so that no later step or bench reads a stale one
SIZED_OUTPUTS = ("sizing/report.md", "predictions.csv")


def main(argv=None):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--spec", type=Path, default=Path("specs/first_integrator.toml"), help="the specification (TOML)")
    common.add_argument("--limits", type=Path, default=Path("signoff/first_integrator.limits.toml"),
                        help="the limits of the specification's rows (TOML)")
    common.add_argument("--build", type=Path, default=Path("build"), help="the folder that the views are written to")
    common.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: the number of cores)")
    parser = argparse.ArgumentParser(prog="python -m lervik_sizer")
    commands = parser.add_subparsers(dest="step", required=True)
    for name, (text, _) in STEPS.items():
        command = commands.add_parser(name, help=text, parents=[common])
        if name == "symmetry":
            command.add_argument("--netlist", type=Path, default=None,
                                 help="the extracted ota (default: that of the last signoff run in the build folder)")
            command.add_argument("--cmfb", type=Path, default=None,
                                 help="the extracted cmfb (default: cmfb.spice beside the extracted ota)")
    arguments = parser.parse_args(argv)
    try:
        specification = spec.load(arguments.spec)
        rows = limits.load(arguments.limits)
        if arguments.step == "spec":
            print(f"{arguments.spec}: {specification.block}; {arguments.limits}: {len(rows)} rows")
        context = argparse.Namespace(specification=specification, rows=rows, build=arguments.build, jobs=arguments.jobs,
                                     sizing=None, netlist=getattr(arguments, "netlist", None),
                                     cmfb=getattr(arguments, "cmfb", None))
        for step in STEPS[arguments.step][1]:
            step(context)
    # a LimitsError is a SpecificationError, so it is caught first
    except limits.LimitsError as error:
        print(f"{arguments.limits}: {error}", file=sys.stderr)
        return 2
    except spec.SpecificationError as error:
        print(f"{arguments.spec}: {error}", file=sys.stderr)
        return 2
    except SizingError as error:
        for name in SIZED_OUTPUTS:
            (arguments.build / name).unlink(missing_ok=True)
        print(f"lervik_sizer: {error}", file=sys.stderr)
        return 1
    except (SizeError, MissingGroup, LayoutError, lef.AbstractError, sweep.SweepError, TableError, OperatingError,
            symmetry.SymmetryError) as error:
        print(f"lervik_sizer: {error}", file=sys.stderr)
        return 1
    return 0
