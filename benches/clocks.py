import math
import os
import sys
from pathlib import Path

DATA = "clocks.txt"
INPUTS = ("clk", "rst", "fb_en", "fb_bit")
# each switched line with its phase and whether it is on when high; the drive lines belong to the phase they are on in
LINES = {"phi1": (1, True), "phi1_b": (1, False), "phi1e": (1, True),
         "phi2": (2, True), "phi2_b": (2, False), "phi2e": (2, True),
         "dac_p_up_b": (None, False), "dac_p_down": (None, True),
         "dac_n_up_b": (None, False), "dac_n_down": (None, True)}
CHOPS = ("chop", "chop_b")
EARLY = {1: "phi1e", 2: "phi2e"}
# the drive lines that are on in each phase for each latched value D: with D = +1 dac_p's plate is at vrefp in phase 1
DRIVES = {(1, 1): ("dac_p_up_b", "dac_n_down"), (1, 2): ("dac_p_down", "dac_n_up_b"),
          (-1, 1): ("dac_p_down", "dac_n_up_b"), (-1, 2): ("dac_p_up_b", "dac_n_down"),
          (0, 1): ("dac_p_down", "dac_n_down"), (0, 2): ("dac_p_down", "dac_n_down")}


class ClocksError(Exception):
    pass


def read(path):
    """The columns of a wrdata file with one time scale and vector names, by name without v()."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ClocksError(f"{path}: {error.strerror}") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise ClocksError(f"{path}: the file is empty")
    header, *rows = lines
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in header]
    needed = ("time", *INPUTS, *LINES, *CHOPS)
    missing = [name for name in needed if name not in names]
    if names[0] != "time" or missing:
        lacking = f": no {', '.join(missing)}" if missing else ""
        raise ClocksError(f"{path}: the header is not time and the lines{lacking}")
    if len(rows) < 2:
        raise ClocksError(f"{path}: fewer than two rows of data")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise ClocksError(f"{path}, line {number}: {len(row)} fields where the header names {len(names)}")
        for name, field in zip(names, row):
            try:
                value = float(field)
            except ValueError:
                raise ClocksError(f"{path}, line {number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise ClocksError(f"{path}, line {number}: {field!r} is not a finite number")
            columns[name].append(value)
    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise ClocksError(f"{path}: time runs backwards")
    return columns


def crossings(time, values, threshold):
    """The times at which values cross threshold, linearly interpolated, each with True for a rising crossing."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - threshold, values[index] - threshold
        if (before < 0) != (after < 0):
            share = before / (before - after)
            found.append((time[index - 1] + share * (time[index] - time[index - 1]), after >= 0))
    return found


def level(time, values, at):
    """The interpolated value at a time inside the run."""
    for index in range(1, len(time)):
        if time[index] >= at:
            span = time[index] - time[index - 1]
            share = (at - time[index - 1]) / span if span > 0 else 1.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise ClocksError(f"{at:.4g} s lies after the end of the run")


