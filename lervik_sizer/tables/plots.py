from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from .lookup import LEAKAGE, Tables
from .sweep import DEVICES

PLOTTED_VDS = 0.4
PLOTTED_LENGTHS = (0.15, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0)


def plot(tables, kind, sweep, folder):
    """gm/ID against ID/W and gm/gds against gm/ID, each length a curve, at the first finger width, VDS = 0.4 V
    and VSB = 0."""
    data = tables.table(kind, sweep.corner, sweep.temperature)
    drain = int(np.argmin(np.abs(data["vds"] - PLOTTED_VDS)))
    figure = Figure(figsize=(11, 4.5))
    left, right = figure.subplots(1, 2)
    for index, length in enumerate(data["length"]):
        if not np.any(np.isclose(length, PLOTTED_LENGTHS)):
            continue
        gm_id, id_w, gds_id = (data[name][0, index, drain, 0] for name in ("gm_id", "id_w", "gds_id"))
        shown = (id_w > LEAKAGE) & (gm_id > 0)
        left.semilogx(id_w[shown] * 1e6, gm_id[shown], label=f"L = {length:g} um")
        right.semilogy(gm_id[shown], gm_id[shown] / gds_id[shown], label=f"L = {length:g} um")
    left.set(xlabel="ID/W (uA/um)", ylabel="gm/ID (1/V)")
    right.set(xlabel="gm/ID (1/V)", ylabel="gm/gds")
    for axes in (left, right):
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=7)
    figure.suptitle(f"{kind}, {sweep.corner}, {sweep.temperature:g} C, W/nf = {data['finger'][0]:g} um, "
                     f"VDS = {data['vds'][drain]:g} V, VSB = 0")
    figure.tight_layout()
    path = Path(folder) / f"{sweep.table_name(kind)}.png"
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    return path


def plot_all(sweeps, table_folder, folder):
    """Plots each device table whose plot is missing or older than the table."""
    tables, made = Tables(table_folder), []
    for sweep in sweeps:
        for kind in DEVICES:
            name = sweep.table_name(kind)
            table, image = Path(table_folder) / f"{name}.npz", Path(folder) / f"{name}.png"
            if not image.exists() or image.stat().st_mtime < table.stat().st_mtime:
                made.append(plot(tables, kind, sweep, folder))
    return made
