import dataclasses
import math
import types

from .spec import SpecificationError, read_toml

# The factor from the unit that a bench prints to the SI unit that the sizer works in.
SCALES = {
    "MHz": 1e6,
    "uA": 1e-6,
    "ns": 1e-9,
    "mV": 1e-3,
    "nV/rtHz": 1e-9,
    "dB": 1.0,
    "deg": 1.0,
    "%": 1.0,
    "Vpp": 1.0,
    "um2": 1.0,
}
STATISTICS = {"mean", "sigma", "sigma/mean", "3sigma"}
KEYS = {"name", "about", "figure", "cell", "unit", "min", "max", "stretch", "at", "corners", "reason", "samples",
        "statistic", "out_of_reach"}


class LimitsError(SpecificationError):
    """An error in the limits, the part of the specification that the sign-off holds the benches to."""


@dataclasses.dataclass(frozen=True)
class Limit:
    name: str
    figure: str
    cell: str | None
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool = False
    samples: int = 0
    statistic: str | None = None
    at: types.MappingProxyType = dataclasses.field(default_factory=lambda: types.MappingProxyType({}), hash=False)
    about: str | None = None
    corners: tuple[str, ...] | None = None
    reason: str | None = None
    out_of_reach: tuple = dataclasses.field(default=(), hash=False)

    def si(self, value):
        if self.unit not in SCALES:
            raise LimitsError(f"{self.name}.unit", f"{self.unit!r} is not a unit that a bench prints ({', '.join(SCALES)})")
        return value * SCALES[self.unit]


@dataclasses.dataclass(frozen=True)
class Limits:
    path: str
    rows: tuple[Limit, ...]

    def __getitem__(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise KeyError(f"{name!r} is not a row of {self.path}")

    def __contains__(self, name):
        return any(row.name == name for row in self.rows)

    def __iter__(self):
        return iter(self.rows)

    def __len__(self):
        return len(self.rows)

    @property
    def names(self):
        return tuple(row.name for row in self.rows)


def load(path="signoff/first_integrator.limits.toml"):
    return from_document(read_toml(path, LimitsError), str(path))


def from_document(document, path="limits"):
    entries = document.get("spec")
    if entries is None:
        raise LimitsError("spec", f"{path} holds no [[spec]] rows")
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise LimitsError("spec", "must be an array of [[spec]] tables")
    rows = []
    for index, entry in enumerate(entries):
        row = _row(index, entry)
        if row.name in {other.name for other in rows}:
            raise LimitsError(row.name, "is named by two [[spec]] rows")
        rows.append(row)
    return Limits(path, tuple(rows))


def _row(index, entry):
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise LimitsError(f"spec[{index}]", f"has no name, got {name!r}")
    for key in entry:
        if key not in KEYS:
            raise LimitsError(f"{name}.{key}", "is not a key of a [[spec]] row")
    figure = entry.get("figure")
    if not isinstance(figure, str) or "." not in figure:
        raise LimitsError(f"{name}.figure", f"must name BENCH.FIGURE, got {figure!r}")
    unit = entry.get("unit")
    if unit not in SCALES:
        raise LimitsError(f"{name}.unit", f"{unit!r} is not a unit that a bench prints ({', '.join(SCALES)})")
    bounds = {}
    for key in ("min", "max"):
        if key in entry:
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise LimitsError(f"{name}.{key}", f"must be a finite number, got {value!r}")
            bounds[key] = float(value)
    if not bounds:
        raise LimitsError(name, "has neither min nor max")
    if len(bounds) == 2 and bounds["min"] >= bounds["max"]:
        raise LimitsError(name, f"its min {bounds['min']:g} is not below its max {bounds['max']:g}")
    stretch = entry.get("stretch", False)
    if not isinstance(stretch, bool):
        raise LimitsError(f"{name}.stretch", f"must be true or false, got {stretch!r}")
    samples = entry.get("samples", 0)
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
        raise LimitsError(f"{name}.samples", f"must be a count of zero or more, got {samples!r}")
    statistic = entry.get("statistic")
    if statistic is not None and statistic not in STATISTICS:
        raise LimitsError(f"{name}.statistic", f"must be one of {', '.join(sorted(STATISTICS))}, got {statistic!r}")
    at = entry.get("at", {})
    if not isinstance(at, dict):
        raise LimitsError(f"{name}.at", f"must be a table, got {at!r}")
    corners = entry.get("corners")
    if corners is not None and (not isinstance(corners, list) or not all(isinstance(one, str) for one in corners)):
        raise LimitsError(f"{name}.corners", f"must be a list of corner names, got {corners!r}")
    for key in ("cell", "about", "reason"):
        if key in entry and not isinstance(entry[key], str):
            raise LimitsError(f"{name}.{key}", f"must be a string, got {entry[key]!r}")
    out_of_reach = entry.get("out_of_reach", [])
    if not isinstance(out_of_reach, list):
        raise LimitsError(f"{name}.out_of_reach", f"must be a list of records, got {out_of_reach!r}")
    return Limit(name, figure, entry.get("cell"), unit, bounds.get("min"), bounds.get("max"), stretch, samples,
                 statistic, _frozen(at), entry.get("about"), None if corners is None else tuple(corners),
                 entry.get("reason"), _frozen(out_of_reach))


def _frozen(value):
    if isinstance(value, dict):
        return types.MappingProxyType({key: _frozen(one) for key, one in value.items()})
    if isinstance(value, list):
        return tuple(_frozen(one) for one in value)
    return value