def halves(clock):
    """Each half period from a rising edge of clk as (start, end, phase, period), the last open one left out."""
    if not clock:
        raise ClocksError("clk has no edge")
    edges = clock[next((index for index, (_, rising) in enumerate(clock) if rising), len(clock)):]
    if len(edges) < 5:
        raise ClocksError("clk has fewer than two whole periods")
    for index, (at, rising) in enumerate(edges):
        if rising != (index % 2 == 0):
            raise ClocksError(f"clk has two edges of one direction in a row at {at * 1e9:.3f} ns")
    return [(edges[index][0], edges[index + 1][0], 1 + index % 2, index // 2) for index in range(len(edges) - 1)]


def intervals(edges, active_high):
    """(on, off) of each time a line is on, from the crossings; a line on at the start has no on time, and one on at
    the end has no off time."""
    found, on = [], None
    for at, rising in edges:
        if rising == active_high:
            on = at
        else:
            found.append((on, at))
            on = None
    if on is not None:
        found.append((on, None))
    return found


def latched(columns, threshold, at):
    """D as the latch should take it at a rising edge of clk."""
    time = columns["time"]
    if level(time, columns["rst"], at) > threshold or level(time, columns["fb_en"], at) < threshold:
        return 0
    return 1 if level(time, columns["fb_bit"], at) > threshold else -1


def measure(columns, threshold):
    """Every non-overlap and early lead in s with where it lies, the wrong drive lines and the wrong chop toggles."""
    time = columns["time"]
    clock = crossings(time, columns["clk"], threshold)
    spans = halves(clock)
    ons = {}
    for line, (_, active_high) in LINES.items():
        for on, off in intervals(crossings(time, columns[line], threshold), active_high):
            if on is None or on < spans[0][0]:
                continue
            for index, (start, end, _, _) in enumerate(spans):
                if start <= on < end:
                    ons.setdefault(index, {}).setdefault(line, []).append((on, off))
                    break
    windows, leads, drive_errors = [], [], []
    for index, (start, end, phase, period) in enumerate(spans):
        found = ons.get(index, {})
        value = latched(columns, threshold, spans[index - phase + 1][0])
        expected = {line for line, (owner, _) in LINES.items() if owner == phase} | set(DRIVES[value, phase])
        if any(off is None for pairs in found.values() for _, off in pairs):
            break
        for line in sorted(expected):
            if line not in found:
                raise ClocksError(f"{line} has no edge in phase {phase} of period {period}, from {start * 1e9:.3f} ns")
            if len(found[line]) > 1:
                raise ClocksError(f"{line} turns on {len(found[line])} times in phase {phase} of period {period}")
        wrong = sorted(set(found) - expected)
        if wrong:
            drive_errors.append(f"{', '.join(wrong)} on in phase {phase} of period {period} with D = {value}")
        (_, early_off), = found[EARLY[phase]]
        leads += [(off - early_off, f"{EARLY[phase]} before {line} in period {period}")
                  for line, pairs in found.items() if line != EARLY[phase] for _, off in pairs]
        first = min((on, line) for line, pairs in found.items() for on, _ in pairs)
        last = max((off, line) for line, pairs in found.items() for _, off in pairs)
        windows.append((first, last, index, phase, period))
    gaps = [(later[0][0] - earlier[1][0], f"{earlier[1][1]} off to {later[0][1]} on, phase {earlier[3]} to "
             f"{later[3]} of period {later[4]}") for earlier, later in zip(windows, windows[1:])
            if later[2] == earlier[2] + 1]
    if not gaps:
        raise ClocksError("the run holds no two whole phases in a row")
    chop_errors = []
    for index, (start, end, phase, period) in enumerate(spans):
        if phase != 1 or index + 1 >= len(spans) or index not in ons:
            continue
        # Phase 1 starts when its first line turns on, after every line of phase 2 is off.
        after_start = min(on for line, pairs in ons[index].items() if LINES[line][0] == 1 for on, _ in pairs)
        stop = spans[index + 1][1]
        cleared = level(time, columns["rst"], start) > threshold
        before = level(time, columns["chop"], start) > threshold
        wanted = False if cleared else not before
        for name, inverted in zip(CHOPS, (False, True)):
            edges = [at for at, _ in crossings(time, columns[name], threshold) if start <= at < stop]
            held = level(time, columns[name], end) > threshold
            toggles = 1 if (level(time, columns[name], start) > threshold) != held else 0
            outside = any(not after_start <= at < end for at in edges)
            if held != (wanted != inverted) or len(edges) != toggles or outside:
                chop_errors.append(f"{name} in period {period}: {len(edges)} edges, {'high' if held else 'low'} "
                                   f"at the falling edge of clk")
    return gaps, leads, drive_errors, chop_errors


def main(environment=os.environ):
    try:
        missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_VDD") if not environment.get(key)]
        if missing:
            raise ClocksError(f"{', '.join(missing)} not set")
        try:
            vdd = float(environment["SIGNOFF_VDD"])
        except ValueError:
            raise ClocksError(f"SIGNOFF_VDD {environment['SIGNOFF_VDD']!r} is not a number") from None
        gaps, leads, drive_errors, chop_errors = measure(read(Path(environment["SIGNOFF_DIR"]) / DATA), vdd / 2)
    except ClocksError as error:
        print(f"clocks: {error}", file=sys.stderr)
        return 1
    for name, values in (("nonoverlap_ns", gaps), ("early_ns", leads)):
        value, where = min(values)
        print(f"{name} = {value * 1e9:.4f}")
        print(f"clocks: least {name} from {where}", file=sys.stderr)
    print(f"drive_errors = {len(drive_errors)}")
    print(f"chop_errors = {len(chop_errors)}")
    for line in drive_errors + chop_errors:
        print(f"clocks: {line}", file=sys.stderr)
    return 1 if drive_errors or chop_errors else 0


if __name__ == "__main__":
    sys.exit(main())
