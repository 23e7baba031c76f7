import math
import os
import re
from pathlib import Path

import numpy as np

# a parameter as ngspice's 'listing param' prints it
LISTED = re.compile(r"^\s*--->\s*(\S+)\s*=\s*(\S+)\s*$")
# the conditions of a run that only signoff knows, from its environment
CONDITIONS = {"process": "SIGNOFF_PROCESS", "temp": "SIGNOFF_TEMP", "corner": "SIGNOFF_CORNER"}
TEXT_CONDITIONS = ("process", "corner")


class BenchError(Exception):
    pass


def folder(environment=os.environ):
    """The run folder that signoff gives a post script."""
    if not environment.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR not set")
    return Path(environment["SIGNOFF_DIR"])


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: {text!r} is not a finite number")
    return value


def parameters(text, where="the run log"):
    """Every parameter of the deck as the deck's 'listing param' printed it, by name in lower case."""
    found = {}
    for line in text.splitlines():
        if "--->" not in line:
            continue
        match = LISTED.match(line)
        if not match:
            raise BenchError(f"{where}: {line.strip()!r} is not a parameter listing")
        found[match[1].lower()] = match[2]
    return found


def settings(names, environment=os.environ):
    """The settings of one run: process, temp and corner from signoff's environment, and every other name from the
    parameters that the deck listed in its run log. A name missing from either fails."""
    listed = None
    found = {}
    for name in names:
        if name in CONDITIONS:
            text = environment.get(CONDITIONS[name])
            if not text:
                raise BenchError(f"{CONDITIONS[name]} not set")
            found[name] = text if name in TEXT_CONDITIONS else number(text, CONDITIONS[name])
            continue
        if listed is None:
            log = folder(environment) / "run.log"
            try:
                listed = parameters(log.read_text(), log)
            except OSError as error:
                raise BenchError(f"{log}: {error.strerror}") from None
            if not listed:
                raise BenchError(f"{log} lists no parameters: the deck must run 'listing param'")
        if name.lower() not in listed:
            raise BenchError(f"the run log lists no parameter {name}")
        found[name] = number(listed[name.lower()], f"parameter {name}")
    return found


def read_traces(path, names):
    """The columns of a wrdata file with one time scale and vector names, by name without v(), as arrays. Each name
    given must be there, every field a finite number and time must rise."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path}: the file is empty")
    header, *rows = lines
    columns = [name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name for name in header]
    columns = [name.lower() for name in columns]
    missing = [name for name in names if name.lower() not in columns]
    if columns[0] != "time" or missing:
        raise BenchError(f"{path}: the header is not time and the traces" + (f": no {', '.join(missing)}" if missing
                                                                              else ""))
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two rows of data")
    for index, row in enumerate(rows):
        if len(row) != len(columns):
            raise BenchError(f"{path}, line {index + 2}: {len(row)} fields where the header names {len(columns)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        data = None
    if data is None or not np.all(np.isfinite(data)):
        # find the first field at fault, for the message
        for index, row in enumerate(rows):
            for field in row:
                number(field, f"{path}, line {index + 2}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: time does not rise")
    traces = {name: data[:, columns.index(name.lower())] for name in names}
    traces["time"] = data[:, 0]
    return traces


def crossings(time, values, level):
    """Each crossing of level as (time, rising), linearly interpolated, in the order of time."""
    time, shifted = np.asarray(time, float), np.asarray(values, float) - level
    below = shifted < 0
    found = []
    for index in np.nonzero(below[1:] != below[:-1])[0]:
        before, after = shifted[index], shifted[index + 1]
        share = before / (before - after)
        found.append((float(time[index] + share * (time[index + 1] - time[index])), bool(after >= 0)))
    return found


def edges(time, values, level, rising):
    """The times of the crossings of level in one direction."""
    return np.array([at for at, up in crossings(time, values, level) if up == rising])


def value_at(time, values, at):
    """The interpolated value at a time inside the run."""
    if not time[0] <= at <= time[-1]:
        raise BenchError(f"{at:.4g} s lies outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    return float(np.interp(at, time, values))
