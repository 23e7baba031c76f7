import math
import os
import sys

import numpy as np

import harness
from harness import BenchError

TRACES = "step.txt"
NEEDED = ("vdd", "vcm", "vcmi", "period", "first", "release", "search_from", "output_range", "accuracy",
          "residual_limit")
COLUMNS = {"clk": "clk", "phase": "xdut.phi2e", "outp": "outp", "outn": "outn", "inp": "xdut.inp", "inn": "xdut.inn",
           "bit": "fb_bit", "vicm": "xdut.vicm", "supply": "i(vdd)", "reference": "i(vrefp)"}


def read_traces(path):
    columns = harness.read_traces(path, tuple(COLUMNS.values()))
    traces = {key: columns[name] for key, name in COLUMNS.items()}
    traces["time"] = columns["time"]
    return traces


def periods(traces, settings):
    """Each period as the falling edge of clk that starts its phase 2 and the falling edge of the early phase 2 line
    that ends the transfer, from the first rising edge of clk to the end of the traces."""
    time, half = traces["time"], settings["vdd"] / 2
    period, first = settings["period"], settings["first"]
    starts = harness.edges(time, traces["clk"], half, rising=False)
    starts = starts[starts > first]
    ends = harness.edges(time, traces["phase"], half, rising=False)
    count = int(math.floor((time[-1] - first) / period + 1e-9))
    if count < 1:
        raise BenchError("the traces hold no whole period")
    found = []
    for index in range(count):
        start_expected = first + (index + 0.5) * period
        near = starts[np.abs(starts - start_expected) < period / 4]
        if len(near) != 1:
            raise BenchError(f"period {index + 1} has {len(near)} falling edges of clk near {start_expected:.4g} s")
        start = near[0]
        after = ends[(ends > start) & (ends < start + period / 2 + period / 8)]
        if len(after) != 1:
            raise BenchError(f"period {index + 1} has {len(after)} ends of phase 2 after its start at {start:.4g} s")
        found.append((start, after[0]))
    return found


def ends_of_phase(traces, spans, half):
    rows = []
    time = traces["time"]
    for start, end in spans:
        values = {key: harness.value_at(time, traces[key], end) for key in ("outp", "outn", "inp", "inn", "vicm")}
        bit = harness.value_at(time, traces["bit"], start - 0.5 * (end - start)) > half
        rows.append(dict(start=start, end=end, output=values["outp"] - values["outn"],
                         output_cm=(values["outp"] + values["outn"]) / 2, input_cm=(values["inp"] + values["inn"]) / 2,
                         vicm=values["vicm"], bit=bit))
    return rows


def choose_step(rows, settings):
    """The first period from search_from on that starts with the output below zero and the bit low, so that the
    sensor and the bit step the output the same way, towards the far side of the range."""
    for index in range(int(settings["search_from"]), len(rows)):
        if rows[index - 1]["output"] < 0 and not rows[index]["bit"]:
            return index
    raise BenchError(f"no period from {int(settings['search_from']) + 1} on starts below zero with the bit low")


def check_range(rows, settings, step_index):
    """Finding L1: every end of phase 2 after the release of rst and before the step lies within the output range,
    that of the period in which rst is released too."""
    for index in range(step_index):
        if rows[index]["end"] > settings["release"] and abs(rows[index]["output"]) > settings["output_range"]:
            raise BenchError(f"the output left the range before the step: {rows[index]['output']:+.4f} V at the end "
                            f"of phase 2 of period {index + 1}, against +-{settings['output_range']:g} V")


