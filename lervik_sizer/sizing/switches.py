import dataclasses
import math

from ..sizes import SWITCH_LENGTH_UM, SizeError, Transistor, snap_up
from ..tables.lookup import pick_worst
from ..tables.sweep import SWITCH_DRIVES, SWITCH_WIDTHS

ROUNDS = 8
# the mid-rail nodes at which a transmission gate is judged, as fractions of the supply
MID_RAIL = tuple(index / 20 for index in range(1, 20))

# the groups of the switches cell
GROUPS = ("sample_switch", "transfer_switch", "drive_up", "drive_down", "dac_up", "dac_down", "icmfb_switch_n",
          "icmfb_switch_p", "reset_input", "reset_output_n", "reset_output_p", "reset_cmfb")
# Each gate line of the clock generator and the switch groups on it, with the devices of each group that it drives.
# phi1 and phi2 also drive the four transmission gates of the cmfb cell on each phase, and chop and chop_b the
# choppers of the ota cell.
GATE_LINES = {
    "phi1e": (("sample_switch", 2),),
    "phi2e": (("transfer_switch", 2),),
    "phi1": (("drive_down", 2), ("icmfb_switch_n", 2), ("cmfb_switch_n", 4), ("icmfb_window", 1)),
    "phi1_b": (("drive_up", 2), ("icmfb_switch_p", 2), ("cmfb_switch_p", 4)),
    "phi2": (("drive_down", 2), ("icmfb_switch_n", 2), ("cmfb_switch_n", 4), ("icmfb_window", 1)),
    "phi2_b": (("drive_up", 2), ("icmfb_switch_p", 2), ("cmfb_switch_p", 4)),
    "dac_p_up_b": (("dac_up", 1),),
    "dac_n_up_b": (("dac_up", 1),),
    "dac_p_down": (("dac_down", 1),),
    "dac_n_down": (("dac_down", 1),),
    "reset": (("reset_input", 2), ("reset_output_n", 2), ("reset_cmfb", 1), ("icmfb_window", 1),
              ("icmfb_preset_n", 1)),
    "reset_b": (("reset_output_p", 2), ("icmfb_preset_p", 1)),
    "chop": (("chopper_input", 2), ("chopper_output", 2)),
    "chop_b": (("chopper_input", 2), ("chopper_output", 2)),
}


@dataclasses.dataclass(frozen=True)
class Switch:
    """A switch group's width from its branch: the capacitance that it charges, the share of its phase's time
    constant that it may take, the node that it works at and the least conductance per um there at its finger."""

    group: str
    device: str
    kind: str
    capacitance: float
    time_constant: float
    conductance: float
    where: str
    width: float
    fingers: int

    @property
    def resistance(self):
        return 1 / (self.conductance * self.width)

    @property
    def reached(self):
        return self.resistance * self.capacitance

    def transistor(self):
        return Transistor(self.group, self.device, width=self.width, length=SWITCH_LENGTH_UM, fingers=self.fingers,
                          units=1)


def fingers_of(width):
    """Equal fingers of at most the widest swept switch finger whose sum is at least width, as (count, finger)."""
    count = max(1, math.ceil(width / SWITCH_WIDTHS[-1] - 1e-9))
    return count, snap_up(width / count)


def weakest(tables, specification, corners, kind, nodes, finger):
    """The least on-conductance per um of kind (nfet, pfet or transmission_gate) at one finger width over every
    corner, both temperature ends and the nodes, at the lowest gate drive, with its point."""
    drive = SWITCH_DRIVES[0]
    values = {}
    for corner in corners:
        for temperature in specification.temperature:
            for name, node in nodes.items():
                values[f"{corner}, {temperature:g} C, {drive:g} V, {name}"] = \
                    tables.switch(corner, temperature, drive, min(node, drive), finger)[kind]
    return pick_worst(values, "min")


