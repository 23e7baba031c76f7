import dataclasses
import math

from ..tables.lookup import pick_worst
from . import network as input_network
from . import phase_margin

TWO_PI = 2 * math.pi
SCALES = {"V": (1.0, "V", 3), "A": (1e6, "uA", 1), "Hz": (1e-6, "MHz", 2), "s": (1e9, "ns", 1), "dB": (1.0, "dB", 1),
          "%": (100.0, "%", 1), "F": (1e12, "pF", 3), "deg": (1.0, "degrees", 1)}


def show(value, unit):
    scale, name, digits = SCALES[unit]
    return f"{value * scale:.{digits}f} {name}"


@dataclasses.dataclass(frozen=True)
class Constraint:
    name: str
    about: str
    figure: float
    limit: float
    sense: str
    unit: str
    where: str
    binding: bool = True
    # what a missed constraint would need, where the sizer can say
    need: str = ""

    @property
    def margin(self):
        return self.figure - self.limit if self.sense == "min" else self.limit - self.figure

    @property
    def met(self):
        return self.margin >= 0

    def message(self):
        bound = "at least" if self.sense == "min" else "at most"
        return (f"{self.name}: {show(self.figure, self.unit)} at {self.where}, against {bound} "
                f"{show(self.limit, self.unit)}, margin {show(self.margin, self.unit)}"
                + (f"; {self.need}" if self.need else ""))


def judge(name, about, values, sense, unit, binding=True):
    """The constraint at its worst point. values maps each point to (figure, limit), and the worst point is the one
    of least margin, where the margin is figure less limit for a least bound (sense min) and the reverse for a
    greatest one (sense max)."""
    if sense not in ("min", "max"):
        raise ValueError(f"{name}: the sense of a bound is min or max, not {sense}")
    margins = {point: (figure - limit if sense == "min" else limit - figure) for point, (figure, limit) in values.items()}
    point, _ = pick_worst(margins, "min")
    figure, limit = values[point]
    return Constraint(name, about, figure, limit, sense, unit, str(point), binding)


def vcmi_ends(specification, operatings):
    """The lowest vcmi at which the pair's drains stay saturated and the highest at which the tail does, at each
    point."""
    margin = specification.headroom_margin
    residual = specification.icmfb_residual
    lows = {c: o.nominal.fold + margin + residual - o.pair_vth for c, o in operatings.items()}
    highs = {c: c.vdd - o.pair_vsg - o.tail_vdsat - margin - residual for c, o in operatings.items()}
    return lows, highs


def window(specification, operatings):
    """The input common-mode window over every point, as its low and high ends and the points that set them."""
    lows, highs = vcmi_ends(specification, operatings)
    low_at, low = pick_worst(lows, "max")
    high_at, high = pick_worst(highs, "min")
    return low, high, str(low_at), str(high_at)


def quartered_ugf(tables, condition, pair, current, vsd, load, factor):
    """The unity-gain frequency with a quarter of the pair's width at the same current: the pair's gm there, times
    the share of the pair's current that reaches the output, over 2 pi times the load."""
    curve = tables.curve(pair.device, condition.corner, condition.temperature, pair.length, round(vsd, 2), 0.0,
                         pair.finger_width)
    return curve.at_density(current / (pair.width / 4)).gm_id * current * factor / TWO_PI / load


