from pathlib import Path

import jinja2

from .devices import KIT
from .sizes import MissingGroup

# template names of each cell and the groups that it draws
CELLS = {
    "input_pair": {"pair": "input_pair", "dummy": "input_pair_dummy"},
    "sink_mirror": {"fixed": "sink_fixed", "cmfb": "sink_cmfb", "dummy": "sink_dummy"},
}

_ENVIRONMENT = jinja2.Environment(loader=jinja2.PackageLoader("lervik_sizer", "templates"), undefined=jinja2.StrictUndefined,
                                  keep_trailing_newline=True)
_ENVIRONMENT.filters["um"] = lambda value: f"{value:g}"


def render(cell, sizes):
    if cell not in CELLS:
        raise KeyError(f"no netlist template for the cell {cell}")
    groups = {name: sizes[group] for name, group in CELLS[cell].items()}
    return _ENVIRONMENT.get_template(f"{cell}.spice.j2").render(model=lambda one: KIT + one.device, **groups)


def write(cell, sizes, folder):
    path = Path(folder) / f"{cell}.spice"
    text = render(cell, sizes)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


__all__ = ["CELLS", "MissingGroup", "render", "write"]
