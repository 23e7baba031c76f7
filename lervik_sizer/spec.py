import dataclasses
import tomllib
from pathlib import Path

from .units import UnitError, parse


class SpecificationError(ValueError):
    def __init__(self, key, message):
        super().__init__(f"{key}: {message}")
        self.key = key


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
    fold_wiring: float
    top_wiring: float
    chop_wiring: float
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
    icmfb_residual: float
    bench_shift: float
    stray: tuple[float, float]
    capacitor_unit: float
    feedback_most: int
    dac_units: int
    icmfb_most: int
    input_parasitic: float
    vicm_rail: float
    settling_margin: float
    sample_time_constants: int
    transfer_time_constant: float
    cmfb_unit: float
    cmfb_cc: float
    cmfb_cr: float
    cmfb_controlled_length: float
    cmfb_time_constants: int
    chopper_drop: float
    chopper_pole_ratio: int
    settling_accuracy: float
    slewing: float
    switching: float
    ugf_margin: float
    gain_margin: float
    headroom_margin: float
    phase_margin_allowance: float
    icmfb_current: float
    icmfb_damping_margin: float
    icmfb_integrator_units: int
    icmfb_bias: float
    icmfb_amplifier: float
    icmfb_output_ratio: int
    drive_current: float
    clock_current: float
    bias_branch: float
    bias_voltage_branch: float
    cascode_current: float
    pair_current: tuple[float, float]