def settle_time(traces, rows, index, accuracy):
    """The time from the falling edge of clk to the last moment that the differential output lies further than
    accuracy times the step from its value at the end of phase 2."""
    time = traces["time"]
    start, end = rows[index]["start"], rows[index]["end"]
    final = rows[index]["output"]
    step = final - rows[index - 1]["output"]
    band = accuracy * abs(step)
    inside = (time > start) & (time < end)
    window = np.concatenate(([start], time[inside], [end]))
    output = np.interp(window, time, traces["outp"] - traces["outn"])
    error = np.abs(output - final) - band
    outside = np.nonzero(error > 0)[0]
    if len(outside) == 0:
        return 0.0, step
    last = outside[-1]
    if last + 1 >= len(window):
        raise BenchError("the output is outside its band at the end of phase 2")
    fraction = error[last] / (error[last] - error[last + 1])
    return window[last] + fraction * (window[last + 1] - window[last]) - start, step


def average_current(traces, start, stop):
    time = traces["time"]
    inside = (time > start) & (time < stop)
    if stop <= start:
        raise BenchError(f"no whole period to average the supply current over from {start:.4g} s to {stop:.4g} s")
    window = np.concatenate(([start], time[inside], [stop]))
    current = np.interp(window, time, traces["supply"] + traces["reference"])
    return -np.trapezoid(current, window) / (stop - start)


def measure(traces, settings):
    spans = periods(traces, settings)
    rows = ends_of_phase(traces, spans, settings["vdd"] / 2)
    # the first period whose phase 2 starts after rst falls
    release = int(math.ceil((settings["release"] - settings["first"]) / settings["period"] - 0.5))
    if not 1 <= release < len(rows):
        raise BenchError(f"rst is released at {settings['release']:.4g} s, outside the traces' periods")
    # a search from before the release would take reset periods as steady ones, and from period 1 the step's
    # previous period would wrap round to the last one
    if int(settings["search_from"]) < release:
        raise BenchError(f"the search for the step starts in period {int(settings['search_from']) + 1}, before the "
                        f"first whole period after the release of rst, {release + 1}")
    step_index = choose_step(rows, settings)
    check_range(rows, settings, step_index)
    settle, step = settle_time(traces, rows, step_index, settings["accuracy"])
    steady = rows[int(settings["search_from"]):]
    first, period = settings["first"], settings["period"]
    whole = len(rows)
    residual_limit = settings["residual_limit"]
    settled = release
    for index in range(release, len(rows)):
        if abs(rows[index]["input_cm"] - settings["vcmi"]) > residual_limit:
            settled = index + 1
    if settled >= len(rows):
        raise BenchError("the input common mode is outside its band at the end of the traces")
    return dict(
        rows=rows, release=release, step_index=step_index, step=step,
        figures=dict(
            settle_ns=settle * 1e9,
            supply_ua=average_current(traces, first + int(settings["search_from"]) * period, first + whole * period)
            * 1e6,
            reset_supply_ua=average_current(traces, first + period, first + release * period) * 1e6,
            cm_error_mv=max(abs(row["output_cm"] - settings["vcm"]) for row in steady) * 1e3,
            icmfb_residual_mv=max(abs(row["input_cm"] - settings["vcmi"]) for row in steady) * 1e3,
            icmfb_settling=settled - release,
            reset_input_mv=max(abs(rows[index]["input_cm"] - settings["vcmi"]) for index in range(release)) * 1e3,
            step_mv=step * 1e3))


def report(result):
    lines = ["period  output (V)  output cm (V)  input cm (V)  vicm (V)  bit"]
    for index, row in enumerate(result["rows"]):
        marks = []
        if index == result["release"]:
            marks.append("first after release")
        if index == result["step_index"]:
            marks.append("step")
        lines.append(f"{index + 1:6d}  {row['output']:+9.4f}  {row['output_cm']:13.4f}  {row['input_cm']:12.4f}  "
                     f"{row['vicm']:8.4f}  {'high' if row['bit'] else 'low '}  {' '.join(marks)}".rstrip())
    return lines


def main(environment=os.environ):
    try:
        settings = harness.settings(NEEDED, environment)
        result = measure(read_traces(harness.folder(environment) / TRACES), settings)
    except BenchError as error:
        print(f"step: {error}")
        return 1
    for line in report(result):
        print(line)
    for name, value in result["figures"].items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
