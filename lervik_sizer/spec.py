import dataclasses
import tomllib
from pathlib import Path

from .units import UnitError, parse


class SpecificationError(ValueError):
    def __init__(self, key, message):
        super().__init__(f"{key}: {message}")
        self.key = key


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    minimum: float | None = None
    maximum: float | None = None
    stretch: bool = False
    samples: int = 0


@dataclasses.dataclass(frozen=True)
class Specification:
    block: str
    vdd: tuple[float, float]
    vdd_nominal: float
    temperature: tuple[float, float]
    temperature_nominal: float
    noise_temperature: float
    cload: float
    wiring: float
    vcm_fraction: float
    vcmi: float
    ibias: float
    clock: float
    phase: float
    non_overlap: float
    early_edge: float
    cx_nominal: float
    cx_range: tuple[float, float]
    feedback_use: float
    oversampling: int
    snr_db: float
    quantization_margin_db: float
    current_limit: float
    rows: tuple[Row, ...]

    def row(self, name):
        return next(row for row in self.rows if row.name == name)


# (section, key): (field, unit, lowest, highest, count); count 2 is a [low, high] pair, and unit None an integer.
FIELDS = {
    ("supply", "vdd"): ("vdd", "V", 0.5, 5.0, 2),
    ("supply", "nominal"): ("vdd_nominal", "V", 0.5, 5.0, 1),
    ("temperature", "range"): ("temperature", "C", -273.15, 300.0, 2),
    ("temperature", "nominal"): ("temperature_nominal", "C", -273.15, 300.0, 1),
    ("temperature", "noise"): ("noise_temperature", "C", -273.15, 300.0, 1),
    ("load", "cload"): ("cload", "F", 1e-15, 1e-9, 1),
    ("load", "wiring"): ("wiring", "F", 0.0, 1e-9, 1),
    ("levels", "vcm_fraction"): ("vcm_fraction", "%", 0.0, 100.0, 1),
    ("levels", "vcmi"): ("vcmi", "V", 0.0, 5.0, 1),
    ("levels", "ibias"): ("ibias", "A", 1e-9, 1e-3, 1),
    ("clock", "frequency"): ("clock", "Hz", 1.0, 1e9, 1),
    ("clock", "phase"): ("phase", "s", 1e-12, 1.0, 1),
    ("clock", "non_overlap"): ("non_overlap", "s", 1e-12, 1.0, 1),
    ("clock", "early_edge"): ("early_edge", "s", 1e-12, 1.0, 1),
    ("sensor", "cx_nominal"): ("cx_nominal", "F", 1e-15, 1e-9, 1),
    ("sensor", "cx_range"): ("cx_range", "F", 1e-15, 1e-9, 2),
    ("sensor", "feedback_use"): ("feedback_use", "%", 1.0, 100.0, 1),
    ("sensor", "oversampling"): ("oversampling", None, 2, 1 << 20, 1),
    ("noise", "snr"): ("snr_db", "dB", 0.0, 200.0, 1),
    ("noise", "quantization_margin"): ("quantization_margin_db", "dB", 0.0, 100.0, 1),
    ("current", "sizing_limit"): ("current_limit", "A", 1e-9, 1.0, 1),
}

# The figure's suffix fixes the unit of a row's bounds, and the range in which a bound is physical.
ROW_UNITS = {
    "_db": ("dB", -300.0, 300.0),
    "_mhz": ("Hz", 0.0, 1e12),
    "_deg": ("deg", -360.0, 360.0),
    "_ns": ("s", 0.0, 1.0),
    "_vpp": ("Vpp", 0.0, 10.0),
    "_ua": ("A", 0.0, 1.0),
    "_nv": ("nV/rtHz", 0.0, 1e6),
    "_mv": ("V", -10.0, 10.0),
    "_pct": ("%", 0.0, 1000.0),
    "_um2": ("um2", 0.0, 1e9),
}
ROW_KEYS = {"figure", "min", "max", "stretch", "samples"}


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpecificationError(str(path), f"can't be read ({error.strerror or error})") from None
    try:
        document = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecificationError(str(path), f"is not valid TOML ({error})") from None
    return from_document(document)