def width_for(tables, specification, corners, kind, nodes, conductance):
    """The drawn width, finger count, weakest point and conductance per um of a switch that must give conductance
    in S at every point. The conductance per um depends on the finger, so the finger is found again from each width,
    from the widest finger, for a fixed number of rounds."""
    finger = SWITCH_WIDTHS[-1]
    for _ in range(ROUNDS):
        where, per_um = weakest(tables, specification, corners, kind, nodes, finger)
        if per_um <= 0:
            raise SizeError(f"a switch does not conduct at {where}")
        count, new = fingers_of(conductance / per_um)
        if new == finger:
            break
        finger = new
    else:
        where, per_um = weakest(tables, specification, corners, kind, nodes, finger)
        count, finger = fingers_of(max(conductance / per_um, count * finger))
    return round(count * finger, 3), count, where, per_um


def size(tables, specification, corners, network):
    """Every switch of the integrator's input network and reset. A phase 2 branch settles through its sense-plate
    switch and its drive switch, each taking half of the transfer time constant, and a phase 1 branch likewise
    within the sample time constants of a phase. The Cicm drive carries common-mode charge alone, which the
    differential settling does not wait for, so it takes the sample time constants in both phases. The reset
    switches settle within one clock period, the shortest reset. Each output's gate to vcm carries the charge of its
    load and Cf, and the CMFB's gate to vbn that of its capacitors, whose node lies under vcm."""
    vdd = SWITCH_DRIVES[0]
    vcmi = specification.vcmi
    residual = specification.icmfb_residual
    transfer = specification.transfer_time_constant / 2
    sample = specification.phase / specification.sample_time_constants / 2
    reset = 1 / specification.clock / specification.sample_time_constants
    vcm = specification.vcm_fraction * vdd
    rail = specification.vicm_rail
    mid = {f"node {fraction * vdd:.3f} V": fraction * vdd for fraction in MID_RAIL
           if rail <= fraction * vdd <= vdd - rail}
    # every capacitor at the high capacitance corner, and Cx and the stray at the top of their ranges
    unit = network.unit * network.spreads["high"]
    cx = specification.cx_range[1]
    sense = max(cx + specification.stray[1] + (network.reference + network.dac + network.icmfb) * unit,
                (2 * network.reference + network.dac + network.icmfb) * unit)
    plate = max(cx, network.reference * unit)
    feedback = network.feedback * unit
    branches = (
        ("sample_switch", "nfet_01v8", "nfet", {"vcmi": vcmi}, sense, sample),
        ("transfer_switch", "nfet_01v8", "nfet", {"vcmi plus the residual": vcmi + residual}, sense, transfer),
        ("drive_up", "pfet_01v8", "pfet", {"vrefp": vdd}, plate, transfer),
        ("drive_down", "nfet_01v8", "nfet", {"vrefn": 0.0}, plate, transfer),
        ("dac_up", "pfet_01v8", "pfet", {"vrefp": vdd}, network.dac * unit, transfer),
        ("dac_down", "nfet_01v8", "nfet", {"vrefn": 0.0}, network.dac * unit, transfer),
        ("icmfb_switch", None, "transmission_gate", mid, network.icmfb * unit, sample),
        ("reset_input", "nfet_01v8", "nfet", {"vcmi": vcmi}, feedback + specification.input_parasitic, reset),
        ("reset_output", None, "transmission_gate", {"vcm": vcm}, specification.cload + feedback, reset),
        ("reset_cmfb", "nfet_01v8", "nfet", {"vcm": vcm}, 2 * (specification.cmfb_cc + specification.cmfb_cr), reset),
    )
    found = []
    for group, device, kind, nodes, capacitance, constant in branches:
        width, count, where, conductance = width_for(tables, specification, corners, kind, nodes,
                                                     capacitance / constant)
        halves = ((group + "_n", "nfet_01v8"), (group + "_p", "pfet_01v8")) if device is None else ((group, device),)
        for name, half in halves:
            found.append(Switch(name, half, kind, capacitance, constant, conductance, where, width, count))
    return tuple(found)


__all__ = ["GATE_LINES", "GROUPS", "Switch", "fingers_of", "size", "weakest", "width_for"]