# (section, key): (field, unit, lowest, highest, count); count 2 is a [low, high] pair, and unit None an integer.
FIELDS = {
    ("supply", "vdd"): ("vdd", "V", 0.5, 5.0, 2),
    ("supply", "nominal"): ("vdd_nominal", "V", 0.5, 5.0, 1),
    ("temperature", "range"): ("temperature", "C", -273.15, 300.0, 2),
    ("temperature", "nominal"): ("temperature_nominal", "C", -273.15, 300.0, 1),
    ("temperature", "noise"): ("noise_temperature", "C", -273.15, 300.0, 1),
    ("load", "cload"): ("cload", "F", 1e-15, 1e-9, 1),
    ("load", "wiring"): ("wiring", "F", 0.0, 1e-9, 1),
    ("load", "fold_wiring"): ("fold_wiring", "F", 0.0, 1e-9, 1),
    ("load", "top_wiring"): ("top_wiring", "F", 0.0, 1e-9, 1),
    ("load", "chop_wiring"): ("chop_wiring", "F", 0.0, 1e-9, 1),
    ("levels", "vcm_fraction"): ("vcm_fraction", "%", 0.0, 100.0, 1),
    ("levels", "vcmi"): ("vcmi", "V", 0.0, 5.0, 1),
    ("levels", "ibias"): ("ibias", "A", 1e-9, 1e-3, 1),
    ("levels", "icmfb_residual"): ("icmfb_residual", "V", 0.0, 1.0, 1),
    ("levels", "bench_shift"): ("bench_shift", "V", 0.0, 1.0, 1),
    ("clock", "frequency"): ("clock", "Hz", 1.0, 1e9, 1),
    ("clock", "phase"): ("phase", "s", 1e-12, 1.0, 1),
    ("clock", "non_overlap"): ("non_overlap", "s", 1e-12, 1.0, 1),
    ("clock", "early_edge"): ("early_edge", "s", 1e-12, 1.0, 1),
    ("sensor", "cx_nominal"): ("cx_nominal", "F", 1e-15, 1e-9, 1),
    ("sensor", "cx_range"): ("cx_range", "F", 1e-15, 1e-9, 2),
    ("sensor", "feedback_use"): ("feedback_use", "%", 1.0, 100.0, 1),
    ("sensor", "oversampling"): ("oversampling", None, 2, 1 << 20, 1),
    ("sensor", "stray"): ("stray", "F", 0.0, 1e-9, 2),
    ("capacitors", "unit"): ("capacitor_unit", "F", 1e-15, 1e-9, 1),
    ("capacitors", "feedback_most"): ("feedback_most", None, 1, 1000, 1),
    ("capacitors", "dac"): ("dac_units", None, 1, 1000, 1),
    ("capacitors", "icmfb_most"): ("icmfb_most", None, 1, 1000, 1),
    ("capacitors", "input_parasitic"): ("input_parasitic", "F", 0.0, 1e-9, 1),
    ("capacitors", "vicm_rail"): ("vicm_rail", "V", 0.0, 5.0, 1),
    ("switches", "sample_time_constants"): ("sample_time_constants", None, 1, 1000, 1),
    ("switches", "transfer_time_constant"): ("transfer_time_constant", "s", 1e-12, 1.0, 1),
    ("cmfb", "unit"): ("cmfb_unit", "F", 1e-15, 1e-9, 1),
    ("cmfb", "cc"): ("cmfb_cc", "F", 1e-15, 1e-9, 1),
    ("cmfb", "cr"): ("cmfb_cr", "F", 1e-15, 1e-9, 1),
    ("cmfb", "controlled_length"): ("cmfb_controlled_length", "um", 0.15, 100.0, 1),
    ("cmfb", "time_constants"): ("cmfb_time_constants", None, 1, 100, 1),
    ("chopper", "drop"): ("chopper_drop", "V", 0.0, 1.0, 1),
    ("chopper", "input_pole"): ("chopper_pole_ratio", None, 1, 1000, 1),
    ("settling", "accuracy"): ("settling_accuracy", "%", 1e-6, 100.0, 1),
    ("settling", "slewing"): ("slewing", "s", 0.0, 1.0, 1),
    ("settling", "switching"): ("switching", "s", 0.0, 1.0, 1),
    ("margins", "ugf"): ("ugf_margin", "%", 0.0, 100.0, 1),
    ("margins", "settling"): ("settling_margin", "%", 0.0, 100.0, 1),
    ("margins", "gain"): ("gain_margin", "dB", 0.0, 100.0, 1),
    ("margins", "headroom"): ("headroom_margin", "V", 0.0, 1.0, 1),
    ("margins", "phase"): ("phase_margin_allowance", "deg", 0.0, 45.0, 1),
    ("noise", "snr"): ("snr_db", "dB", 0.0, 200.0, 1),
    ("noise", "quantization_margin"): ("quantization_margin_db", "dB", 0.0, 100.0, 1),
    ("current", "sizing_limit"): ("current_limit", "A", 1e-9, 1.0, 1),
    ("current", "icmfb"): ("icmfb_current", "A", 0.0, 1.0, 1),
    ("icmfb", "damping_margin"): ("icmfb_damping_margin", "%", 0.0, 1000.0, 1),
    ("icmfb", "integrator_units"): ("icmfb_integrator_units", None, 1, 100, 1),
    ("icmfb", "bias"): ("icmfb_bias", "A", 1e-9, 1e-3, 1),
    ("icmfb", "amplifier"): ("icmfb_amplifier", "A", 1e-9, 1e-3, 1),
    ("icmfb", "output_ratio"): ("icmfb_output_ratio", None, 1, 20, 1),
    ("current", "drive"): ("drive_current", "A", 0.0, 1.0, 1),
    ("current", "clock"): ("clock_current", "A", 0.0, 1.0, 1),
    ("current", "bias_branch"): ("bias_branch", "A", 1e-9, 1e-3, 1),
    ("current", "bias_voltage_branch"): ("bias_voltage_branch", "A", 1e-9, 1e-3, 1),
    ("current", "cascode"): ("cascode_current", "A", 1e-9, 1e-3, 1),
    ("current", "pair"): ("pair_current", "A", 1e-9, 1e-3, 2),
}
# written in % and held as fractions
PERCENT = ("vcm_fraction", "feedback_use", "settling_accuracy", "ugf_margin", "settling_margin", "icmfb_damping_margin")


def read_toml(path, error=SpecificationError):
    """The document of a TOML file, or the given error naming the file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as failure:
        raise error(str(path), f"can't be read ({failure.strerror or failure})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as failure:
        raise error(str(path), f"is not valid TOML ({failure})") from None


def load(path):
    return from_document(read_toml(path))


def from_document(document):
    values = {"block": _block(document)}
    sections = {section for section, _ in FIELDS}
    for name in document:
        if name not in sections | {"block"}:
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
    for field in PERCENT:
        values[field] /= 100.0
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
    for key, field, unit, unit_key in (("cmfb.cc", "cmfb_cc", "cmfb_unit", "cmfb.unit"),
                                       ("cmfb.cr", "cmfb_cr", "cmfb_unit", "cmfb.unit"),
                                       ("sensor.cx_nominal", "cx_nominal", "capacitor_unit", "capacitors.unit")):
        value, step = getattr(specification, field), getattr(specification, unit)
        if abs(value - round(value / step) * step) > 1e-6 * value:
            raise SpecificationError(key, f"is not a whole number of {unit_key}")
