import dataclasses
import itertools
import math
import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from .sweep import CORNERS, DEVICES, QUANTITIES, SWITCH_DRIVES, TEMPERATURES, Sweep

# quantities interpolated on a log scale, since they span decades
LOGARITHMIC = {"id_w", "noise_area"}
LEAKAGE = 1e-12
# points of VGS that a fold must span to be marked; shorter ones are ripple
FOLD = 5
# the sense in which each quantity is worst for a design that holds gm/ID: least current density, the rest greatest
WORST = {"id_w": "min", "gds_id": "max", "cgg_w": "max", "cdd_w": "max", "vth": "max", "vgs": "max", "noise_area": "max"}


class TableError(ValueError):
    pass


class RangeError(TableError):
    def __init__(self, axis, message):
        super().__init__(f"{axis}: {message}")
        self.axis = axis


@dataclasses.dataclass(frozen=True)
class Point:
    id_w: float
    gm_id: float
    gds_id: float
    cgg_w: float
    cdd_w: float
    vth: float
    vgs: float
    noise_area: float


def _bracket(axis, value, name, scale=None):
    """[(index, weight)] of the grid points around value; outside the grid is an error, never an extrapolation."""
    grid = np.asarray(axis, dtype=float)
    if not grid[0] - 1e-9 <= value <= grid[-1] + 1e-9:
        raise RangeError(name, f"{value:g} lies outside the swept range {grid[0]:g} to {grid[-1]:g}")
    exact = np.flatnonzero(np.abs(grid - value) < 1e-9)
    if exact.size:
        return [(int(exact[0]), 1.0)]
    upper = int(np.searchsorted(grid, value))
    low, high, point = grid[upper - 1], grid[upper], value
    if scale == "log":
        low, high, point = math.log(low), math.log(high), math.log(value)
    share = (point - low) / (high - low)
    return [(upper - 1, 1.0 - share), (upper, share)]


