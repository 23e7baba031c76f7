from pathlib import Path

import jinja2

from . import mim
from .devices import KIT
from .layout import junctions
from .sizes import Capacitor, MissingGroup
from .sizing import clocks, icmfb

# template names of each cell and the groups that it draws
CELLS = {
    "input_pair": {"pair": "input_pair", "dummy": "input_pair_dummy"},
    "sink_mirror": {"fixed": "sink_fixed", "cmfb": "sink_cmfb", "fixed_dummy": "sink_dummy",
                    "cmfb_dummy": "sink_cmfb_dummy"},
    "source_mirror": {"top": "top_source", "tail": "tail", "top_dummy": "top_source_dummy", "tail_dummy": "tail_dummy"},
    "ota": {name: name for name in ("chopper_input", "chopper_output", "nmos_cascode", "pmos_cascode",
                                    "bias_reference", "bias_sink_top", "bias_sink_tail", "bias_sink_cascode",
                                    "bias_top", "bias_tail", "bias_pmos_cascode", "bias_source", "bias_nmos_cascode",
                                    "bias_vbn_source", "bias_vbn", "bias_vbn_cascode", "bias_pmos_triode",
                                    "bias_nmos_triode", "pmos_cascode_dummy", "nmos_cascode_dummy",
                                    "bias_mirror_dummy", "bias_source_dummy")},
    "cmfb": {"cc": "cmfb_cc", "cr": "cmfb_cr", "switch_n": "cmfb_switch_n", "switch_p": "cmfb_switch_p"},
    "capacitor_array": {name: name for name in ("cref", "balance_up", "balance_down", "dac", "icmfb", "feedback")},
    "switches": {"sample": "sample_switch", "transfer": "transfer_switch", "drive_up": "drive_up",
                 "drive_down": "drive_down", "dac_up": "dac_up", "dac_down": "dac_down", "icmfb_n": "icmfb_switch_n",
                 "icmfb_p": "icmfb_switch_p", "reset_input": "reset_input", "reset_output_n": "reset_output_n",
                 "reset_output_p": "reset_output_p", "reset_cmfb": "reset_cmfb"},
    "clock_generator": {name[len("clock_"):]: name for gate in clocks.GATES for name in clocks.groups_of(gate)},
    "icmfb": {**{name[len("icmfb_"):]: name for name in icmfb.GROUPS}, "integrator": "icmfb_integrator"},
    "first_integrator": {},
}
# what a template takes besides its groups
CONTEXT = {"clock_generator": {"gates": clocks.GATES, "ports": clocks.PORTS}}
# Cells not drawn yet take each device's junctions as if it were drawn alone in a row of its own.
PLANNED = ("switches", "clock_generator", "icmfb", "first_integrator")

_ENVIRONMENT = jinja2.Environment(loader=jinja2.PackageLoader("lervik_sizer", "templates"), undefined=jinja2.StrictUndefined,
                                  keep_trailing_newline=True)
_ENVIRONMENT.filters["um"] = lambda value: f"{value:g}"
_ENVIRONMENT.filters["farad"] = lambda value: f"{value:.6g}"
# the loads of the clock benches, each group with the cell that holds it
LOADS = {"input": ("chopper_input", "ota"), "output": ("chopper_output", "ota"), "up": ("dac_up", "switches"),
         "down": ("dac_down", "switches")}


def _model(one):
    return KIT + (mim.DEVICE if isinstance(one, Capacitor) else one.device)


def render(cell, sizes, drawn=None):
    """The cell's netlist. Each kit device takes its drain and source junctions from the rows that the layout
    draws, given as drawn or found by drawing the cells of the sizes."""
    if cell not in CELLS:
        raise KeyError(f"no netlist template for the cell {cell}")
    groups = {name: sizes[group] for name, group in CELLS[cell].items()}
    if cell in PLANNED:
        junction = lambda one: junctions.alone(one).spice()
    else:
        drawn = drawn or junctions.of_sizes(sizes)
        junction = lambda one: drawn[one.group].spice()
    return _ENVIRONMENT.get_template(f"{cell}.spice.j2").render(model=_model, junction=junction, groups=groups,
                                                                 **CONTEXT.get(cell, {}), **groups)


def render_loads(sizes, chop_wiring, drawn=None):
    """The chop and drive line loads of the clock benches. Each switch takes the junctions that it has in the cell
    that holds it, and each Cdac the capacitance of its MiM units at the typical corner."""
    drawn = drawn or junctions.of_sizes(sizes)
    groups = {name: sizes[group] for name, (group, _) in LOADS.items()}
    owners = {sizes[group].group: cell for group, cell in LOADS.values()}

    def junction(one):
        return (junctions.alone(one) if owners[one.group] in PLANNED else drawn[one.group]).spice()

    dac = sizes["dac"]
    return _ENVIRONMENT.get_template("clock_loads.spice.j2").render(
        model=_model, junction=junction, chop_wiring=chop_wiring,
        dac=dac.units * mim.capacitance(dac.width, dac.length), **groups)


def write_loads(sizes, chop_wiring, folder, drawn=None):
    path = Path(folder) / "clock_loads.spice"
    text = render_loads(sizes, chop_wiring, drawn)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write(cell, sizes, folder, drawn=None):
    path = Path(folder) / f"{cell}.spice"
    text = render(cell, sizes, drawn)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


__all__ = ["CELLS", "LOADS", "MissingGroup", "render", "render_loads", "write", "write_loads"]