def from_document(document):
    values = {"block": _block(document)}
    sections = {section for section, _ in FIELDS}
    for name in document:
        if name not in sections | {"block", "rows"}:
            raise SpecificationError(name, "is not a key of the specification")
    for name in sections:
        section = document.get(name)
        if section is None:
            raise SpecificationError(name, "is missing")
        if not isinstance(section, dict):
            raise SpecificationError(name, "must be a table")
        known = {key for part, key in FIELDS if part == name}
        for key in section:
            if key not in known:
                raise SpecificationError(f"{name}.{key}", "is not a key of the specification")
    for (name, key), (field, unit, lowest, highest, count) in FIELDS.items():
        if key not in document[name]:
            raise SpecificationError(f"{name}.{key}", "is missing")
        values[field] = _quantity(f"{name}.{key}", document[name][key], unit, lowest, highest, count)
    values["vcm_fraction"] /= 100.0
    values["feedback_use"] /= 100.0
    values["rows"] = _rows(document.get("rows"))
    specification = Specification(**values)
    _consistent(specification)
    return specification


def _block(document):
    block = document.get("block")
    if block is None:
        raise SpecificationError("block", "is missing")
    if not isinstance(block, str) or not block.isidentifier():
        raise SpecificationError("block", f"must be a cell name, got {block!r}")
    return block


def _quantity(key, value, unit, lowest, highest, count):
    if count == 2:
        if not isinstance(value, list) or len(value) != 2:
            raise SpecificationError(key, f"must be a pair [low, high], got {value!r}")
        pair = tuple(_quantity(key, one, unit, lowest, highest, 1) for one in value)
        if pair[0] >= pair[1]:
            raise SpecificationError(key, f"its low end {value[0]!r} is not below its high end {value[1]!r}")
        return pair
    if unit is None:
        if isinstance(value, bool) or not isinstance(value, int):
            raise SpecificationError(key, f"must be a whole number, got {value!r}")
        number = value
    else:
        try:
            number = parse(value, unit)
        except UnitError as error:
            raise SpecificationError(key, str(error)) from None
    if not lowest <= number <= highest:
        raise SpecificationError(key, f"{value!r} is outside its physical range")
    return number


def _rows(table):
    if table is None:
        raise SpecificationError("rows", "is missing")
    if not isinstance(table, dict) or not table:
        raise SpecificationError("rows", "must be a table of rows")
    rows = []
    for name, entry in table.items():
        key = f"rows.{name}"
        if not isinstance(entry, dict):
            raise SpecificationError(key, "must be a table")
        for part in entry:
            if part not in ROW_KEYS:
                raise SpecificationError(f"{key}.{part}", "is not a key of a row")
        figure = entry.get("figure")
        if not isinstance(figure, str) or "." not in figure:
            raise SpecificationError(f"{key}.figure", f"must name BENCH.FIGURE, got {figure!r}")
        suffix = next((end for end in ROW_UNITS if figure.endswith(end)), None)
        if suffix is None:
            raise SpecificationError(f"{key}.figure", f"{figure!r} ends in no known unit ({', '.join(ROW_UNITS)})")
        unit, lowest, highest = ROW_UNITS[suffix]
        bounds = {part: _quantity(f"{key}.{part}", entry[part], unit, lowest, highest, 1) for part in ("min", "max") if part in entry}
        if not bounds:
            raise SpecificationError(key, "has neither min nor max")
        if len(bounds) == 2 and bounds["min"] >= bounds["max"]:
            raise SpecificationError(key, "its min is not below its max")
        stretch = entry.get("stretch", False)
        if not isinstance(stretch, bool):
            raise SpecificationError(f"{key}.stretch", f"must be true or false, got {stretch!r}")
        samples = entry.get("samples", 0)
        if isinstance(samples, bool) or not isinstance(samples, int) or not 0 <= samples <= 10000:
            raise SpecificationError(f"{key}.samples", f"must be a count from 0 to 10000, got {samples!r}")
        rows.append(Row(name, figure, unit, bounds.get("min"), bounds.get("max"), stretch, samples))
    return tuple(rows)


def _consistent(specification):
    low, high = specification.vdd
    if not low <= specification.vdd_nominal <= high:
        raise SpecificationError("supply.nominal", "lies outside supply.vdd")
    cold, hot = specification.temperature
    if not cold <= specification.temperature_nominal <= hot:
        raise SpecificationError("temperature.nominal", "lies outside temperature.range")
    if not cold <= specification.noise_temperature <= hot:
        raise SpecificationError("temperature.noise", "lies outside temperature.range")
    small, large = specification.cx_range
    if not small <= specification.cx_nominal <= large:
        raise SpecificationError("sensor.cx_nominal", "lies outside sensor.cx_range")
    if 2 * (specification.phase + specification.non_overlap) > 1 / specification.clock:
        raise SpecificationError("clock.phase", "two phases and their non-overlap do not fit in one clock period")
    if specification.early_edge >= specification.non_overlap + specification.phase:
        raise SpecificationError("clock.early_edge", "is longer than a phase")
    if specification.vcmi >= low:
        raise SpecificationError("levels.vcmi", "is not below the lowest supply")
