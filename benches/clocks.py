import os
import sys

import harness
from harness import BenchError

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


def read(path):
    """The columns of the run's wrdata file, each line and input by name."""
    return harness.read_traces(path, (*INPUTS, *LINES, *CHOPS))


def halves(clock):
    """Each half period from a rising edge of clk as (start, end, phase, period), the last open one left out."""
    if not clock:
        raise BenchError("clk has no edge")
    edges = clock[next((index for index, (_, rising) in enumerate(clock) if rising), len(clock)):]
    if len(edges) < 5:
        raise BenchError("clk has fewer than two whole periods")
    for index, (at, rising) in enumerate(edges):
        if rising != (index % 2 == 0):
            raise BenchError(f"clk has two edges of one direction in a row at {at * 1e9:.3f} ns")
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
    def high(name):
        return harness.value_at(columns["time"], columns[name], at) > threshold

    if high("rst") or not high("fb_en"):
        return 0
    return 1 if high("fb_bit") else -1


def measure(columns, threshold):
    """Every non-overlap and early lead in s with where it lies, the wrong drive lines and the wrong chop toggles."""
    time = columns["time"]
    clock = harness.crossings(time, columns["clk"], threshold)
    spans = halves(clock)
    ons = {}
    for line, (_, active_high) in LINES.items():
        for on, off in intervals(harness.crossings(time, columns[line], threshold), active_high):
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
                raise BenchError(f"{line} has no edge in phase {phase} of period {period}, from {start * 1e9:.3f} ns")
            if len(found[line]) > 1:
                raise BenchError(f"{line} turns on {len(found[line])} times in phase {phase} of period {period}")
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
        raise BenchError("the run holds no two whole phases in a row")
    chop_errors = []
    for index, (start, end, phase, period) in enumerate(spans):
        if phase != 1 or index + 1 >= len(spans) or index not in ons:
            continue
        # Phase 1 starts when its first line turns on, after every line of phase 2 is off.
        after_start = min(on for line, pairs in ons[index].items() if LINES[line][0] == 1 for on, _ in pairs)
        stop = spans[index + 1][1]
        cleared = harness.value_at(time, columns["rst"], start) > threshold
        before = harness.value_at(time, columns["chop"], start) > threshold
        wanted = False if cleared else not before
        for name, inverted in zip(CHOPS, (False, True)):
            edges = [at for at, _ in harness.crossings(time, columns[name], threshold) if start <= at < stop]
            held = harness.value_at(time, columns[name], end) > threshold
            toggles = 1 if (harness.value_at(time, columns[name], start) > threshold) != held else 0
            outside = any(not after_start <= at < end for at in edges)
            if held != (wanted != inverted) or len(edges) != toggles or outside:
                chop_errors.append(f"{name} in period {period}: {len(edges)} edges, {'high' if held else 'low'} "
                                   f"at the falling edge of clk")
    return gaps, leads, drive_errors, chop_errors


def main(environment=os.environ):
    try:
        vdd = harness.settings(("vdd",), environment)["vdd"]
        gaps, leads, drive_errors, chop_errors = measure(read(harness.folder(environment) / DATA), vdd / 2)
    except BenchError as error:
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
