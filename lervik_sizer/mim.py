import functools
import math
import os
import re
from pathlib import Path

from .sizes import GRID_NM

DEVICE = "cap_mim_m3_1"

# The kit's library section that loads each capacitance corner with typical transistors.
SECTIONS = {"typical": "tt", "low": "ll", "high": "hh"}

# The kit's cap_mim_m3_1 evaluates ca (w + dw) (l + dw) from the capacitor parameters that its library section
# includes. The camimc and cpmimc of the rescap files and the metal 3 offsets are not read by that model, so they
# are not used here. The form is checked in the model file, so a kit that changes it stops this module.
MODEL_FORM = ("wc={w+sw_cap_mim_dw*1e6}", "lc={l+sw_cap_mim_dw*1e6}", "carea={sw_cap_mim_ca*wc*lc")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MimError(RuntimeError):
    pass


def _combined():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MimError("PDK_ROOT is not set, so the kit's capacitor model can't be found")
    return Path(root, "sky130A", "libs.tech", "combined")


def _read(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MimError(f"the kit file {path} is missing") from None


def _find(pattern, text, what, path):
    found = re.search(pattern, text, re.M | re.S)
    if not found:
        raise MimError(f"{path} holds no {what}")
    return found


def _parameter(text, name, corner_factor, path):
    # each parameter is written as nominal + corner_factor * offset, with a Monte Carlo term that is zero here
    found = _find(rf"^\.param\s+{name}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}", text,
                  name, path)
    return float(found[1]) + corner_factor * float(found[2])


@functools.lru_cache(maxsize=None)
def _model(combined, corner):
    """Area capacitance in F/um2 and width offset in um of the kit's MiM model at one capacitance corner."""
    if corner not in SECTIONS:
        raise MimError(f"no capacitance corner {corner}; the corners are {', '.join(SECTIONS)}")
    models = combined / "continuous" / "models_capacitors.spice"
    subcircuit = _find(rf"^\.subckt\s+sky130_fd_pr__{DEVICE}\b(.*?)^\.ends", _read(models),
                       f"subcircuit sky130_fd_pr__{DEVICE}", models)[1]
    packed = re.sub(r"\s+", "", subcircuit)
    if not all(term in packed for term in MODEL_FORM):
        raise MimError(f"the model of sky130_fd_pr__{DEVICE} in {models} is no longer ca (w + dw) (l + dw)")

    library = combined / "sky130.lib.spice"
    section_name = SECTIONS[corner]
    section = _find(rf"^\.lib\s+{section_name}\s*$(.*?)^\.endl\s+{section_name}\b", _read(library),
                    f"section {section_name}", library)[1]
    corner_factor = float(_find(rf"^\.param\s+corner_factor\s*=\s*({NUMBER})", section,
                                f"corner_factor in section {section_name}", library)[1])
    name = _find(r"^\.include\s+(continuous/parameters_cap_\w+\.spice)", section,
                 f"capacitor parameters in section {section_name}", library)[1]
    parameters = combined / name
    text = _read(parameters)
    area = _parameter(text, "sw_cap_mim_ca", corner_factor, parameters)
    offset = _parameter(text, "sw_cap_mim_dw", corner_factor, parameters) * 1e6
    return area, offset


def capacitance(width, length, corner="typical"):
    """Capacitance in F of one MiM unit of width and length in um at a capacitance corner of the kit."""
    area, offset = _model(_combined(), corner)
    return area * (width + offset) * (length + offset)


def spread(width, length, corner):
    """Ratio of the capacitance of one MiM unit of width and length in um at a capacitance corner to its typical
    capacitance, from the kit's area and edge terms at that size."""
    return capacitance(width, length, corner) / capacitance(width, length, "typical")


def square_side(target):
    """Side in um of the square unit on the grid whose typical capacitance is nearest to the target in F."""
    area, offset = _model(_combined(), "typical")
    side = math.sqrt(target / area) - offset
    if side <= 0:
        raise MimError(f"a capacitance of {target:g} F is below the smallest MiM unit")
    low = math.floor(side * 1000 / GRID_NM) * GRID_NM
    sides = [one / 1000 for one in (low, low + GRID_NM) if one > 0]
    return min(sides, key=lambda one: abs(capacitance(one, one) - target))
