import sys
from pathlib import Path

import numpy as np

from .sweep import QUANTITIES, Sweep

CORNERS = ("tt", "ss")
TEMPERATURES = (27.0, 125.0)
LENGTHS = (0.5, 1.0)
VDS = (0.2, 0.4)
VSB = (0.0, 0.2)


def cut(source, target):
    source, target = Path(source), Path(target)
    target.mkdir(parents=True, exist_ok=True)
    written = []
    for kind in ("nfet_01v8", "pfet_01v8", "switch"):
        for corner in CORNERS:
            for temperature in TEMPERATURES:
                name = Sweep(kind, corner, temperature).name
                with np.load(source / f"{name}.npz") as stored:
                    data = {key: stored[key] for key in stored.files}
                if kind != "switch":
                    picks = [np.flatnonzero(np.isin(np.round(data[axis], 6), values)) for axis, values in
                             (("length", LENGTHS), ("vds", VDS), ("vsb", VSB))]
                    for axis, pick in zip(("length", "vds", "vsb"), picks):
                        data[axis] = data[axis][pick]
                    for quantity in QUANTITIES:
                        data[quantity] = data[quantity][np.ix_(*picks, np.arange(data["vgs"].size))].astype(np.float32)
                path = target / f"{name}.npz"
                np.savez_compressed(path, **data)
                written.append(path)
    return written


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m lervik_sizer.tables.slice SOURCE TARGET")
    for path in cut(*sys.argv[1:]):
        print(path)
