import bisect
import dataclasses
import itertools
import math
import zipfile
from pathlib import Path

import numpy as np

from .sweep import (CORNERS, DEVICES, FINGER_SPANS, FINGERS, QUANTITIES, SWITCH_CAPACITANCES,
                    SWITCH_DRIVES, TEMPERATURES, table_name)

# Quantities are interpolated as logarithms except the two voltages, and across length on a log scale, so that a
# quantity that goes as a power of L (ID/W, gds/ID, cgg/W) is interpolated exactly between two lengths.
ORDER = ("id_w", "gds_id", "gmb_id", "cgg_w", "cdd_w", "vth", "noise_area", "vgs")
LINEAR = {"vth", "vgs"}
LEAKAGE = 1e-12
# the edges of the kit's bins in L, which no interpolation spans
BIN_LENGTHS = (0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0)
# points of VGS that a fold must span to be marked; shorter ones are ripple
FOLD = 5
# Each curve is resampled once onto this gm/ID grid, on which a lookup interpolates linearly.
GM_ID_STEP = 0.1
GM_ID_GRID = np.round(np.arange(2.0, 34.0 + GM_ID_STEP / 2, GM_ID_STEP), 6)
# the sense in which each quantity is worst for a design that holds gm/ID: least current density, the rest greatest
WORST = {"id_w": "min", "gds_id": "max", "cgg_w": "max", "cdd_w": "max", "vth": "max", "vgs": "max", "noise_area": "max"}
AXES = ("finger", "length", "vds", "vsb", "vgs")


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
    gmb_id: float
    cgg_w: float
    cdd_w: float
    vth: float
    vgs: float
    noise_area: float

    @property
    def vdsat(self):
        """The saturation voltage 2 / (gm/ID) of the gm/ID method."""
        return 2.0 / self.gm_id


