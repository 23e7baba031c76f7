import csv
import math
import os
import re
import sys
from pathlib import Path

QUANTITIES = {"gm_us": "gm_error_pct", "gbw_mhz": "gbw_error_pct", "supply_ua": "current_error_pct"}
SHIFTS = ("0", "1", "-1")
MEASURED = re.compile(r"^measured\s+(\S+)\s+(\w+)\s*=\s*(\S+)\s*$")


class PredictError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PredictError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PredictError(f"{where}: {text!r} is not a finite number")
    return value


def read_predictions(path):
    """The rows of predictions.csv by process, supply and temperature."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PredictError(f"{path}: {error.strerror}") from None
    rows = list(csv.DictReader(text.splitlines()))
    if not rows:
        raise PredictError(f"{path}: no prediction rows")
    needed = {"process", "vdd", "temp", *QUANTITIES}
    missing = needed - set(rows[0])
    if missing:
        raise PredictError(f"{path}: no column {', '.join(sorted(missing))}")
    table = {}
    for line, row in enumerate(rows, start=2):
        where = f"{path}, line {line}"
        if None in row or any(row[key] in (None, "") for key in needed):
            raise PredictError(f"{where}: a field is missing or there are too many")
        key = (row["process"], number(row["vdd"], where), number(row["temp"], where))
        if key in table:
            raise PredictError(f"{where}: a second row for {key}")
        table[key] = {name: number(row[name], where) for name in QUANTITIES}
    return table


def prediction_at(table, process, vdd, temp):
    for (row_process, row_vdd, row_temp), values in table.items():
        if row_process == process and math.isclose(row_vdd, vdd, abs_tol=1e-6) and \
                math.isclose(row_temp, temp, abs_tol=1e-6):
            return values
    raise PredictError(f"no prediction for {process}, {vdd} V, {temp} C")


def read_measured(path):
    """The figures that the deck echoes for each shift of the input common mode."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PredictError(f"{path}: {error.strerror}") from None
    runs = {}
    for line in text.splitlines():
        found = MEASURED.match(line.strip())
        if found:
            shift, name, value = found.groups()
            if name not in QUANTITIES:
                raise PredictError(f"{path}: unknown figure {name}")
            runs.setdefault(shift, {})[name] = number(value, f"{path}, {name}")
    missing = [f"{name} at shift {shift}" for shift in SHIFTS for name in QUANTITIES
               if name not in runs.get(shift, {})]
    if missing:
        raise PredictError(f"{path}: nothing measured for {', '.join(missing)}")
    return [runs[shift] for shift in SHIFTS]


def error_pct(predicted, simulated):
    if simulated <= 0:
        raise PredictError(f"a simulated figure of {simulated} can't be compared")
    return abs(predicted - simulated) / simulated * 100


def worst_errors(predicted, runs):
    """The largest absolute error of each figure over the runs."""
    return {error: max(error_pct(predicted[name], run[name]) for run in runs)
            for name, error in QUANTITIES.items()}


def main(environment=os.environ, predictions="build/predictions.csv"):
    try:
        keys = ("SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR")
        missing = [key for key in keys if not environment.get(key)]
        if missing:
            raise PredictError(f"{', '.join(missing)} not set")
        predicted = prediction_at(read_predictions(predictions), environment["SIGNOFF_PROCESS"],
                                  number(environment["SIGNOFF_VDD"], "SIGNOFF_VDD"),
                                  number(environment["SIGNOFF_TEMP"], "SIGNOFF_TEMP"))
        runs = read_measured(Path(environment["SIGNOFF_DIR"]) / "run.log")
    except PredictError as error:
        print(f"predict: {error}", file=sys.stderr)
        return 1
    for name, value in worst_errors(predicted, runs).items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
