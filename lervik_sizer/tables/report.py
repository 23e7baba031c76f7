import random
import sys
import time

import numpy as np

from .lookup import Tables
from .sweep import CORNERS, SWITCH_DRIVES, TEMPERATURES

HEADROOM = dict(length=1.0, vds=0.4, vsb=0.0, gm_id=12.0)
PAIR = dict(length=0.5, vds=0.4, vsb=0.0, gm_id=15.0)


def headroom(tables):
    lines = ["| Device | Corner | Temperature | VGS at gm/ID 12, L = 1 um, VDS = 0.4 V, VSB = 0 |", "|---|---|---|---|"]
    for device in ("nfet_01v8", "pfet_01v8"):
        for temperature in TEMPERATURES:
            point = tables.lookup(device, "tt", temperature, **HEADROOM)
            lines.append(f"| {device} | tt | {temperature:g} C | {point.vgs:.3f} V |")
    return lines


def worst(tables):
    lines = ["| Device | Quantity at gm/ID 15, L = 0.5 um, VDS = 0.4 V, VSB = 0 | Worst corner | Value |", "|---|---|---|---|"]
    for device in ("nfet_01v8", "pfet_01v8"):
        for quantity, unit, scale in (("vgs", "V", 1.0), ("id_w", "uA/um", 1e6)):
            corner, temperature, value = tables.worst(quantity, device, **PAIR)
            lines.append(f"| {device} | {quantity} | {corner}, {temperature:g} C | {value * scale:.4g} {unit} |")
    return lines


def switches(tables):
    lines = ["| Drive | Weakest transmission gate | Finger | At node | Corner |", "|---|---|---|---|---|"]
    for drive in SWITCH_DRIVES:
        weakest = None
        for corner in CORNERS:
            for temperature in TEMPERATURES:
                data = tables.table("switch", corner, temperature)
                conductance = data[f"nfet_{drive:g}"] + data[f"pfet_{drive:g}"]
                finger, index = np.unravel_index(int(np.argmin(conductance)), conductance.shape)
                found = (conductance[finger, index], data["width"][finger], data[f"node_{drive:g}"][index], corner,
                         temperature)
                weakest = min(weakest or found, found)
        value, finger, node, corner, temperature = weakest
        lines.append(f"| {drive:g} V | {value * 1e6:.3g} uS/um | {finger:g} um | {node:.2f} V | "
                     f"{corner}, {temperature:g} C |")
    return lines


def speed(tables, count=2000):
    chooser = random.Random(1)
    queries = [dict(device="nfet_01v8", corner="tt", temperature=27.0, length=chooser.uniform(0.2, 7.0),
                    vds=chooser.uniform(0.1, 0.9), vsb=chooser.uniform(0.0, 0.4), gm_id=chooser.uniform(8.0, 14.0))
               for _ in range(count)]
    for query in queries[:50]:
        tables.lookup(**query)
    start = time.perf_counter()
    for query in queries:
        tables.lookup(**query)
    random_rate = count / (time.perf_counter() - start)
    # a search asks one curve many times, which the lookup keeps once built
    curve = tables.curve("nfet_01v8", "tt", 27.0, 1.0, 0.4, 0.0)
    start = time.perf_counter()
    for query in queries:
        curve.at_gm_id(query["gm_id"])
    kept_rate = count / (time.perf_counter() - start)
    return [f"{random_rate:.0f} lookups per second over {count} random queries at tt, 27 C, each on a curve built for it",
            f"{kept_rate:.0f} lookups per second over {count} queries of one curve once it is built"]


def main(folder):
    tables = Tables(folder)
    for part in (headroom, worst, switches, speed):
        print("\n".join(part(tables)), end="\n\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/tables")