def headroom(sizer, model, operatings):
    """Each stack's headroom at the input common mode and at the output swing ends, and the input common-mode
    window."""
    specification = sizer.specification
    margin = specification.headroom_margin
    residual = specification.icmfb_residual
    vcmi = specification.vcmi
    shift = specification.bench_shift
    every = operatings.items()
    lows, highs = vcmi_ends(specification, operatings)
    return [
        judge("tail headroom", "tail VSD with the input common mode at vcmi plus the ICMFB residual, against its "
              "saturation voltage and the margin",
              {c: (c.vdd - vcmi - residual - o.pair_vsg, o.tail_vdsat + margin) for c, o in every}, "min", "V"),
        judge("folding node", "folding node after the chopper drop, against the sink's saturation voltage and the "
              "margin", {c: (o.nominal.fold, o.sink_vdsat + margin) for c, o in every}, "min", "V"),
        judge("pair drain", "folding node, against vcmi minus the ICMFB residual plus the pair's threshold, less "
              "the margin", {c: (o.nominal.fold, vcmi - residual + o.pair_vth - margin) for c, o in every}, "max", "V"),
        judge("top source headroom", "top source VSD against its saturation voltage and the margin",
              {c: (o.nominal.top_vsd, o.nominal.top_vdsat + margin) for c, o in every}, "min", "V"),
        judge("output high", "output at vcm plus a quarter of the swing row, against the PMOS cascode source less "
              "its saturation voltage and the margin",
              {c: (o.outputs["high"].vout, o.outputs["high"].vout + o.outputs["high"].pmos_vsd
                   - o.outputs["high"].pmos_vdsat - margin) for c, o in every}, "max", "V"),
        judge("output low", "output at vcm less a quarter of the swing row, against the NMOS cascode source plus "
              "its saturation voltage and the margin",
              {c: (o.outputs["low"].vout, o.outputs["low"].vout - o.outputs["low"].nmos_vds
                   + o.outputs["low"].nmos_vdsat + margin) for c, o in every}, "min", "V"),
        judge("vcmi window, low end", "vcmi against the lowest vcmi at which the pair's drains stay saturated",
              {c: (vcmi, lows[c]) for c in operatings}, "min", "V"),
        judge("vcmi window, high end", "vcmi against the highest vcmi at which the tail stays saturated",
              {c: (vcmi, highs[c]) for c in operatings}, "max", "V"),
        judge("bench common mode, low end", "vcmi less the bench shift of case B5 against the window's low end",
              {c: (vcmi - shift, lows[c]) for c in operatings}, "min", "V", binding=False),
        judge("bench common mode, high end", "vcmi plus the bench shift of case B5 against the window's high end",
              {c: (vcmi + shift, highs[c]) for c in operatings}, "max", "V", binding=False),
    ]


def supply(sizer, model, operatings):
    specification = sizer.specification
    allowances = specification.icmfb_current + specification.drive_current + specification.clock_current
    return [
        judge("supply current", "OTA, bias and ibias, with the ICMFB, drive plate and clock allowances",
              {c: (o.supply + allowances, sizer.current_limit) for c, o in operatings.items()}, "max", "A"),
    ]


def speed(sizer, model, operatings):
    """The unity-gain frequency at the hot points, the phase margin and the settling time."""
    every = operatings.items()
    hot = [c for c in operatings if c in sizer.hot]
    pair = model.sizes["input_pair"]
    return [
        judge("unity-gain frequency", "at the bench load with the wiring allowance, at every 125 C point",
              {c: (operatings[c].transconductance / TWO_PI / model.load(operatings[c]), sizer.ugf_target)
               for c in hot}, "min", "Hz"),
        # The quartered-width figure shows whether the input_width fault can be caught by the ugf row, and refuses
        # nothing, because a design is never made weaker so that a fault gets caught.
        judge("quartered-width UGF", "with a quarter of the pair's width, at the bench load with the wiring allowance, "
              "at every 125 C point, against the ugf row (printed only)",
              {c: (quartered_ugf(sizer.tables, c, pair, operatings[c].pair_current, operatings[c].pair_vsd,
                                 model.load(operatings[c]), operatings[c].transconductance / operatings[c].pair_gm),
                   sizer.ugf_row)
               for c in hot}, "max", "Hz", binding=False),
        phase(sizer, model, operatings),
        judge("settling", "the plan's budget with Cx and the stray at the top of their ranges",
              {c: (sizer.settling(model, o), sizer.settling_limit) for c, o in every}, "max", "s"),
    ]