class Tables:
    def __init__(self, folder="build/tables"):
        self.folder = Path(folder)
        self._tables = {}
        self._curves = {}

    def table(self, kind, corner, temperature):
        key = (kind, corner, float(temperature))
        if key not in self._tables:
            self._tables[key] = self._read(Sweep(kind, corner, float(temperature)))
        return self._tables[key]

    def _read(self, sweep):
        path = self.folder / f"{sweep.name}.npz"
        if not path.exists():
            raise TableError(f"{path}: the table is missing; build it with make tables")
        try:
            with np.load(path, allow_pickle=False) as stored:
                data = {key: stored[key] for key in stored.files}
        except (OSError, ValueError, zipfile.BadZipFile, EOFError) as error:
            raise TableError(f"{path}: the table is garbled ({error})") from None
        needed = ("length", "vds", "vsb", "vgs", *QUANTITIES) if not sweep.is_switch else \
            tuple(f"{part}_{drive:g}" for drive in SWITCH_DRIVES for part in ("node", "nfet", "pfet"))
        if missing := [key for key in needed if key not in data]:
            raise TableError(f"{path}: the table has no {', '.join(missing)}")
        if not sweep.is_switch:
            shape = tuple(len(data[axis]) for axis in ("length", "vds", "vsb", "vgs"))
            if bad := [key for key in QUANTITIES if data[key].shape != shape]:
                raise TableError(f"{path}: {', '.join(bad)} do not have the shape {shape} of the axes")
        return data

    def _curve(self, kind, corner, temperature, indices):
        """The gm/ID branch of one curve, walked from the top of the VGS sweep down to the gm/ID peak.

        Each point kept has a higher gm/ID than all kept before it. Where the curve folds back over more than
        FOLD points, every gm/ID that the folded stretch takes is marked, and a query inside it fails.
        """
        key = (kind, corner, temperature, indices)
        if key not in self._curves:
            data = self.table(kind, corner, temperature)
            gm_id = data["gm_id"][indices]
            # Below a pA per um the current is leakage, whose gm/ID means nothing.
            usable = np.isfinite(gm_id) & (gm_id > 0) & (data["id_w"][indices] > LEAKAGE)
            if not usable.any():
                raise TableError(f"{kind} at {corner}, {temperature:g} C holds no gm/ID at L index {indices[0]}")
            peak = int(np.argmax(np.where(usable, gm_id, -np.inf)))
            kept, folds = [], []
            for index in range(gm_id.size - 1, peak - 1, -1):
                if not usable[index] or (kept and gm_id[index] <= gm_id[kept[-1]]):
                    continue
                if kept and kept[-1] - index > FOLD:
                    skipped = gm_id[index + 1:kept[-1]][usable[index + 1:kept[-1]]]
                    folds.append((skipped.min(initial=gm_id[kept[-1]]), gm_id[index]))
                kept.append(index)
            if len(kept) < 3:
                raise TableError(f"{kind} at {corner}, {temperature:g} C has no gm/ID branch at L index {indices[0]}")
            branch = np.array(kept)
            x = gm_id[branch]
            series = {name: data[name][indices][branch] for name in QUANTITIES if name != "gm_id"}
            series["vgs"] = data["vgs"][branch]
            interpolators = {name: PchipInterpolator(x, np.log(values) if name in LOGARITHMIC else values)
                             for name, values in series.items()}
            self._curves[key] = (x[0], x[-1], folds, interpolators)
        return self._curves[key]

    def _stencil(self, device, corner, temperature, length, vds, vsb):
        """The lengths of the table, and (temperature, weight, curve indices) of the grid points around a query."""
        if device not in DEVICES:
            raise RangeError("device", f"{device} is not one of {', '.join(DEVICES)}")
        if corner not in CORNERS:
            raise RangeError("corner", f"{corner} is not one of {', '.join(CORNERS)}")
        temperatures = _bracket(TEMPERATURES, temperature, "temperature")
        first = self.table(device, corner, TEMPERATURES[temperatures[0][0]])
        axes = [_bracket(first["length"], length, "length", "log"), _bracket(first["vds"], vds, "vds"),
                _bracket(first["vsb"], vsb, "vsb")]
        points = [(TEMPERATURES[hot], share * math.prod(part[1] for part in parts), tuple(part[0] for part in parts))
                  for (hot, share), *parts in itertools.product(temperatures, *axes)]
        return first["length"], points

    def gm_id_range(self, device, corner, temperature, length, vds, vsb):
        """The lowest and highest gm/ID that a lookup at these conditions takes."""
        _, points = self._stencil(device, corner, temperature, length, vds, vsb)
        ends = [self._curve(device, corner, hot, indices)[:2] for hot, _, indices in points]
        return max(low for low, _ in ends), min(high for _, high in ends)

    def lookup(self, device, corner, temperature, length, vds, vsb, gm_id):
        """ID/W, gds/ID, cgg/W, cdd/W, VTH, VGS and the gate noise per unit area at gm/ID, all as magnitudes."""
        lengths, points = self._stencil(device, corner, temperature, length, vds, vsb)
        totals = dict.fromkeys([name for name in QUANTITIES if name != "gm_id"] + ["vgs"], 0.0)
        for hot, weight, indices in points:
            low, high, folds, interpolators = self._curve(device, corner, hot, indices)
            where = f"{device} at {corner}, {hot:g} C, L = {lengths[indices[0]]:g} um"
            if not low <= gm_id <= high:
                raise RangeError("gm_id", f"{gm_id:g} lies outside {low:.3g} to {high:.3g} for {where}")
            for below, above in folds:
                if below < gm_id < above:
                    raise RangeError("gm_id", f"{gm_id:g} lies where the curve of {where} folds back, "
                                              f"between {below:.3g} and {above:.3g}")
            for name, function in interpolators.items():
                totals[name] += weight * float(function(gm_id))
        values = {name: math.exp(total) if name in LOGARITHMIC else total for name, total in totals.items()}
        return Point(gm_id=gm_id, **values)

    def worst(self, quantity, device, length, vds, vsb, gm_id, sense=None, corners=CORNERS, temperatures=TEMPERATURES):
        """(corner, temperature, value) at which the quantity is worst, by sense or by its default sense."""
        if quantity not in WORST:
            raise KeyError(f"no quantity {quantity}; the quantities are {', '.join(WORST)}")
        values = {(corner, temperature): getattr(self.lookup(device, corner, temperature, length, vds, vsb, gm_id), quantity)
                  for corner in corners for temperature in temperatures}
        (corner, temperature), value = pick_worst(values, sense or WORST[quantity])
        return corner, temperature, value

    def switch(self, corner, temperature, drive, node):
        """On-conductance per um of width, in S/um, of the nfet, the pfet and the transmission gate at a node voltage."""
        if corner not in CORNERS:
            raise RangeError("corner", f"{corner} is not one of {', '.join(CORNERS)}")
        if not any(abs(drive - one) < 1e-9 for one in SWITCH_DRIVES):
            raise RangeError("drive", f"{drive:g} V is not a swept gate drive ({', '.join(f'{one:g}' for one in SWITCH_DRIVES)})")
        found = dict.fromkeys(("nfet", "pfet"), 0.0)
        for hot, share in _bracket(TEMPERATURES, temperature, "temperature"):
            data = self.table("switch", corner, TEMPERATURES[hot])
            nodes = data[f"node_{drive:g}"]
            if not nodes[0] - 1e-9 <= node <= nodes[-1] + 1e-9:
                raise RangeError("node", f"{node:g} V lies outside 0 to {drive:g} V")
            for kind in found:
                found[kind] += share * float(np.interp(node, nodes, data[f"{kind}_{drive:g}"]))
        return {**found, "transmission_gate": found["nfet"] + found["pfet"]}


def pick_worst(values, sense):
    """(key, value) of the least or greatest value of a mapping."""
    if sense not in ("min", "max"):
        raise ValueError(f"the sense of worst is min or max, not {sense}")
    if not values:
        raise ValueError("there is nothing to pick the worst of")
    choose = min if sense == "min" else max
    key = choose(values, key=lambda one: values[one])
    return key, values[key]


_OPENED = {}


def lookup(device, corner, temperature, length, vds, vsb, gm_id, folder="build/tables"):
    tables = _OPENED.setdefault(Path(folder).resolve(), Tables(folder))
    return tables.lookup(device, corner, temperature, length, vds, vsb, gm_id)
