import dataclasses
import math

import numpy as np

from .. import mim
from ..devices import OTA
from ..sizes import SWITCH_LENGTH_UM, Capacitor, SizeError, Sizes, Transistor, check_choice, snap_nearest
from ..tables.lookup import TableError
from ..tables.sweep import CORNERS, FINGER_SPANS, LENGTHS
from . import clocks, common_mode, constraints
from . import icmfb as icmfb_sizing
from . import network as input_network
from . import switches as switch_sizing
from .constraints import TWO_PI, Constraint, quartered_ugf
from .operating import Condition, Model, OperatingError

NARROW = FINGER_SPANS[0][0]
WIDE = FINGER_SPANS[1]

# Design points of each group at tt and 27 C: gm/ID, length and the drain-source voltage that the width is taken
# at. The gm/ID lie in the OTA table of the architecture, the tail near the top of its range for the cold headroom.
DESIGN = {
    "tail": (11.5, 1.0, 0.2),
    "sink": (13.0, None, 0.25),
    "top_source": (13.0, 4.0, 0.25),
    "nmos_cascode": (16.0, None, 0.5),
    "pmos_cascode": (16.0, None, 0.5),
}
# the pair's first guess, which the pair search replaces
PAIR_GM_ID = 15.0
PAIR_LENGTH = 0.5
# the folding node and the top sources' VSD that the first guesses of the cascode bias and the output chopper take
DESIGN_FOLD = 0.3
DESIGN_TOP = 0.3
PAIR_VSD = 1.0
CASCODE_LENGTHS = (0.5, 0.7, 1.0)
PAIR_UNITS = 4
PAIR_UNIT_FINGERS = (2, 4)
SINK_UNITS = 4
SINK_UNIT_FINGERS = 2
# units of the interdigitated groups, each of two fingers that share their sources with the next
TAIL_UNITS = 3
TOP_UNITS = 6
PMOS_CASCODE_UNITS = 2
BIAS_SOURCE_UNITS = 3
PAIR_CURRENT_STEP = 1.25e-6
PAIR_FINGER_STEP = 0.25
SAMPLES = 9
SEARCH_STEPS = 8
INTERPOLATION_STEPS = 20


class SizingError(ValueError):
    def __init__(self, failures, constraints=()):
        self.failures = tuple(failures)
        self.constraints = tuple(constraints)
        super().__init__("the sizing is refused:\n" + "\n".join(f"  {line}" for line in self.failures))


@dataclasses.dataclass(frozen=True)
class Prediction:
    condition: Condition
    transconductance: float
    gbw: float
    supply: float
    quartered_gbw: float | None


@dataclasses.dataclass(frozen=True)
class Sizing:
    sizes: Sizes
    constraints: tuple[Constraint, ...]
    predictions: tuple[Prediction, ...]
    window: tuple[float, float, str, str]
    nominal_gm_id: dict
    network: input_network.Network | None = None
    switches: tuple[switch_sizing.Switch, ...] = ()
    icmfb: icmfb_sizing.Design | None = None
    common_mode: dict = dataclasses.field(default_factory=dict)


def drawn(group, device, width, length, units=1, current=0.0, smallest=WIDE[0], largest=WIDE[1], narrow=False):
    """A group of width um drawn as units repeated instances, each of fingers between smallest and largest um, or
    with narrow, of fingers of the narrow width of the tables."""
    if narrow:
        # The kit's narrow devices differ with nf, so each narrow finger is an instance of its own, as swept.
        fingers = max(1, round(width / NARROW))
        return Transistor(group, device, width=round(NARROW * fingers, 3), length=length, fingers=fingers,
                          units=fingers, current=current)
    # Widths between n fingers of the largest and n + 1 of the smallest can't be drawn, and take the nearer end.
    per_unit = width / units
    if per_unit < smallest - 1e-9:
        raise SizeError(f"{group}: {width:.3g} um in {units} units is under one finger of the {smallest:g} um that "
                        f"its table holds")
    fingers = min(range(1, math.ceil(per_unit / smallest) + 1),
                  key=lambda count: abs(min(max(per_unit / count, smallest), largest) - per_unit / count))
    finger = snap_nearest(min(max(per_unit / fingers, smallest), largest))
    return Transistor(group, device, width=round(finger * fingers * units, 3), length=length, fingers=fingers * units,
                      units=units, current=current)


def dummy(parent, group, fingers):
    """Dummy fingers of a group's device and finger, each tied off on its own."""
    return Transistor(group, parent.device, width=round(parent.finger_width * fingers, 3), length=parent.length,
                      fingers=fingers, units=fingers, dummy_for=parent.group)


