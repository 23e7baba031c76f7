from pathlib import Path

import pytest

from lervik_sizer import lef, netlist
from lervik_sizer.layout import cells
from lervik_sizer.sizing.first_cut import FIRST_CUT

ROOT = Path(__file__).resolve().parent.parent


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
