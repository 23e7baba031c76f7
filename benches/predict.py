import csv
import math
import os
import re
import sys
from pathlib import Path

import harness
from harness import BenchError

QUANTITIES = {"gm_us": "gm_error_pct", "gbw_mhz": "gbw_error_pct", "supply_ua": "current_error_pct"}
SHIFTS = ("0", "1", "-1")
MEASURED = re.compile(r"^measured\s+(\S+)\s+(\w+)\s*=\s*(\S+)\s*$")


def read_predictions(path):
    """The rows of predictions.csv by process, supply and temperature."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    rows = list(csv.DictReader(text.splitlines()))
    if not rows:
        raise BenchError(f"{path}: no prediction rows")
    needed = {"process", "vdd", "temp", *QUANTITIES}
    missing = needed - set(rows[0])
    if missing:
        raise BenchError(f"{path}: no column {', '.join(sorted(missing))}")
    table = {}
    for line, row in enumerate(rows, start=2):
        where = f"{path}, line {line}"
        if None in row or any(row[key] in (None, "") for key in needed):
            raise BenchError(f"{where}: a field is missing or there are too many")
        key = (row["process"], harness.number(row["vdd"], where), harness.number(row["temp"], where))
        if key in table:
            raise BenchError(f"{where}: a second row for {key}")
        table[key] = {name: harness.number(row[name], where) for name in QUANTITIES}
    return table


def prediction_at(table, process, vdd, temp):
    for (row_process, row_vdd, row_temp), values in table.items():
        if row_process == process and math.isclose(row_vdd, vdd, abs_tol=1e-6) and \
                math.isclose(row_temp, temp, abs_tol=1e-6):
            return values
    raise BenchError(f"no prediction for {process}, {vdd} V, {temp} C")


def read_measured(path):
    """The figures that the deck echoes for each shift of the input common mode."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    runs = {}
    for line in text.splitlines():
        found = MEASURED.match(line.strip())
        if found:
            shift, name, value = found.groups()
            if name not in QUANTITIES:
                raise BenchError(f"{path}: unknown figure {name}")
            runs.setdefault(shift, {})[name] = harness.number(value, f"{path}, {name}")
    missing = [f"{name} at shift {shift}" for shift in SHIFTS for name in QUANTITIES
               if name not in runs.get(shift, {})]
    if missing:
        raise BenchError(f"{path}: nothing measured for {', '.join(missing)}")
    return [runs[shift] for shift in SHIFTS]


def error_pct(predicted, simulated):
    if simulated <= 0:
        raise BenchError(f"a simulated figure of {simulated} can't be compared")
    return abs(predicted - simulated) / simulated * 100


def worst_errors(predicted, runs):
    """The largest absolute error of each figure over the runs."""
    return {error: max(error_pct(predicted[name], run[name]) for run in runs)
            for name, error in QUANTITIES.items()}


def main(environment=os.environ, predictions="build/predictions.csv"):
    try:
        conditions = harness.settings(("process", "vdd", "temp"), environment)
        predicted = prediction_at(read_predictions(predictions), conditions["process"], conditions["vdd"],
                                  conditions["temp"])
        runs = read_measured(harness.folder(environment) / "run.log")
    except BenchError as error:
        print(f"predict: {error}", file=sys.stderr)
        return 1
    for name, value in worst_errors(predicted, runs).items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