def controlled(fixed, length, density=None):
    """The sinks' part on cmfb at length, in whole units of the fixed part's fingers per unit. Its width scales with
    its length, so that its gate area falls with the square of the length, at the fixed part's current density or at
    the density given, which the sizer takes where the part carries its current at the fixed part's gate voltage."""
    if length == fixed.length:
        return dataclasses.replace(fixed, group="sink_cmfb")
    per_unit = fixed.fingers // fixed.units
    width = fixed.current / density if density else fixed.width * length / fixed.length
    units = max(1, round(width / (fixed.finger_width * per_unit)))
    finger = snap_nearest(min(max(width / (per_unit * units), WIDE[0]), WIDE[1]))
    return dataclasses.replace(fixed, group="sink_cmfb", width=round(finger * per_unit * units, 3), length=length,
                               fingers=per_unit * units, units=units)


def conditions(specification, corners=CORNERS):
    """The 20 ends of the rows and the nominal point of each corner."""
    cold, hot = specification.temperature
    low, high = specification.vdd
    ends = [Condition(corner, temperature, vdd) for corner in corners for temperature in (cold, hot) for vdd in (low, high)]
    return ends + [Condition(corner, specification.temperature_nominal, specification.vdd_nominal) for corner in corners]


class Sizer:
    def __init__(self, specification, limits, tables, choice=OTA, corners=CORNERS):
        self.specification = specification
        self.limits = limits
        self.tables = tables
        self.choice = choice
        self.corners = corners
        self.conditions = conditions(specification, corners)
        self.hot = [one for one in self.conditions if one.temperature == specification.temperature[1]]
        self.design = Condition("tt", specification.temperature_nominal, specification.vdd_nominal)
        ugf = limits["ugf"]
        self.ugf_row = ugf.si(ugf.minimum)
        self.ugf_target = self.ugf_row * (1 + specification.ugf_margin)
        settling = limits["settling"]
        self.settling_limit = settling.si(settling.maximum)
        self.gain_limit = limits["dc_gain"].minimum + specification.gain_margin
        self.swing_gain_limit = limits["swing_gain"].minimum + specification.gain_margin
        self.swing = limits["swing"].minimum
        self.cm_error = limits["cm_error"].si(limits["cm_error"].maximum)
        self.current_limit = specification.current_limit
        self.memo = {}
        self._network = None
        unit_side = mim.square_side(specification.cmfb_unit)
        self.cmfb_unit = (unit_side, mim.capacitance(unit_side, unit_side))

    # design point lookups

    def _density(self, device, length, vds, vsb, gm_id, finger=WIDE[0]):
        return self.tables.lookup(device, "tt", self.design.temperature, length, vds, vsb, gm_id, finger).id_w

    def _group(self, group, current, gm_id, length, vds, vsb=0.0, units=1):
        device = self.choice[group].device
        width = current / self._density(device, length, vds, vsb, gm_id)
        return drawn(group, device, width, length, units, current)

    def _switch(self, group, device, conductance, nodes, kind=None):
        """A switch of one finger row that gives conductance in S at its weakest point over the nodes."""
        width, fingers, _, _ = switch_sizing.width_for(self.tables, self.specification, self.corners,
                                                       kind or device[:4], nodes, conductance)
        return Transistor(group, device, width=width, length=SWITCH_LENGTH_UM, fingers=fingers, units=1)

    # sizing

    def size(self):
        specification = self.specification
        cascode_current = specification.cascode_current
        failures = None
        for cascode_length in CASCODE_LENGTHS:
            try:
                sizing = self._size(cascode_length, cascode_current)
            except SizingError as error:
                failures = failures or error
                continue
            return sizing
        raise failures

    def _size(self, cascode_length, cascode_current):
        specification = self.specification
        pair_current = sum(specification.pair_current) / 2
        pair = self._group("input_pair", pair_current, PAIR_GM_ID, PAIR_LENGTH, PAIR_VSD, units=PAIR_UNITS)
        sizes = None
        try:
            # the pair and the rest depend on each other, and settle in a few rounds
            for passes in (2, 1, 1, 1):
                sizes = self._cascode_bias(self._others(pair, pair_current, cascode_length, cascode_current, sizes),
                                           passes=passes)
                chosen = self._pair(sizes)
                if chosen == (pair, pair_current) and sizes["input_pair"] == pair:
                    break
                pair, pair_current = chosen
            else:
                sizes = self._cascode_bias(self._others(pair, pair_current, cascode_length, cascode_current, sizes),
                                           passes=2)
        except OperatingError as error:
            raise SizingError([f"L = {cascode_length:g} um cascodes: {error}"]) from None
        model = self.model(sizes)
        try:
            operatings = {condition: model.operate(condition) for condition in self.conditions}
        except (TableError, OperatingError) as error:
            raise SizingError([f"operating point: {error}"]) from None
        return self.evaluate(self.complete(sizes, model, operatings))

    def _others(self, pair, pair_current, cascode_length, cascode_current, previous):
        """Every group but the pair, from the pair and the cascodes. The sinks' part on cmfb takes the controlled
        length of the specification."""
        specification = self.specification
        tail_gm_id, tail_length, tail_vds = DESIGN["tail"]
        sink_gm_id, sink_length, sink_vds = DESIGN["sink"]
        top_gm_id, top_length, top_vds = DESIGN["top_source"]
        sink_current = pair_current + cascode_current
        fixed = self._sink(sink_current / 2, sink_gm_id, sink_vds)
        # The CMFB's refresh holds the part's gate at vbn, the fixed part's gate, so the part takes the density at
        # which it carries its current there at tt and 27 C, and the output common mode keeps no offset.
        length = specification.cmfb_controlled_length
        gate = self.tables.curve(fixed.device, "tt", self.design.temperature, fixed.length, sink_vds, 0.0,
                                 fixed.finger_width).at_density(fixed.current / fixed.width).vgs
        density = self.tables.curve(fixed.device, "tt", self.design.temperature, length, sink_vds, 0.0,
                                    fixed.finger_width).at_vgs(gate).id_w
        cmfb = controlled(fixed, length, density)
        tail = self._group("tail", 2 * pair_current, tail_gm_id, tail_length, tail_vds, units=TAIL_UNITS)
        top = self._group("top_source", cascode_current, top_gm_id, top_length, top_vds, units=TOP_UNITS)
        nmos = self._group("nmos_cascode", cascode_current, DESIGN["nmos_cascode"][0], cascode_length,
                           DESIGN["nmos_cascode"][2], vsb=0.3)
        pmos = self._group("pmos_cascode", cascode_current, DESIGN["pmos_cascode"][0], cascode_length,
                           DESIGN["pmos_cascode"][2], vsb=0.25, units=PMOS_CASCODE_UNITS)
        branch = specification.bias_branch

        def scaled(one, group, current, units=1):
            return drawn(group, one.device, one.width * current / one.current, one.length, units, current)

        # Each mirror's reference runs at the current density of the devices that it biases.
        bias = [scaled(fixed, "bias_reference", specification.ibias)]
        bias += [scaled(fixed, name, branch) for name in ("bias_sink_top", "bias_sink_tail", "bias_sink_cascode")]
        # The vbn replica only sets a voltage, and runs at a lower current.
        voltage = specification.bias_voltage_branch
        bias += [scaled(top, "bias_top", branch, BIAS_SOURCE_UNITS), scaled(top, "bias_source", branch, BIAS_SOURCE_UNITS),
                 scaled(tail, "bias_tail", branch), scaled(top, "bias_vbn_source", voltage),
                 scaled(fixed, "bias_vbn", voltage)]
        # each cascode replica runs at its cascode's current density, drawn narrow where it is small
        for group, cascode, current in (("bias_nmos_cascode", nmos, branch), ("bias_pmos_cascode", pmos, branch),
                                        ("bias_vbn_cascode", nmos, voltage)):
            width = cascode.width * current / cascode_current
            bias.append(drawn(group, cascode.device, width, cascode.length, 1, current, narrow=width < WIDE[0]))
        if previous is None:
            # first guesses at tt and 27 C, which the cascode bias search replaces
            replicas = {one.group: one for one in bias}
            bias += [self._triode_guess("bias_pmos_triode", DESIGN_TOP, replicas["bias_pmos_cascode"]),
                     self._triode_guess("bias_nmos_triode", DESIGN_FOLD + specification.chopper_drop,
                                        replicas["bias_nmos_cascode"])]
        else:
            bias += [previous["bias_pmos_triode"], previous["bias_nmos_triode"]]
        # choppers: the output chopper for its drop, the input chopper for its pole with the pair's gate
        chopper_output = self._switch("chopper_output", "nfet_01v8", cascode_current / specification.chopper_drop,
                                      {"the folding node": DESIGN_FOLD})
        pair_point = self.tables.lookup("pfet_01v8", "tt", self.design.temperature, pair.length, PAIR_VSD, 0.0,
                                        self._pair_gm_id(pair, pair_current), pair.finger_width)
        resistance = 1 / (TWO_PI * specification.chopper_pole_ratio * self.ugf_target * pair_point.cgg_w * pair.width)
        chopper_input = self._switch("chopper_input", "nfet_01v8", 1 / resistance, {"vcmi": specification.vcmi})
        # CMFB switches: each refresh capacitor settles through two transmission gates in a phase
        vcm_low = specification.vcm_fraction * specification.vdd[0]
        nodes = {f"node {node:.3f} V": node for node in (0.5, vcm_low - self.swing / 4, vcm_low,
                                                          vcm_low + self.swing / 4)}
        charged = specification.cmfb_cc + specification.cmfb_cr
        gate = 2 * specification.cmfb_time_constants * charged / specification.phase
        cmfb_n = self._switch("cmfb_switch_n", "nfet_01v8", gate, nodes, "transmission_gate")
        cmfb_p = self._switch("cmfb_switch_p", "pfet_01v8", gate, nodes, "transmission_gate")
        side, _ = self.cmfb_unit
        capacitors = (Capacitor("cmfb_cc", round(specification.cmfb_cc / specification.cmfb_unit), side, side),
                      Capacitor("cmfb_cr", round(specification.cmfb_cr / specification.cmfb_unit), side, side))
        # one dummy finger at each end of each row of the matched arrays
        named = {one.group: one for one in bias}
        dummies = [dummy(pair, "input_pair_dummy", 4), dummy(fixed, "sink_dummy", 2), dummy(cmfb, "sink_cmfb_dummy", 2),
                   dummy(top, "top_source_dummy", 4), dummy(tail, "tail_dummy", 2),
                   dummy(pmos, "pmos_cascode_dummy", 2), dummy(nmos, "nmos_cascode_dummy", 2),
                   dummy(named["bias_reference"], "bias_mirror_dummy", 2),
                   dummy(named["bias_top"], "bias_source_dummy", 2)]
        return Sizes((tail, pair, fixed, cmfb, nmos, pmos, top, *bias, chopper_input, chopper_output, cmfb_n, cmfb_p,
                      *dummies), capacitors)

    def _triode_guess(self, group, vds, upper):
        """The triode device of a cascode bias that carries the branch current at vds under its replica diode upper,
        at tt and 27 C, with the replica's length."""
        choice = self.choice[group]
        branch = self.specification.bias_branch
        temperature = self.design.temperature
        diode = self.tables.curve(upper.device, "tt", temperature, upper.length, 0.9, vds, upper.finger_width)
        gate = vds + diode.at_density(branch / upper.width).vgs
        curve = self.tables.curve(choice.device, "tt", temperature, upper.length, vds, 0.0, WIDE[0])
        width = branch / curve.at_vgs(gate).id_w
        return drawn(group, choice.device, max(width, NARROW), upper.length, 1, branch, narrow=width < WIDE[0])

    def _sink(self, current, gm_id, vds):
        """One part of a folding sink. The matched array shares a source between neighbouring units, so each unit
        has an even number of fingers. The part takes the shortest length of its choice at which the width that
        fills them leaves its gm/ID at tt and 27 C inside the choice, and the longest length otherwise."""
        choice = self.choice["sink_fixed"]
        lengths = [one for one in LENGTHS if choice.length[0] <= one <= choice.length[1]]
        for length in lengths:
            width = current / self._density(choice.device, length, vds, 0.0, gm_id)
            fingers = SINK_UNIT_FINGERS * max(1, round(width / (SINK_UNITS * SINK_UNIT_FINGERS * WIDE[1])))
            finger = snap_nearest(min(max(width / (SINK_UNITS * fingers), WIDE[0]), WIDE[1]))
            drawn_width = round(finger * fingers * SINK_UNITS, 3)
            curve = self.tables.curve(choice.device, "tt", self.design.temperature, length, vds, 0.0, finger)
            if choice.gm_id[0] <= curve.at_density(current / drawn_width).gm_id <= choice.gm_id[1]:
                break
        return Transistor("sink_fixed", choice.device, width=drawn_width, length=length, fingers=fingers * SINK_UNITS,
                          units=SINK_UNITS, current=current)

    def _pair_gm_id(self, pair, current):
        curve = self.tables.curve("pfet_01v8", "tt", self.design.temperature, pair.length, PAIR_VSD, 0.0, pair.finger_width)
        return curve.at_density(current / pair.width).gm_id

    def model(self, sizes):
        cmfb_load = sum(sizes[group].units for group in ("cmfb_cc", "cmfb_cr")) * self.cmfb_unit[1]
        return Model(self.tables, self.specification, sizes, cmfb_load, self.swing, self.specification.wiring, self.memo)

    # the integrator's capacitors and switches

    def first_network(self):
        """Cref, the balance capacitors and Cdac as the plan has them, the fewest Cicm units that keep vicm off the
        rails (or the most allowed), and the most Cf units, which the pair search takes."""
        if self._network is None:
            base = input_network.first(self.specification)
            for count in range(1, self.specification.icmfb_most + 1):
                network = dataclasses.replace(base, icmfb=count)
                if constraints.vicm(self.specification, network).met:
                    break
            self._network = network
        return self._network

    def network_of(self, sizes):
        try:
            counts = {group: sizes[group].units for group in ("cref", "dac", "icmfb", "feedback")}
        except KeyError:
            return self.first_network()
        return dataclasses.replace(self.first_network(), reference=counts["cref"], dac=counts["dac"],
                                   icmfb=counts["icmfb"], feedback=counts["feedback"])

    def _switch_junctions(self, sizes, condition):
        """The drain junction and channel capacitance that the switches put on an input and its sense plates, from
        the tables' cdd at the strongest inversion that they hold near vcmi, or none when the sizes hold no
        switches."""
        groups = ("sample_switch", "transfer_switch", "transfer_switch", "reset_input")
        try:
            width = sum(sizes[group].width for group in groups)
        except KeyError:
            return 0.0
        curve = self.tables.curve("nfet_01v8", condition.corner, condition.temperature, SWITCH_LENGTH_UM, 0.05, 0.2,
                                  NARROW)
        return width * curve.at_gm_id(curve.low).cdd_w

    def _feedback(self, model, operating, network):
        """Cf and the input that carries Cx, with Cx and the stray at the top of their ranges and the switches'
        junctions on the input and its sense plates."""
        specification = self.specification
        inputs = (specification.cx_range[1] + specification.stray[1]
                  + (network.reference + network.dac + network.icmfb) * network.unit + specification.input_parasitic
                  + operating.pair_cgg + self._switch_junctions(model.sizes, operating.condition))
        return network.feedback * network.unit, inputs

    def settling(self, model, operating, transconductance=None, network=None):
        """The settling time of the plan's budget with Cx and the stray at the top of their ranges."""
        specification = self.specification
        feedback, inputs = self._feedback(model, operating, network or self.network_of(model.sizes))
        factor = feedback / (feedback + inputs)
        load = model.load(operating) + feedback * inputs / (feedback + inputs)
        constant = load / (factor * (transconductance or operating.transconductance))
        return constant * math.log(1 / specification.settling_accuracy) + specification.slewing + specification.switching

    def common_mode(self, model, operating, network):
        """The output common-mode loop in the integrator, in phase 2 with Cr beside Cc and in phase 1 without it.
        The outputs carry the bench load, the drains and wiring, and Cf in series with the input."""
        sizes = model.sizes
        cc, cr = (sizes[group].units * self.cmfb_unit[1] for group in ("cmfb_cc", "cmfb_cr"))
        feedback, inputs = self._feedback(model, operating, network)
        output = model.load(operating) - model.cmfb_load + feedback * inputs / (feedback + inputs)
        # a controlled part without current leaves its gate near vbn
        node = operating.vbn + (operating.cmfb_offset if math.isfinite(operating.cmfb_offset) else 0.0)
        condition = operating.condition
        return (common_mode.loop(operating, cc + cr, output, model.refresh_switches(condition, node)),
                common_mode.loop(operating, cc, output, model.refresh_switches(condition, node, ("open",))))

    def _pair(self, sizes):
        """The pair's current and width with the best least margin of the unity-gain target and the settling need
        over every hot point."""
        specification = self.specification
        model = self.model(sizes)
        reference = {condition: model.operate(condition) for condition in self.hot}
        low, high = specification.pair_current
        currents = [low + index * PAIR_CURRENT_STEP for index in range(int(round((high - low) / PAIR_CURRENT_STEP)) + 1)]
        fingers = [WIDE[0] + index * PAIR_FINGER_STEP for index in range(int((WIDE[1] - WIDE[0]) / PAIR_FINGER_STEP) + 1)]
        gm_range = self.choice["input_pair"].gm_id
        best = fastest = None
        for current in currents:
            if self._supply(reference, current, sizes["input_pair"].current) > self.current_limit:
                continue
            # the matched array shares a source between neighbouring units, so each unit has an even finger count
            for unit_fingers in PAIR_UNIT_FINGERS:
                for finger in fingers:
                    width = PAIR_UNITS * unit_fingers * finger
                    nominal = self.tables.curve("pfet_01v8", "tt", self.design.temperature, PAIR_LENGTH, PAIR_VSD, 0.0,
                                                finger)
                    try:
                        gm_id = nominal.at_density(current / width).gm_id
                    except TableError:
                        continue
                    if not gm_range[0] <= gm_id <= gm_range[1]:
                        continue
                    margins, slowest = [], math.inf
                    for condition, operating in reference.items():
                        curve = self.tables.curve("pfet_01v8", condition.corner, condition.temperature, PAIR_LENGTH,
                                                  round(operating.pair_vsd, 2), 0.0, finger)
                        try:
                            whole = curve.at_density(current / width).gm_id * current
                        except TableError:
                            margins = None
                            break
                        ratio = operating.transconductance / operating.pair_gm
                        ugf = whole * ratio / TWO_PI / model.load(operating)
                        settling = self.settling(model, operating, whole * ratio)
                        slowest = min(slowest, ugf)
                        margins += [ugf / self.ugf_target - 1, 1 - settling / self.settling_limit]
                    if margins is None:
                        continue
                    fastest = max(fastest or (slowest, current), (slowest, current))
                    if min(margins) < 0:
                        continue
                    found = (min(margins), current, unit_fingers, finger)
                    best = max(best or found, found)
        if best is None:
            raise SizingError([self._short_of_current(reference, fastest, sizes["input_pair"].current)])
        _, current, unit_fingers, finger = best
        width = PAIR_UNITS * unit_fingers * finger
        pair = Transistor("input_pair", "pfet_01v8", width=round(width, 3), length=PAIR_LENGTH,
                          fingers=PAIR_UNITS * unit_fingers, units=PAIR_UNITS, current=current)
        return pair, current

    def _supply(self, reference, current, design):
        """The supply current with the allowances at the hot points, with the pair's design current moved from design
        to current. The tail carries the pair's change at each point in proportion, and the top sources and bias
        stay."""
        specification = self.specification
        allowances = specification.icmfb_current + specification.drive_current + specification.clock_current
        return max(one.supply + 2 * one.pair_current * (current / design - 1) for one in reference.values()) + allowances

    def _short_of_current(self, reference, fastest, design):
        """Why no pair is found: the pair and supply current that the unity-gain target would need, at the gm/ID of
        the fastest pair of the range, which scales the gm with the current, and the supply's limit."""
        if fastest is None:
            return ("input pair: no width of the pair's finger range gives a gm/ID inside its choice within the "
                    f"supply limit of {self.current_limit * 1e6:.4g} uA")
        slowest, current = fastest
        needed = current * self.ugf_target / slowest
        supply = self._supply(reference, needed, design)
        return (f"input pair: the unity-gain target of {self.ugf_target / 1e6:.4g} MHz at every 125 C point needs about "
                f"{needed * 1e6:.3g} uA in each side of the pair, and the specification's range ends at "
                f"{self.specification.pair_current[1] * 1e6:.3g} uA; the supply current would be about "
                f"{supply * 1e6:.4g} uA against the limit of {self.current_limit * 1e6:.4g} uA")

    def _cascode_bias(self, sizes, passes=1):
        """The two cascode bias diodes, each set where the budgets that its voltage trades have equal margins.

        Each search holds the rest of the operating point of every end condition fixed and moves only the diode's
        voltage; the operating point is then taken again, and the search repeated once, since the cascodes' body
        effect follows the diode.
        """
        specification = self.specification
        margin = specification.headroom_margin
        residual = specification.icmfb_residual
        # The headroom budgets are tightest at the low supply, where the outputs swing nearest the rails.
        ends = [one for one in self.conditions
                if one.temperature != specification.temperature_nominal and one.vdd == specification.vdd[0]]
        for _ in range(passes):
            model = self.model(sizes)
            operatings = [model.operate(condition) for condition in ends]
            # pmos: the top source's VSD is the diode's VSG less the PMOS cascode's VSG
            offsets = [one.vcp - one.nominal.top_vsd for one in operatings]
            lows = [one.nominal.top_vdsat + margin for one in operatings]
            highs = [one.condition.vdd - one.outputs["high"].vout - one.outputs["high"].pmos_vdsat - margin
                     for one in operatings]
            currents = [one.branches["pmos_cascode"] for one in operatings]
            sizes = self._triode(sizes, "bias_pmos_triode", ends, currents, offsets, lows, highs)
            # nmos: the cascode source is vcn less the NMOS cascode's VGS, and the folding node lies a drop below
            offsets = [one.vcn - one.nominal.cascode_source for one in operatings]
            drops = [one.nominal.cascode_source - one.nominal.fold for one in operatings]
            lows = [one.sink_vdsat + margin + drop for one, drop in zip(operatings, drops)]
            highs = [min(specification.vcmi - residual + one.pair_vth - margin + drop,
                         one.outputs["low"].vout - one.outputs["low"].nmos_vdsat - margin)
                     for one, drop in zip(operatings, drops)]
            currents = [one.branches["nmos_cascode"] for one in operatings]
            sizes = self._triode(sizes, "bias_nmos_triode", ends, currents, offsets, lows, highs)
        return sizes

    def _triode(self, sizes, group, conditions, currents, offsets, lows, highs):
        """The triode device of a cascode bias whose gate voltage v gives each condition a node at v - offset that
        lies between low and high with the largest least margin.

        A narrow device of one finger takes any length of its choice: it is judged at the swept lengths and, between
        two of them, by interpolating each condition's node in log L. A wide device takes any width at each swept
        length, found by bisection. For each condition the gate voltage of the stack is found once on a grid of the
        triode device's VDS, and any device is judged by interpolation on that grid.
        """
        choice = self.choice[group]
        device = choice.device
        upper = group.replace("triode", "cascode")
        model = self.model(sizes)
        middles = [0.05 + 0.05 * index for index in range(8)]
        gates = [[middle + model.diode(upper, condition, current, vsb=middle).vgs for middle in middles]
                 for condition, current in zip(conditions, currents)]

        def judge(length, width, narrow, nodes_too=False):
            finger = NARROW if narrow else min(max(width / math.ceil(width / WIDE[1] - 1e-9), WIDE[0]), WIDE[1])
            nodes = []
            for condition, current, offset, row in zip(conditions, currents, offsets, gates):
                carried = [self.tables.curve(device, condition.corner, condition.temperature, length, middle, 0.0,
                                             finger).at_vgs(gate).id_w * width for middle, gate in zip(middles, row)]
                if not carried[0] <= current <= carried[-1]:
                    raise OperatingError(f"{group}: W = {width:.3g} um, L = {length:g} um carries the branch current "
                                         f"at no VDS from {middles[0]:g} to {middles[-1]:g} V at {condition}")
                nodes.append(np.interp(current, carried, row) - offset)
            above = min(node - low for node, low in zip(nodes, lows))
            below = min(high - node for node, high in zip(nodes, highs))
            one = drawn(group, device, width, snap_nearest(length), 1, self.specification.bias_branch, narrow=narrow)
            return (min(above, below), above - below, one) + ((nodes,) if nodes_too else ())

        def attempt(*arguments):
            try:
                return judge(*arguments)
            except (TableError, OperatingError, SizeError):
                return None

        def search(settings, judge_at):
            """Judges each setting, then bisects between the first two neighbours whose balances change sign."""
            results = [(setting, judge_at(setting)) for setting in settings]
            found = [result for _, result in results if result]
            valid = [(setting, result) for setting, result in results if result]
            for (low, low_result), (high, high_result) in zip(valid, valid[1:]):
                if (low_result[1] > 0) == (high_result[1] > 0):
                    continue
                rising = high_result[1] > 0
                for _ in range(SEARCH_STEPS):
                    middle = math.sqrt(low * high)
                    result = judge_at(middle)
                    if result is None:
                        break
                    found.append(result)
                    if (result[1] > 0) == rising:
                        high = middle
                    else:
                        low = middle
                    if high / low < 1.01:
                        break
                break
            return found

        shortest, longest = choice.length
        swept = [one for one in LENGTHS if shortest <= one <= longest]
        widths = [WIDE[0] * 16 ** (index / (SAMPLES - 1)) for index in range(SAMPLES)]
        # One narrow finger at any length: judged at the swept lengths, and between two of them by interpolating
        # each condition's node in log L, which the next operating point then checks.
        options, judged = [], []
        for length in swept:
            result = attempt(length, NARROW, True, True)
            if result:
                options.append(result[:3])
                judged.append((length, result[3]))
        for (short, short_nodes), (long, long_nodes) in zip(judged, judged[1:]):
            for step in range(1, INTERPOLATION_STEPS):
                share = step / INTERPOLATION_STEPS
                nodes = [one + share * (other - one) for one, other in zip(short_nodes, long_nodes)]
                length = snap_nearest(short * (long / short) ** share)
                above = min(node - low for node, low in zip(nodes, lows))
                below = min(high - node for node, high in zip(nodes, highs))
                one = drawn(group, device, NARROW, length, 1, self.specification.bias_branch, narrow=True)
                options.append((min(above, below), above - below, one))
        # Wide fingers, at any width and each swept length, give lower voltages still, and are tried only when the
        # narrow finger's voltage is too high even at its shortest length.
        if not any(one[0] >= 0 for one in options) and all(one[1] > 0 for one in options):
            for length in swept:
                options += search(widths, lambda width: attempt(length, width, False))
        if not options:
            raise SizingError([f"{group}: no device of its choice carries the branch current"])
        one = max(options, key=lambda option: option[0])[2]
        return sizes.replaced(group, width=one.width, fingers=one.fingers, units=one.units, length=one.length)

    # checks

    def evaluate(self, sizes):
        """Every constraint at its worst point, and the predictions. Raises SizingError when one is missed."""
        specification = self.specification
        if problems := check_choice(sizes, self.choice):
            raise SizingError(problems)
        model = self.model(sizes)
        try:
            operatings = {condition: model.operate(condition) for condition in self.conditions}
        except (TableError, OperatingError) as error:
            raise SizingError([f"operating point: {error}"]) from None
        judged = [one for budget in constraints.BUDGETS for one in budget(self, model, operatings)]
        predictions = tuple(self._predict(model, operatings[c]) for c in self.conditions)
        nominal_gm_id = self._nominal_gm_id(sizes, operatings[self.design] if self.design in operatings else None)
        network = self.network_of(sizes)
        judged += constraints.integrator(self, model, operatings, network)
        loop = None
        if "icmfb_sense_tail" in {one.group for one in sizes.transistors}:
            loop = icmfb_sizing.design(self.tables, specification, self.corners, network)
            loops = icmfb_sizing.loop_gains(self.tables, specification, self.corners, network, loop.sense,
                                            loop.integrator_units)
            judged += constraints.input_common_mode(specification, loop, loops)
        refuse(judged)
        common = {condition: self.common_mode(model, operating, network) for condition, operating in operatings.items()}
        return Sizing(sizes, tuple(judged), predictions, constraints.window(specification, operatings), nominal_gm_id,
                      network, switch_sizing.size(self.tables, specification, self.corners, network), loop, common)

    def complete(self, sizes, model, operatings):
        """The OTA's sizes with the integrator's capacitors, switches and clock generator. Cf is the fewest units
        whose output step stays within half the swing row and whose settling meets the target, or the most allowed."""
        base = self.first_network()
        for count in range(1, self.specification.feedback_most + 1):
            network = dataclasses.replace(base, feedback=count)
            candidate = self._with_network(sizes, network)
            checks = constraints.integrator(self, self.model(candidate), operatings, network)
            if all(one.met for one in checks if one.name in ("output step", "settling target")):
                break
        try:
            _, devices, capacitors = icmfb_sizing.size(self.tables, self.specification, self.corners, network,
                                                       candidate["bias_reference"])
            candidate = Sizes(tuple(one for one in candidate.transistors if one.group not in icmfb_sizing.GROUPS)
                              + devices,
                              tuple(one for one in candidate.capacitors if one.group != "icmfb_integrator")
                              + capacitors)
            generator = clocks.size(candidate, self.specification)
        except SizeError as error:
            raise SizingError([str(error)]) from None
        return Sizes(tuple(one for one in candidate.transistors if not one.group.startswith("clock_")) + generator,
                     candidate.capacitors)

    def _with_network(self, sizes, network):
        switches = tuple(one.transistor() for one in switch_sizing.size(self.tables, self.specification,
                                                                         self.corners, network))
        ours = {one.group for one in network.capacitors()} | {one.group for one in switches}
        kept = Sizes(tuple(one for one in sizes.transistors if one.group not in ours),
                     tuple(one for one in sizes.capacitors if one.group not in ours))
        return Sizes(kept.transistors + switches, kept.capacitors + network.capacitors())

    def _predict(self, model, operating):
        """What the predict bench measures on the extracted cells, so the load holds the wiring allowance."""
        condition = operating.condition
        load = model.load(operating)
        quartered = None
        if condition.temperature == self.specification.temperature[1]:
            quartered = quartered_ugf(self.tables, condition, model.sizes["input_pair"], operating.pair_current,
                                      operating.pair_vsd, load, operating.transconductance / operating.pair_gm)
        return Prediction(condition, operating.transconductance, operating.transconductance / TWO_PI / load,
                          operating.supply, quartered)

    def _nominal_gm_id(self, sizes, operating):
        """gm/ID of each analog group at tt, 27 C and the nominal supply, from its operating point."""
        found = {}
        if operating is None:
            return found
        model = self.model(sizes)
        condition = operating.condition
        nominal = operating.nominal
        points = {
            "tail": model.device("tail", condition, operating.tail_vsd, 0.0).at_vgs(operating.vbt),
            "input_pair": model.at_current("input_pair", condition, operating.pair_vsd, 0.0, operating.pair_current),
            "sink_fixed": model.device("sink_fixed", condition, nominal.fold, 0.0).at_vgs(operating.vbn),
            "top_source": model.device("top_source", condition, nominal.top_vsd, 0.0).at_vgs(operating.vbp),
            "nmos_cascode": model.at_current("nmos_cascode", condition, nominal.nmos_vds, nominal.cascode_source,
                                             nominal.top_current),
            "pmos_cascode": model.at_current("pmos_cascode", condition, nominal.pmos_vsd, nominal.top_vsd,
                                             nominal.top_current),
            "bias_reference": model.diode("bias_reference", condition, self.specification.ibias),
            "bias_top": model.diode("bias_top", condition, operating.branches["top"]),
            "bias_tail": model.diode("bias_tail", condition, operating.branches["tail"]),
            "bias_pmos_cascode": model.diode("bias_pmos_cascode", condition, operating.branches["pmos_cascode"]),
            "bias_nmos_cascode": model.diode("bias_nmos_cascode", condition, operating.branches["nmos_cascode"]),
            "bias_sink_top": model.device("bias_sink_top", condition, condition.vdd - operating.vbp, 0.0)
            .at_vgs(operating.reference),
            "bias_sink_tail": model.device("bias_sink_tail", condition, condition.vdd - operating.vbt, 0.0)
            .at_vgs(operating.reference),
            "bias_sink_cascode": model.device("bias_sink_cascode", condition, condition.vdd - operating.vcp, 0.0)
            .at_vgs(operating.reference),
            "bias_source": model.device("bias_source", condition, condition.vdd - operating.vcn, 0.0)
            .at_vgs(operating.vbp),
            "bias_vbn_source": model.device("bias_vbn_source", condition, condition.vdd - operating.vbn, 0.0)
            .at_vgs(operating.vbp),
        }
        for group, point in points.items():
            found[group] = point.gm_id
        found["sink_cmfb"] = found["sink_fixed"]
        return found


def refuse(judged):
    """Raises SizingError naming every binding constraint that is missed."""
    failures = [one.message() for one in judged if one.binding and not one.met]
    if failures:
        raise SizingError(failures, judged)


def size(specification, limits, tables, choice=OTA, corners=CORNERS):
    return Sizer(specification, limits, tables, choice, corners).size()
