import csv
from pathlib import Path

from .constraints import show

PREDICTION_COLUMNS = ("process", "vdd", "temp", "gm_us", "gbw_mhz", "supply_ua", "quartered_gbw_mhz")


def groups(sizing):
    lines = ["| Group | Device | W (um) | L (um) | Fingers | Units | Current (uA) | gm/ID at tt, 27 C |",
             "|---|---|---|---|---|---|---|---|"]
    for one in sizing.sizes.transistors:
        gm_id = sizing.nominal_gm_id.get(one.group)
        current = f"{one.current * 1e6:.2f}" if one.current else ""
        lines.append(f"| {one.group} | {one.device} | {one.width:g} | {one.length:g} | {one.fingers} | {one.units} | "
                     f"{current} | {'' if gm_id is None else f'{gm_id:.1f}'} |")
    for one in sizing.sizes.capacitors:
        lines.append(f"| {one.group} | cap_mim_m3_1 | {one.width:g} | {one.length:g} | | {one.units} | | |")
    return lines


def constraints(sizing):
    lines = ["| Constraint | Figure | Limit | Worst point | Margin | Refuses |", "|---|---|---|---|---|---|"]
    for one in sizing.constraints:
        bound = ">=" if one.sense == "min" else "<="
        lines.append(f"| {one.name} | {show(one.figure, one.unit)} | {bound} {show(one.limit, one.unit)} | {one.where} | "
                     f"{show(one.margin, one.unit)} | {'yes' if one.binding else 'no'} |")
    return lines


def capacitors(sizing):
    network = sizing.network
    lines = ["| Capacitor | Units | Typical (pF) | Low corner (pF) | High corner (pF) | Set by |", "|---|---|---|---|---|---|"]
    reasons = {"cref": "the nominal Cx", "balance_up": "equal to Cref", "balance_down": "equal to Cref",
               "dac": "the plan's one unit, held to the feedback use", "icmfb": "the vicm rail distance",
               "feedback": "the output step and the settling target"}
    for one in network.capacitors():
        values = [one.units * network.unit * network.spreads[corner] * 1e12 for corner in ("typical", "low", "high")]
        lines.append(f"| {one.group} | {one.units} | {values[0]:.3f} | {values[1]:.3f} | {values[2]:.3f} | "
                     f"{reasons[one.group]} |")
    return lines


def switches(sizing):
    lines = ["| Switch | Device | W (um) | Weakest point | Conductance (uS/um) | Capacitance (pF) | Time constant (ns) | "
             "Budget (ns) |", "|---|---|---|---|---|---|---|---|"]
    for one in sizing.switches:
        lines.append(f"| {one.group} | {one.device} | {one.width:g} | {one.where} | {one.conductance * 1e6:.1f} | "
                     f"{one.capacitance * 1e12:.3f} | {one.reached * 1e9:.2f} | {one.time_constant * 1e9:.2f} |")
    return lines


def predictions(sizing, temperature=None):
    lines = ["| Corner | VDD (V) | Temperature (C) | Gm (uS) | GBW (MHz) | Supply (uA) | Quartered GBW (MHz) |",
             "|---|---|---|---|---|---|---|"]
    for one in sizing.predictions:
        if temperature is not None and one.condition.temperature != temperature:
            continue
        quartered = "" if one.quartered_gbw is None else f"{one.quartered_gbw * 1e-6:.2f}"
        lines.append(f"| {one.condition.corner} | {one.condition.vdd:g} | {one.condition.temperature:g} | "
                     f"{one.transconductance * 1e6:.1f} | {one.gbw * 1e-6:.2f} | {one.supply * 1e6:.1f} | {quartered} |")
    return lines


def common_mode(sizing):
    """The slowest point of the output common-mode loop in each phase."""
    if not sizing.common_mode:
        return []
    lines = ["| Phase | Time constant (ns) | Divider | Controlled gm (uS) | Coupling (pF) | Gates (pF) | Output (pF) | "
             "Point |", "|---|---|---|---|---|---|---|---|"]
    for index, phase in ((0, "2, Cr beside Cc"), (1, "1, Cc alone")):
        point, loops = max(sizing.common_mode.items(), key=lambda item: (item[1][index].time_constant, str(item[0])))
        one = loops[index]
        lines.append(f"| {phase} | {one.time_constant * 1e9:.1f} | {one.divider:.3f} | {one.transconductance * 1e6:.1f} | "
                     f"{one.coupling * 1e12:.3f} | {one.gate * 1e12:.3f} | {one.output * 1e12:.3f} | {point} |")
    return lines


def markdown(sizing, hot):
    low, high, low_at, high_at = sizing.window
    parts = ["# Integrator sizing", "", "Written by the size step of `python3 -m lervik_sizer` from the specification, the limits "
             "and the tables.", "", "## Groups", "", *groups(sizing), "", "## Constraints", "",
             "Each constraint is taken at its worst point over the five corners, both supply ends and the three "
             "temperatures.", "", *constraints(sizing), "",
             f"The budgets allow vcmi from {low:.3f} V (bound at {low_at}) to {high:.3f} V (bound at {high_at}).", "",
             "## Capacitors", "",
             f"Every capacitor is a whole number of one MiM unit of {sizing.network.side:g} by {sizing.network.side:g} "
             "um, at the kit's typical, low and high capacitance corners.", "", *capacitors(sizing), "",
             "## Switches", "",
             "Each switch takes the least on-conductance per um of the switch tables over the corners and both "
             "temperature ends at 1.62 V of gate drive, at the node where it works, and the width at which its "
             "branch meets its share of the phase's time constant. A transmission gate's conductance is that of "
             "both halves.", "", *switches(sizing), "",
             "## Common-mode loop", "",
             "The output common-mode loop of one side in the integrator: the controlled part's gm over the output's "
             "capacitance, with the coupling capacitors in series with the controlled gates, times their divider. "
             "The slowest point over the corners, supplies and temperatures is given for each phase.", "",
             *common_mode(sizing), "",
             "## Predictions at 125 C", "", *predictions(sizing, hot), ""]
    return "\n".join(parts)


def write_predictions(sizing, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(PREDICTION_COLUMNS)
        for one in sizing.predictions:
            condition = one.condition
            quartered = "" if one.quartered_gbw is None else f"{one.quartered_gbw * 1e-6:.4f}"
            writer.writerow((condition.corner, f"{condition.vdd:g}", f"{condition.temperature:g}",
                             f"{one.transconductance * 1e6:.4f}", f"{one.gbw * 1e-6:.4f}", f"{one.supply * 1e6:.4f}",
                             quartered))
    return path
