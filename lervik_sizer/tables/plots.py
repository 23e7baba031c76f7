from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from .lookup import LEAKAGE, Tables
from .sweep import DEVICES

PLOTTED_VDS = 0.4


def plot(tables, sweep, folder):
    """gm/ID against ID/W and gm/gds against gm/ID, each length a curve, at VDS = 0.4 V and VSB = 0."""
    data = tables.table(sweep.kind, sweep.corner, sweep.temperature)
    drain = int(np.argmin(np.abs(data["vds"] - PLOTTED_VDS)))
    figure = Figure(figsize=(11, 4.5))
    left, right = figure.subplots(1, 2)
    for index, length in enumerate(data["length"]):
        gm_id, id_w, gds_id = (data[name][index, drain, 0] for name in ("gm_id", "id_w", "gds_id"))
        shown = (id_w > LEAKAGE) & (gm_id > 0)
        left.semilogx(id_w[shown] * 1e6, gm_id[shown], label=f"L = {length:g} um")
        right.semilogy(gm_id[shown], gm_id[shown] / gds_id[shown], label=f"L = {length:g} um")
    left.set(xlabel="ID/W (uA/um)", ylabel="gm/ID (1/V)")
    right.set(xlabel="gm/ID (1/V)", ylabel="gm/gds")
    for axes in (left, right):
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=7)
    figure.suptitle(f"{sweep.kind}, {sweep.corner}, {sweep.temperature:g} C, VDS = {data['vds'][drain]:g} V, VSB = 0")
    figure.tight_layout()
    path = Path(folder) / f"{sweep.name}.png"
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    return path


def plot_all(sweeps, table_folder, folder):
    """Plots each device table whose plot is missing or older than the table."""
    tables, made = Tables(table_folder), []
    for sweep in sweeps:
        if sweep.kind not in DEVICES:
            continue
        table, image = Path(table_folder) / f"{sweep.name}.npz", Path(folder) / f"{sweep.name}.png"
        if not image.exists() or image.stat().st_mtime < table.stat().st_mtime:
            made.append(plot(tables, sweep, folder))
    return made
