import math
import os
import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^onoise\.m\.(\S+?)\.m\w+\s*=\s*(\S+)\s*$")
TOTAL = re.compile(r"^onoise_spectrum\s*=\s*(\S+)\s*$")
SHOWN = 6


class ContributionsError(Exception):
    pass


def group(instance):
    """The device group of an instance path: its repeated units and the two sides of the OTA taken together."""
    *path, name = instance.split(".")
    name = re.sub(r"\d+$", "", name)
    name = re.sub(r"_[pn]{1,2}$", "", name)
    return ".".join([*path, name])


def read_contributions(path):
    """The output noise density of each device, and the total, from the deck's 'print all' at one frequency."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ContributionsError(f"{path}: {error.strerror}") from None
    devices, total = {}, None
    for line in text.splitlines():
        if found := DEVICE.match(line.strip()):
            devices[found[1]] = value(found[2], path)
        elif found := TOTAL.match(line.strip()):
            total = value(found[1], path)
    if total is None or total <= 0:
        raise ContributionsError(f"{path}: no total output noise")
    if not devices:
        raise ContributionsError(f"{path}: no device contributions")
    return devices, total


def value(text, path):
    try:
        number = float(text)
    except ValueError:
        raise ContributionsError(f"{path}: {text!r} is not a number") from None
    if not math.isfinite(number) or number < 0:
        raise ContributionsError(f"{path}: {text!r} is not a noise density")
    return number


def shares(devices, total):
    """Each group's share of the output noise power, largest first."""
    power = {}
    for instance, density in devices.items():
        power[group(instance)] = power.get(group(instance), 0.0) + density ** 2
    return sorted(((name, part / total ** 2) for name, part in power.items()), key=lambda one: (-one[1], one[0]))


def main(environment=os.environ):
    try:
        if not environment.get("SIGNOFF_DIR"):
            raise ContributionsError("SIGNOFF_DIR not set")
        ranked = shares(*read_contributions(Path(environment["SIGNOFF_DIR"]) / "contributions.txt"))
    except ContributionsError as error:
        print(f"noise contributors: {error}", file=sys.stderr)
        return 1
    for name, share in ranked[:SHOWN]:
        print(f"noise contributor {name}: {100 * share:.1f} % of the output noise power at 100 kHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
