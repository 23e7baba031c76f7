import math
import re

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6, "G": 1e9}

# Units that take no SI prefix, because a prefix would read as part of the name.
BARE = {"C", "dB", "deg", "%", "Vpp", "nV/rtHz", "um", "um2"}

_QUANTITY = re.compile(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(\S+)\s*")


class UnitError(ValueError):
    pass


def parse(text, unit):
    """The value of a string such as '2 pF' in the base unit, or UnitError."""
    if not isinstance(text, str):
        raise UnitError(f"expected a quantity in {unit} written as a string, such as '1 {unit}', got {text!r}")
    match = _QUANTITY.fullmatch(text)
    if not match:
        raise UnitError(f"{text!r} is not a number followed by a unit")
    number, written = float(match[1]), match[2]
    if unit in BARE:
        if written != unit:
            raise UnitError(f"{text!r} is not in {unit}")
        return number
    prefix = written[: -len(unit)] if written.endswith(unit) else None
    if prefix is None or prefix not in PREFIXES:
        raise UnitError(f"{text!r} is not in {unit}")
    value = number * PREFIXES[prefix]
    if not math.isfinite(value):
        raise UnitError(f"{text!r} is not a finite value")
    return value