def _bracket(axis, value, name, scale=None, points=2, breaks=()):
    """[(index, weight)] of the grid points around value; outside the grid is an error, never an extrapolation.

    With points=4 the weights are those of the cubic through the two grid points on either side, which follows a
    curved quantity between grid points far better than a straight line. The points stop at an end of the axis and
    at the breaks around value, so that a cubic never spans one of the kit's bin edges, where the model's
    derivatives jump.
    """
    grid = axis if isinstance(axis, tuple) else tuple(float(one) for one in axis)
    if not grid[0] - 1e-9 <= value <= grid[-1] + 1e-9:
        raise RangeError(name, f"{value:g} lies outside the swept range {grid[0]:g} to {grid[-1]:g}")
    upper = bisect.bisect_left(grid, value - 1e-9)
    if upper < len(grid) and abs(grid[upper] - value) < 1e-9:
        return [(upper, 1.0)]
    below = max((one for one in breaks if one <= value), default=grid[0])
    above = min((one for one in breaks if one > value), default=grid[-1])
    chosen = [index for index in range(max(upper - points // 2, 0), min(upper + points // 2, len(grid)))
              if below - 1e-9 <= grid[index] <= above + 1e-9]
    scaled = {"log": math.log, "inverse": lambda one: 1.0 / one}.get(scale, lambda one: one)
    nodes, point = [scaled(grid[index]) for index in chosen], scaled(value)
    weights = [math.prod((point - other) / (node - other) for other in nodes if other != node) for node in nodes]
    return list(zip(chosen, weights))


class Curve:
    """Every quantity of one device at one corner, temperature, finger width, L, VDS and VSB, along gm/ID."""

    def __init__(self, values, where):
        self.values = values
        self.where = where
        finite = np.flatnonzero(np.all(np.isfinite(values), axis=0))
        if finite.size < 3:
            raise TableError(f"{where} holds no gm/ID branch")
        self.finite = finite
        self.low, self.high = float(GM_ID_GRID[finite[0]]), float(GM_ID_GRID[finite[-1]])
        self.contiguous = finite.size == finite[-1] - finite[0] + 1
        # ID/W and VGS fall along the branch; where they fall strictly, a lookup by either interpolates directly
        self.falling = {}
        for name in ("id_w", "vgs"):
            row = values[ORDER.index(name), finite]
            if self.contiguous and np.all(np.diff(row) < 0):
                self.falling[name] = (row[::-1].copy(), GM_ID_GRID[finite][::-1].copy())

    def _point(self, gm_id, columns):
        row = {name: columns[index] for index, name in enumerate(ORDER)}
        row = {name: value if name in LINEAR else np.exp(value) for name, value in row.items()}
        if np.ndim(gm_id) == 0:
            row = {name: float(value) for name, value in row.items()}
            gm_id = float(gm_id)
        return Point(gm_id=gm_id, **row)

    def at_gm_id(self, gm_id):
        """The quantities at gm/ID (a number or an array)."""
        if np.ndim(gm_id) == 0 and self.contiguous and self.low <= gm_id <= self.high:
            position = (gm_id - GM_ID_GRID[0]) / GM_ID_STEP
            lower = min(int(position + 1e-9), GM_ID_GRID.size - 2)
            share = position - lower
            if share < 1e-9:
                columns = self.values[:, lower]
            else:
                columns = self.values[:, lower] * (1.0 - share) + self.values[:, lower + 1] * share
            id_w, gds_id, gmb_id, cgg_w, cdd_w, vth, noise_area, vgs = columns.tolist()
            exp = math.exp
            return Point(exp(id_w), float(gm_id), exp(gds_id), exp(gmb_id), exp(cgg_w), exp(cdd_w), vth, vgs,
                         exp(noise_area))
        query = np.asarray(gm_id, dtype=float)
        position = (query - GM_ID_GRID[0]) / GM_ID_STEP
        lower = np.clip(np.floor(position + 1e-9).astype(int), 0, GM_ID_GRID.size - 2)
        share = np.clip(position - lower, 0.0, 1.0)
        columns = self.values[:, lower] * (1.0 - share) + self.values[:, lower + 1] * share
        # exact grid points take one column, so that a curve's end is reachable
        exact = share < 1e-9
        columns = np.where(exact, self.values[:, lower], columns)
        bad = ~np.all(np.isfinite(columns), axis=0) | (query < self.low - 1e-9) | (query > self.high + 1e-9)
        if np.any(bad):
            value = float(np.atleast_1d(query)[np.flatnonzero(np.atleast_1d(bad))[0]])
            if self.low <= value <= self.high:
                raise RangeError("gm_id", f"{value:g} lies where the curve of {self.where} folds back")
            raise RangeError("gm_id", f"{value:g} lies outside {self.low:.3g} to {self.high:.3g} for {self.where}")
        return self._point(gm_id, columns)

    def _solve(self, name, target, axis):
        """The gm/ID at which a quantity that falls along the branch (ID/W, VGS) takes each target value; where ripple
        makes it cross a target more than once, the crossing at the lowest gm/ID is taken."""
        if name in self.falling and np.ndim(target) == 0:
            key = target if name in LINEAR else math.log(target)
            rising, grid = self.falling[name]
            if not rising[0] <= key <= rising[-1]:
                raise RangeError(axis, f"{target:g} lies outside the curve of {self.where}")
            return float(np.interp(key, rising, grid))
        row = self.values[ORDER.index(name), self.finite]
        grid = GM_ID_GRID[self.finite]
        values = np.atleast_1d(np.asarray(target, dtype=float))
        keys = values if name in LINEAR else np.log(values)
        found = np.empty(keys.size)
        for index, key in enumerate(keys):
            above = row - key
            crossing = np.flatnonzero((above[:-1] >= 0) & (above[1:] <= 0))
            if not crossing.size:
                raise RangeError(axis, f"{values[index]:g} lies outside the curve of {self.where}")
            first = crossing[0]
            span = above[first] - above[first + 1]
            share = above[first] / span if span > 0 else 0.0
            found[index] = grid[first] + share * (grid[first + 1] - grid[first])
        return found[0] if np.ndim(target) == 0 else found

    def at_density(self, id_w):
        """The quantities at a current per um of width (A/um)."""
        return self.at_gm_id(self._solve("id_w", id_w, "id_w"))

    def at_vgs(self, vgs):
        """The quantities at a gate-source voltage magnitude (V)."""
        return self.at_gm_id(self._solve("vgs", vgs, "vgs"))


class Tables:
    def __init__(self, folder="build/tables"):
        self.folder = Path(folder)
        self._tables = {}
        self._resampled = {}
        self._curves = {}

    def table(self, kind, corner, temperature):
        key = (kind, corner, float(temperature))
        if key not in self._tables:
            self._tables[key] = self._read(kind, corner, float(temperature))
        return self._tables[key]

    def _read(self, kind, corner, temperature):
        """A table's axes and quantities. A built device table keeps its quantities in a .npy beside the .npz, which
        is mapped into memory, and the committed slice keeps them inside the .npz."""
        path = self.folder / f"{table_name(kind, corner, temperature)}.npz"
        if not path.exists():
            raise TableError(f"{path}: the table is missing; build it with make tables")
        try:
            with np.load(path, allow_pickle=False) as stored:
                data = {key: stored[key] for key in stored.files}
            if "quantities" in data:
                values = np.load(path.with_suffix(".npy"), mmap_mode="r", allow_pickle=False)
                names = [str(name) for name in data.pop("quantities")]
                if values.shape[0] != len(names):
                    raise ValueError(f"{values.shape[0]} quantities against {len(names)} names")
                data.update(zip(names, values))
        except FileNotFoundError:
            raise TableError(f"{path.with_suffix('.npy')}: the table's quantities are missing") from None
        except (OSError, ValueError, zipfile.BadZipFile, EOFError) as error:
            raise TableError(f"{path}: the table is garbled ({error})") from None
        is_switch = kind == "switch"
        needed = (*AXES, *QUANTITIES) if not is_switch else \
            ("width", *(f"{part}_{drive:g}" for drive in SWITCH_DRIVES
                        for part in ("node", "nfet", "pfet", *SWITCH_CAPACITANCES)))
        if missing := [key for key in needed if key not in data]:
            raise TableError(f"{path}: the table has no {', '.join(missing)}")
        if not is_switch:
            shape = tuple(len(data[axis]) for axis in AXES)
            if bad := [key for key in QUANTITIES if data[key].shape != shape]:
                raise TableError(f"{path}: {', '.join(bad)} do not have the shape {shape} of the axes")
        return data

    def _resample(self, kind, corner, temperature, indices):
        """The gm/ID branch of one swept curve, walked from the top of the VGS sweep down to the gm/ID peak and
        resampled onto GM_ID_GRID.

        Each point kept has a higher gm/ID than all kept before it. Where the curve folds back over more than
        FOLD points, every gm/ID that the folded stretch takes is left out, and a query inside it fails.
        """
        key = (kind, corner, temperature, indices)
        if key not in self._resampled:
            data = self.table(kind, corner, temperature)
            curve = {name: np.array(data[name][indices], dtype=float) for name in QUANTITIES}
            gm_id = curve["gm_id"]
            def where():
                return f"{kind} at {corner}, {temperature:g} C, " + ", ".join(
                    f"{axis} {data[axis][index]:g}" for axis, index in zip(AXES, indices))

            # Below a pA per um the current is leakage, whose gm/ID means nothing.
            usable = np.isfinite(gm_id) & (gm_id > 0) & (curve["id_w"] > LEAKAGE)
            if not usable.any():
                raise TableError(f"{where()} holds no gm/ID")
            peak = int(np.argmax(np.where(usable, gm_id, -np.inf)))
            # from the top of the sweep down to the peak, each point above every point before it
            downward = np.where(usable, gm_id, -np.inf)[peak:][::-1]
            before = np.concatenate(([-np.inf], np.maximum.accumulate(downward)[:-1]))
            kept = (gm_id.size - 1 - np.flatnonzero(downward > before)).tolist()
            folds = []
            for later, index in zip(kept, kept[1:]):
                if later - index > FOLD:
                    skipped = gm_id[index + 1:later][usable[index + 1:later]]
                    folds.append((skipped.min(initial=gm_id[later]), gm_id[index]))
            if len(kept) < 3:
                raise TableError(f"{where()} has no gm/ID branch")
            branch = np.array(kept)
            x = gm_id[branch]
            columns = []
            for name in ORDER:
                series = (data["vgs"] if name == "vgs" else curve[name])[branch].astype(float)
                with np.errstate(divide="ignore", invalid="ignore"):
                    columns.append(series if name in LINEAR else np.log(series))
            inside = (GM_ID_GRID >= x[0] - 1e-9) & (GM_ID_GRID <= x[-1] + 1e-9)
            for below, above in folds:
                inside &= ~((GM_ID_GRID > below) & (GM_ID_GRID < above))
            values = np.full((len(ORDER), GM_ID_GRID.size), np.nan)
            values[:, inside] = pchip(x, np.array(columns), np.clip(GM_ID_GRID[inside], x[0], x[-1]))
            self._resampled[key] = values
        return self._resampled[key]

    def _stencil(self, device, corner, temperature, length, vds, vsb, finger):
        """(temperature, weight, indices) of the grid points around a query."""
        if device not in DEVICES:
            raise RangeError("device", f"{device} is not one of {', '.join(DEVICES)}")
        if corner not in CORNERS:
            raise RangeError("corner", f"{corner} is not one of {', '.join(CORNERS)}")
        if not any(low - 1e-9 <= finger <= high + 1e-9 for low, high in FINGER_SPANS):
            spans = ", ".join(f"{low:g} to {high:g}" if high > low else f"{low:g}" for low, high in FINGER_SPANS)
            raise RangeError("finger", f"{finger:g} um lies outside the finger widths that the tables hold ({spans} um)")
        temperatures = _bracket(TEMPERATURES, temperature, "temperature")
        first = self._axes(device, corner, TEMPERATURES[temperatures[0][0]])
        axes = [_bracket(first["finger"], finger, "finger", "inverse"),
                _bracket(first["length"], length, "length", "log", points=4, breaks=BIN_LENGTHS),
                _bracket(first["vds"], vds, "vds", points=4),
                _bracket(first["vsb"], vsb, "vsb")]
        return [(TEMPERATURES[hot], share * math.prod(part[1] for part in parts), tuple(part[0] for part in parts))
                for (hot, share), *parts in itertools.product(temperatures, *axes)]

    def _axes(self, kind, corner, temperature):
        key = ("axes", kind, corner, float(temperature))
        if key not in self._tables:
            data = self.table(kind, corner, temperature)
            self._tables[key] = {axis: tuple(float(one) for one in data[axis]) for axis in AXES}
        return self._tables[key]

    def curve(self, device, corner, temperature, length, vds, vsb, finger=FINGERS[1]):
        """The interpolated curve of every quantity against gm/ID at these conditions."""
        key = (device, corner, float(temperature), round(length, 6), round(vds, 6), round(vsb, 6), round(finger, 6))
        if key not in self._curves:
            points = self._stencil(device, corner, temperature, length, vds, vsb, finger)
            values = sum(weight * self._resample(device, corner, hot, indices) for hot, weight, indices in points)
            where = (f"{device} at {corner}, {temperature:g} C, W/nf = {finger:g} um, L = {length:g} um, "
                     f"VDS = {vds:g} V, VSB = {vsb:g} V")
            self._curves[key] = Curve(values, where)
        return self._curves[key]

    def gm_id_range(self, device, corner, temperature, length, vds, vsb, finger=FINGERS[1]):
        """The lowest and highest gm/ID that a lookup at these conditions takes."""
        curve = self.curve(device, corner, temperature, length, vds, vsb, finger)
        return curve.low, curve.high

    def lookup(self, device, corner, temperature, length, vds, vsb, gm_id, finger=FINGERS[1]):
        """ID/W, gds/ID, gmb/ID, cgg/W, cdd/W, VTH, VGS and the gate noise per unit area at gm/ID, as magnitudes."""
        return self.curve(device, corner, temperature, length, vds, vsb, finger).at_gm_id(gm_id)

    def worst(self, quantity, device, length, vds, vsb, gm_id, sense=None, corners=CORNERS, temperatures=TEMPERATURES,
              finger=FINGERS[1]):
        """(corner, temperature, value) at which the quantity is worst, by sense or by its default sense."""
        if quantity not in WORST:
            raise KeyError(f"no quantity {quantity}; the quantities are {', '.join(WORST)}")
        values = {(corner, temperature): getattr(self.lookup(device, corner, temperature, length, vds, vsb, gm_id, finger),
                                                 quantity)
                  for corner in corners for temperature in temperatures}
        (corner, temperature), value = pick_worst(values, sense or WORST[quantity])
        return corner, temperature, value

    def switch(self, corner, temperature, drive, node, width):
        """On-conductance per um of width, in S/um, of the nfet, the pfet and the transmission gate of one finger
        width in um at a node voltage, interpolated in log width between the swept fingers."""
        found = self._switch(corner, temperature, drive, node, width, ("nfet", "pfet"))
        return {**found, "transmission_gate": found["nfet"] + found["pfet"]}

    def switch_capacitance(self, corner, temperature, drive, node, width):
        """Capacitance per um of width, in F/um, that an nfet or a pfet switch of one finger width in um, with both
        diffusions its own, puts on a node at a voltage: closed (nfet_closed, pfet_closed) with both ends on the node,
        and open (nfet_open, pfet_open) with one end on it."""
        return self._switch(corner, temperature, drive, node, width, SWITCH_CAPACITANCES)

    def _switch(self, corner, temperature, drive, node, width, kinds):
        if corner not in CORNERS:
            raise RangeError("corner", f"{corner} is not one of {', '.join(CORNERS)}")
        if not any(abs(drive - one) < 1e-9 for one in SWITCH_DRIVES):
            raise RangeError("drive", f"{drive:g} V is not a swept gate drive ({', '.join(f'{one:g}' for one in SWITCH_DRIVES)})")
        found = dict.fromkeys(kinds, 0.0)
        for hot, share in _bracket(TEMPERATURES, temperature, "temperature"):
            data = self.table("switch", corner, TEMPERATURES[hot])
            nodes, widths = data[f"node_{drive:g}"], data["width"]
            if not nodes[0] - 1e-9 <= node <= nodes[-1] + 1e-9:
                raise RangeError("node", f"{node:g} V lies outside 0 to {drive:g} V")
            if not widths[0] - 1e-9 <= width <= widths[-1] + 1e-9:
                raise RangeError("width", f"a switch finger of {width:g} um lies outside {widths[0]:g} to "
                                          f"{widths[-1]:g} um")
            for kind in found:
                at_nodes = [np.interp(node, nodes, row) for row in data[f"{kind}_{drive:g}"]]
                found[kind] += share * float(np.interp(math.log(width), np.log(widths), at_nodes))
        return found


def pchip(x, y, query):
    """The monotone cubic of Fritsch and Carlson through (x, y[k]) for every row k, at the query points, with the
    end slopes of SciPy's PchipInterpolator."""
    step = np.diff(x)
    slope = np.diff(y, axis=1) / step
    derivative = np.zeros_like(y)
    left, right = slope[:, :-1], slope[:, 1:]
    first, second = 2 * step[1:] + step[:-1], step[1:] + 2 * step[:-1]
    same = (np.sign(left) * np.sign(right)) > 0
    with np.errstate(divide="ignore", invalid="ignore"):
        mean = (first + second) / (first / left + second / right)
    derivative[:, 1:-1] = np.where(same, mean, 0.0)
    for end, (near, far, width, other) in ((0, (slope[:, 0], slope[:, 1], step[0], step[1])),
                                           (-1, (slope[:, -1], slope[:, -2], step[-1], step[-2]))):
        value = ((2 * width + other) * near - width * far) / (width + other)
        value = np.where(np.sign(value) != np.sign(near), 0.0, value)
        value = np.where((np.sign(near) != np.sign(far)) & (np.abs(value) > 3 * np.abs(near)), 3 * near, value)
        derivative[:, end] = value
    index = np.clip(np.searchsorted(x, query, side="right") - 1, 0, x.size - 2)
    width = step[index]
    share = (query - x[index]) / width
    y0, y1 = y[:, index], y[:, index + 1]
    d0, d1 = derivative[:, index] * width, derivative[:, index + 1] * width
    share2, share3 = share * share, share * share * share
    return ((2 * share3 - 3 * share2 + 1) * y0 + (share3 - 2 * share2 + share) * d0 + (-2 * share3 + 3 * share2) * y1
            + (share3 - share2) * d1)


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


def lookup(device, corner, temperature, length, vds, vsb, gm_id, finger=FINGERS[1], folder="build/tables"):
    tables = _OPENED.setdefault(Path(folder).resolve(), Tables(folder))
    return tables.lookup(device, corner, temperature, length, vds, vsb, gm_id, finger)
