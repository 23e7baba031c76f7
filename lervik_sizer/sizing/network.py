import dataclasses

from .. import mim
from ..sizes import Capacitor

CORNERS = ("low", "typical", "high")


@dataclasses.dataclass(frozen=True)
class Network:
    """The integrator's capacitors in whole MiM units of one drawn size, with each unit's spread at the kit's
    capacitance corners."""

    side: float
    unit: float
    spreads: dict
    reference: int
    dac: int
    icmfb: int
    feedback: int

    def capacitors(self):
        return tuple(Capacitor(group, units, self.side, self.side) for group, units in (
            ("cref", self.reference), ("balance_up", self.reference), ("balance_down", self.reference),
            ("dac", self.dac), ("icmfb", self.icmfb), ("feedback", self.feedback)))


def unit(specification):
    """The drawn unit's side in um, its typical capacitance and its spread at each capacitance corner."""
    side = mim.square_side(specification.capacitor_unit)
    return side, mim.capacitance(side, side), {corner: mim.spread(side, side, corner) for corner in CORNERS}


def first(specification, feedback=None, icmfb=None):
    """Cref, both balance capacitors and Cdac as the plan has them, with the given Cicm and Cf units (by default the
    most that the specification allows)."""
    side, capacitance, spreads = unit(specification)
    reference = round(specification.cx_nominal / specification.capacitor_unit)
    return Network(side, capacitance, spreads, reference, specification.dac_units,
                   icmfb or specification.icmfb_most, feedback or specification.feedback_most)


def feedback_use(specification, network):
    """The share of the feedback full scale 2 Vref Cdac that the sensor range takes, at each capacitance corner and
    end of the Cx range. Cref and Cdac spread together, and Cx is off the chip."""
    values = {}
    for corner, spread in network.spreads.items():
        reference = network.reference * network.unit * spread
        scale = 2 * network.dac * network.unit * spread
        for cx in specification.cx_range:
            values[f"{corner} capacitance, Cx = {cx * 1e12:g} pF"] = (abs(cx - reference) / scale,
                                                                      specification.feedback_use)
    return values


def vicm_distance(specification, network):
    """The least distance of vicm from either rail at each supply end, capacitance corner and end of the Cx and stray
    ranges. The ICMFB balances the charge that Cx and Cref inject, Vref (Cx - Cref), and the charge that its residual
    leaves on every capacitor of the sense plates, with 2 Cicm (vicm - vcm)."""
    values = {}
    residual = specification.icmfb_residual
    for vdd in specification.vdd:
        vcm = specification.vcm_fraction * vdd
        for corner, spread in network.spreads.items():
            reference = network.reference * network.unit * spread
            icmfb = 2 * network.icmfb * network.unit * spread
            for cx in specification.cx_range:
                for stray in specification.stray:
                    switched = (cx + stray + (3 * network.reference + 2 * network.dac + 2 * network.icmfb)
                                * network.unit * spread)
                    distances = []
                    for sign in (1, -1):
                        vicm = vcm + (vdd * (cx - reference) + sign * residual * switched) / icmfb
                        distances.append(min(vicm, vdd - vicm))
                    values[f"{vdd:g} V, {corner} capacitance, Cx = {cx * 1e12:g} pF, stray {stray * 1e12:g} pF"] = \
                        (min(distances), specification.vicm_rail)
    return values


def output_step(specification, network, swing):
    """The largest differential output step of one period, Vref (|Cx - Cref| + 2 Cdac) / Cf, against half the swing
    row, which bounds the output when the bit follows its sign."""
    values = {}
    for vdd in specification.vdd:
        for corner, spread in network.spreads.items():
            reference = network.reference * network.unit * spread
            dac = network.dac * network.unit * spread
            feedback = network.feedback * network.unit * spread
            step = max(vdd * (abs(cx - reference) + 2 * dac) / feedback for cx in specification.cx_range)
            values[f"{vdd:g} V, {corner} capacitance"] = (step, swing / 2)
    return values


__all__ = ["CORNERS", "Network", "feedback_use", "first", "output_step", "unit", "vicm_distance"]
