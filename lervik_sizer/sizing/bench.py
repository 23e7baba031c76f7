import statistics
import sys
import time
from pathlib import Path

from .. import limits, spec
from ..tables.lookup import Tables
from .ota import Sizer

RUNS = 5


def main(folder="build/tables", runs=RUNS):
    """Sizes the OTA several times, each from freshly opened tables, and prints the median wall time."""
    specification = spec.load("specs/first_integrator.toml")
    rows = limits.load()
    times = []
    for _ in range(runs):
        start = time.perf_counter()
        Sizer(specification, rows, Tables(folder)).size()
        times.append(time.perf_counter() - start)
    print("sizing runs: " + ", ".join(f"{one:.2f} s" for one in times))
    print(f"sizing median: {statistics.median(times):.2f} s over {runs} runs")


if __name__ == "__main__":
    main(*(sys.argv[1:2] or ["build/tables"]))
