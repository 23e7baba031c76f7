import sys
from pathlib import Path

import numpy as np

from .lookup import AXES, Tables
from .sweep import QUANTITIES, table_name

CORNERS = ("tt", "ss")
TEMPERATURES = (27.0, 125.0)
PICKED = {"finger": (7.05, 14.1), "length": (0.5, 1.0), "vds": (0.2, 0.4, 0.9), "vsb": (0.0, 0.2)}


def cut(source, target):
    source, target = Path(source), Path(target)
    target.mkdir(parents=True, exist_ok=True)
    written, tables = [], Tables(source)
    for kind in ("nfet_01v8", "pfet_01v8", "switch"):
        for corner in CORNERS:
            for temperature in TEMPERATURES:
                name = table_name(kind, corner, temperature)
                data = {key: np.asarray(value) for key, value in tables.table(kind, corner, temperature).items()}
                if kind != "switch":
                    picks = [np.flatnonzero(np.isin(np.round(data[axis], 6), PICKED[axis])) for axis in AXES[:-1]]
                    for axis, pick in zip(AXES, picks):
                        data[axis] = data[axis][pick]
                    for quantity in QUANTITIES:
                        data[quantity] = data[quantity][np.ix_(*picks, np.arange(data["vgs"].size))]
                path = target / f"{name}.npz"
                np.savez_compressed(path, **data)
                written.append(path)
    return written


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m lervik_sizer.tables.slice SOURCE TARGET")
    for path in cut(*sys.argv[1:]):
        print(path)