def phase(sizer, model, operatings):
    """The phase margin estimate against the row with the estimate's measured error. A miss names the load on each
    output at which the estimate would meet it at the worst point."""
    bound = sizer.limits["phase_margin"].minimum + sizer.specification.phase_margin_allowance
    found = judge("phase margin", "from the folding node's and the PMOS cascode source's poles, with their junctions "
                  "and wiring, against the row with the estimate's error over the loop bench",
                  {c: (phase_margin.estimate(model, o), bound) for c, o in operatings.items()}, "min", "deg")
    if found.met:
        return found
    worst = next(o for c, o in operatings.items() if str(c) == found.where)
    load = phase_margin.needed_load(model, worst, bound)
    need = ("no load reaches it, the poles lie too low" if math.isinf(load) else
            f"it needs at least {show(load, 'F')} on each output against {show(model.load(worst), 'F')}, or poles "
            "further out")
    return dataclasses.replace(found, need=need)


def gain(sizer, model, operatings):
    every = operatings.items()
    return [
        judge("DC gain", "with the gain margin over the row", {c: (o.gain_db, sizer.gain_limit) for c, o in every},
              "min", "dB"),
        judge("gain at the swing ends", "with the gain margin over the row",
              {c: (o.swing_gain_db, sizer.swing_gain_limit) for c, o in every}, "min", "dB"),
    ]


def output_common_mode(sizer, model, operatings):
    """The output common-mode loop: the CMFB's fixed part and the offset of its gate."""
    every = operatings.items()
    return [
        judge("CMFB fixed part", "the fixed part's share of the current that the pair and top source deliver",
              {c: (o.fixed_share, 1.0) for c, o in every}, "max", "%"),
        judge("output common-mode offset", "the CMFB gate's distance from vbn, which the switched-capacitor CMFB "
              "turns into an output common-mode error (stretch row)",
              {c: (abs(o.cmfb_offset), sizer.cm_error) for c, o in every}, "max", "V", binding=False),
    ]


# the OTA's budgets in the order of the report
BUDGETS = (headroom, supply, speed, gain, output_common_mode)


def vicm(specification, network):
    return judge("vicm rail distance", "the least distance of vicm from either rail over the supply ends, the "
                 "capacitance corners, the Cx and stray ranges and the ICMFB residual of either sign",
                 input_network.vicm_distance(specification, network), "min", "V")


def integrator(sizer, model, operatings, network):
    """The integrator's capacitors: the feedback range, vicm, the output step and the settling target that sets
    Cf."""
    specification = sizer.specification
    target = sizer.settling_limit * (1 - specification.settling_margin)
    return [
        judge("feedback use", "the sensor range's share of the feedback full scale 2 Vref Cdac, with Cref and Cdac "
              "at each capacitance corner", input_network.feedback_use(specification, network), "max", "%"),
        vicm(specification, network),
        judge("output step", "the largest differential output step of a period, against half the swing row",
              input_network.output_step(specification, network, sizer.swing), "max", "V"),
        judge("settling target", "the settling budget with the settling margin under the row, which sets Cf",
              {c: (sizer.settling(model, o, network=network), target) for c, o in operatings.items()}, "max", "s"),
    ]


def input_common_mode(specification, loop, loops):
    """The ICMFB loop at each point, and its current."""
    return [
        judge("ICMFB loop gain", "the loop gain per period against the gain at which the loop's poles turn complex, "
              "with the damping margin (printed only)",
              {where: (one.gain, (1 + specification.icmfb_damping_margin) * (1 - math.sqrt(one.memory)) ** 2)
               for where, one in loops.items()}, "min", "%", binding=False),
        judge("ICMFB decay", "the factor by which the input common-mode error falls per period (printed only)",
              {where: (one.decay, 1.0) for where, one in loops.items()}, "max", "%", binding=False),
        judge("ICMFB current", "bias, sense pair, amplifier and output branches at the tables' currents",
              {"all points": (loop.supply, specification.icmfb_current)}, "max", "A"),
    ]
