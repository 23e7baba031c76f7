import dataclasses
import math

from ..tables.lookup import RangeError
from ..tables.sweep import SWITCH_DRIVES, VDS, VSB

# Node voltages are taken to the nearest 10 mV, so that the operating point search reuses its table curves; a
# device's current moves by well under 1 % across that step.
STEP = 1e-2
ITERATIONS = 6
STACK_STEPS = 12
SIDES = ("nominal", "high", "low")
BIAS_GROUPS = ("bias_reference", "bias_sink_top", "bias_sink_tail", "bias_sink_cascode", "bias_top", "bias_tail",
               "bias_source", "bias_pmos_cascode", "bias_pmos_triode", "bias_nmos_cascode", "bias_nmos_triode",
               "bias_vbn_source", "bias_vbn", "bias_vbn_cascode")
OUTPUT_GROUPS = ("top_source", "pmos_cascode", "nmos_cascode", "chopper_output")


class OperatingError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Condition:
    corner: str
    temperature: float
    vdd: float

    def __str__(self):
        return f"{self.corner}, {self.temperature:g} C, {self.vdd:g} V"


@dataclasses.dataclass(frozen=True)
class Output:
    """The output branch of one side with its output held at one voltage. Its output resistance, the two cascodes
    in parallel, is set once the folding node below the NMOS cascode is known."""

    vout: float
    top_current: float
    top_vsd: float
    top_vdsat: float
    cascode_source: float
    fold: float
    chopper_resistance: float
    pmos_vsd: float
    pmos_vdsat: float
    nmos_vds: float
    nmos_vdsat: float
    pmos_resistance: float
    drain_capacitance: float
    cascode_conductance: float
    top_capacitance: float
    top_conductance: float
    nmos_gds: float
    pmos_gds: float
    resistance: float = math.nan


@dataclasses.dataclass(frozen=True)
class Operating:
    """The OTA at one condition, with its inputs at vcmi and its outputs at vcm, as the benches hold it."""

    condition: object
    vcm: float
    reference: float
    vbn: float
    vbp: float
    vbt: float
    vcp: float
    vcn: float
    branches: dict
    tail_current: float
    tail_vsd: float
    tail_vdsat: float
    tail_node: float
    pair_current: float
    pair_vsg: float
    pair_vth: float
    pair_gm: float
    pair_cgg: float
    pair_density: float
    pair_vsd: float
    fixed_current: float
    cmfb_offset: float
    cmfb_gm: float
    cmfb_cgg: float
    sink_vdsat: float
    outputs: dict
    transconductance: float
    supply: float
    fold_capacitance: float

    @property
    def nominal(self):
        return self.outputs["nominal"]

    @property
    def gain_db(self):
        return 20 * math.log10(self.transconductance * self.nominal.resistance)

    @property
    def swing_gain_db(self):
        ends = (self.outputs["high"].resistance + self.outputs["low"].resistance) / 2
        return 20 * math.log10(self.transconductance * ends)

    @property
    def fixed_share(self):
        return self.fixed_current / (self.pair_current + self.nominal.top_current)


def _millivolts(value):
    return round(value / STEP) * STEP


def _inside(value, axis):
    return min(max(_millivolts(value), axis[0]), axis[-1])


class Model:
    """Operating points of a sized OTA from the tables."""

    def __init__(self, tables, specification, sizes, cmfb_load, swing, wiring=0.0, memo=None):
        self.tables = tables
        # results of the bias and output branches, which a search shares between models of unchanged groups
        self.memo = {} if memo is None else memo
        self.specification = specification
        self.sizes = sizes
        self.cmfb_load = cmfb_load
        self.swing = swing
        self.wiring = wiring

    def device(self, group, condition, vds, vsb):
        one = self.sizes[group]
        if not VSB[0] - 1e-9 <= vsb <= VSB[-1] + 1e-9:
            raise OperatingError(f"{group} at {condition}: VSB of {vsb:.3f} V lies outside the tables' {VSB[0]:g} "
                                 f"to {VSB[-1]:g} V")
        return self.tables.curve(one.device, condition.corner, condition.temperature, one.length, _inside(vds, VDS),
                                 _millivolts(vsb), one.finger_width)

    def at_current(self, group, condition, vds, vsb, current, width=None):
        one = self.sizes[group]
        return self.device(group, condition, vds, vsb).at_density(current / (width or one.width))

    def current_at(self, group, condition, vds, vsb, vgs):
        return self.device(group, condition, vds, vsb).at_vgs(vgs).id_w * self.sizes[group].width

    def diode(self, group, condition, current, vsb=0.0):
        vgs = 0.7
        for _ in range(ITERATIONS):
            point = self.at_current(group, condition, vgs, vsb, current)
            if abs(point.vgs - vgs) < 1e-3:
                break
            vgs = point.vgs
        return point

    def replica(self, condition, current, vcn):
        """vbn: the gate voltage of the sinks' replica, whose drain a replica of the NMOS cascode holds near the
        folding node."""
        middle = 0.25
        for _ in range(ITERATIONS):
            replica = self.at_current("bias_vbn", condition, middle, 0.0, current)
            cascode = self.at_current("bias_vbn_cascode", condition, replica.vgs - middle, middle, current)
            new = min(max(vcn - cascode.vgs, VDS[0]), VSB[-1])
            if abs(new - middle) < 1e-3:
                break
            middle = new
        return replica.vgs

    def stack(self, upper, lower, condition, current):
        """The gate voltage of a wide-swing cascode bias: a diode that replicates the cascode, on a device in triode
        whose gate it shares, both carrying current. The lower device's VDS sets the node below the cascode."""

        def surplus(middle):
            diode = self.diode(upper, condition, current, vsb=middle)
            return self.current_at(lower, condition, middle, 0.0, middle + diode.vgs) - current, middle + diode.vgs

        low, high = VDS[0], VSB[-1]
        low_surplus, high_surplus = surplus(low)[0], surplus(high)[0]
        if low_surplus > 0 or high_surplus < 0:
            raise OperatingError(f"{lower} at {condition}: the bias stack carries {current * 1e6:.2f} uA at no VDS "
                                 f"from {low:g} to {high:g} V")
        # regula falsi, with the Illinois halving of a stale end
        side = 0
        for _ in range(STACK_STEPS):
            middle = low + (high - low) * -low_surplus / (high_surplus - low_surplus)
            value, gate = surplus(middle)
            if abs(value) < current * 1e-3 or high - low < 1e-4:
                return gate
            if value < 0:
                low, low_surplus = middle, value
                if side < 0:
                    high_surplus /= 2
                side = -1
            else:
                high, high_surplus = middle, value
                if side > 0:
                    low_surplus /= 2
                side = 1
        return gate

    def switch(self, condition, node, finger, device="nfet", lookup=None):
        """On-conductance per um of a switch of one finger width at a node voltage, with its gate at vdd, or with
        lookup the tables' switch_capacitance its capacitance per um; between the swept drives the figure is
        interpolated linearly."""
        low, high = SWITCH_DRIVES
        drive = min(max(condition.vdd, low), high)
        share = (drive - low) / (high - low)
        lookup = lookup or self.tables.switch
        values = [lookup(condition.corner, condition.temperature, one, min(node, one), finger)[device]
                  for one in (low, high)]
        return values[0] * (1 - share) + values[1] * share

    def refresh_switches(self, condition, node, states=("closed", "open")):
        """The capacitance that the CMFB's switches put on an output at a node voltage in phase 2: the closed
        transmission gate from the output to the top plate of its refresh capacitor, and the open one from that plate
        to vcm. The control node sees the same pair of gates on the bottom plate in phase 2, and one open gate in
        phase 1."""
        key = ("refresh", condition, node, states, self.sizes["cmfb_switch_n"], self.sizes["cmfb_switch_p"])
        if key not in self.memo:
            self.memo[key] = sum(
                one.width * self.switch(condition, node, one.finger_width, f"{device}_{state}",
                                         self.tables.switch_capacitance)
                for device, one in (("nfet", self.sizes["cmfb_switch_n"]), ("pfet", self.sizes["cmfb_switch_p"]))
                for state in states)
        return self.memo[key]

    def bias(self, condition):
        """vbn, the diode voltages vbp, vbt and vcp as source-gate voltages, vcn, the branch currents and the
        reference diode's voltage on ibias."""
        key = ("bias", condition, *(self.sizes[group] for group in BIAS_GROUPS))
        if key not in self.memo:
            self.memo[key] = self._bias(condition)
        return self.memo[key]

    def _bias(self, condition):
        ibias = self.specification.ibias
        reference = self.diode("bias_reference", condition, ibias).vgs
        vdd = condition.vdd
        vbp = vbt = vcp = vcn = vbn = 0.9
        for _ in range(2):
            branches = {"reference": ibias}
            branches["top"] = self.current_at("bias_sink_top", condition, vdd - vbp, 0.0, reference)
            vbp = self.diode("bias_top", condition, branches["top"]).vgs
            branches["tail"] = self.current_at("bias_sink_tail", condition, vdd - vbt, 0.0, reference)
            vbt = self.diode("bias_tail", condition, branches["tail"]).vgs
            branches["pmos_cascode"] = self.current_at("bias_sink_cascode", condition, vdd - vcp, 0.0, reference)
            vcp = self.stack("bias_pmos_cascode", "bias_pmos_triode", condition, branches["pmos_cascode"])
            branches["nmos_cascode"] = self.current_at("bias_source", condition, vdd - vcn, 0.0, vbp)
            vcn = self.stack("bias_nmos_cascode", "bias_nmos_triode", condition, branches["nmos_cascode"])
            branches["vbn"] = self.current_at("bias_vbn_source", condition, vdd - vbn, 0.0, vbp)
            vbn = self.replica(condition, branches["vbn"], vcn)
        return vbn, vbp, vbt, vcp, vcn, branches, reference

    def output(self, condition, vout, vbp, vcp, vcn):
        key = ("output", condition, vout, vbp, vcp, vcn, *(self.sizes[group] for group in OUTPUT_GROUPS))
        if key not in self.memo:
            self.memo[key] = self._output(condition, vout, vbp, vcp, vcn)
        return self.memo[key]

    def _output(self, condition, vout, vbp, vcp, vcn):
        vdd = condition.vdd
        top_vsd, current = 0.25, self.sizes["top_source"].current
        for _ in range(ITERATIONS):
            current = self.current_at("top_source", condition, top_vsd, 0.0, vbp)
            pmos = self.at_current("pmos_cascode", condition, vdd - top_vsd - vout, top_vsd, current)
            new = vcp - pmos.vgs
            if abs(new - top_vsd) < STEP / 2:
                break
            top_vsd = max(new, VDS[0])
        top = self.device("top_source", condition, top_vsd, 0.0).at_vgs(vbp)
        source = 0.3
        for _ in range(ITERATIONS):
            nmos = self.at_current("nmos_cascode", condition, vout - source, source, current)
            new = vcn - nmos.vgs
            if abs(new - source) < STEP / 2:
                break
            source = min(max(new, 0.0), VSB[-1])
        chopper = self.sizes["chopper_output"]
        conductance = self.switch(condition, source, chopper.finger_width) * chopper.width
        resistance = 1.0 / conductance
        fold = source - current * resistance
        pmos_width, nmos_width = self.sizes["pmos_cascode"].width, self.sizes["nmos_cascode"].width
        top_resistance = 1.0 / (top.gds_id * current)
        pmos_gds = pmos.gds_id * current
        pmos_resistance = 1 / pmos_gds + top_resistance + (pmos.gm_id + pmos.gmb_id) * current / pmos_gds * top_resistance
        return Output(vout=vout, top_current=current, top_vsd=top_vsd, top_vdsat=top.vdsat, cascode_source=source,
                      fold=fold, chopper_resistance=resistance, pmos_vsd=vdd - top_vsd - vout, pmos_vdsat=pmos.vdsat,
                      nmos_vds=vout - source, nmos_vdsat=nmos.vdsat,
                      pmos_resistance=pmos_resistance,
                      drain_capacitance=pmos.cdd_w * pmos_width + nmos.cdd_w * nmos_width,
                      cascode_conductance=(nmos.gm_id + nmos.gmb_id + nmos.gds_id) * current,
                      top_capacitance=(top.cdd_w * self.sizes["top_source"].width + pmos.cgg_w * pmos_width
                                       + self.specification.top_wiring),
                      top_conductance=(pmos.gm_id + pmos.gmb_id + pmos.gds_id) * current,
                      nmos_gds=nmos.gds_id * current, pmos_gds=pmos_gds), nmos

    def operate(self, condition):
        try:
            return self._operate(condition)
        except RangeError as error:
            raise OperatingError(f"no operating point at {condition}: {error}") from None

    def _operate(self, condition):
        specification = self.specification
        vcmi = specification.vcmi
        vdd = condition.vdd
        vcm = specification.vcm_fraction * vdd
        swing = self.swing_peak
        vbn, vbp, vbt, vcp, vcn, branches, reference = self.bias(condition)
        sides = {name: self.output(condition, vcm + offset, vbp, vcp, vcn)
                 for name, offset in zip(SIDES, (0.0, swing, -swing))}
        fold = sides["nominal"][0].fold
        tail_node = vcmi + 1.1
        for _ in range(ITERATIONS):
            tail_current = self.current_at("tail", condition, vdd - tail_node, 0.0, vbt)
            pair = self.at_current("input_pair", condition, tail_node - fold, 0.0, tail_current / 2)
            new = vcmi + pair.vgs
            if abs(new - tail_node) < STEP / 2:
                break
            tail_node = new
        tail = self.device("tail", condition, vdd - tail_node, 0.0).at_vgs(vbt)
        pair_current = tail_current / 2
        outputs = {}
        for name, (side, nmos) in sides.items():
            fixed_current = self.current_at("sink_fixed", condition, side.fold, 0.0, vbn)
            needed = pair_current + side.top_current - fixed_current
            fixed = self.device("sink_fixed", condition, side.fold, 0.0).at_vgs(vbn)
            if needed <= 0:
                cmfb_offset = math.nan
                sink_conductance = fixed.gds_id * fixed_current
                cmfb_gm, cmfb_cgg = 0.0, fixed.cgg_w * self.sizes["sink_cmfb"].width
            else:
                cmfb = self.at_current("sink_cmfb", condition, side.fold, 0.0, needed)
                cmfb_offset = cmfb.vgs - vbn
                sink_conductance = fixed.gds_id * fixed_current + cmfb.gds_id * needed
                cmfb_gm, cmfb_cgg = cmfb.gm_id * needed, cmfb.cgg_w * self.sizes["sink_cmfb"].width
            pair_side = self.at_current("input_pair", condition, tail_node - side.fold, 0.0, pair_current)
            down = side.chopper_resistance + 1.0 / (sink_conductance + pair_side.gds_id * pair_current)
            nmos_gds = side.nmos_gds
            nmos_resistance = 1 / nmos_gds + down + (nmos.gm_id + nmos.gmb_id) * side.top_current / nmos_gds * down
            resistance = 1.0 / (1.0 / nmos_resistance + 1.0 / side.pmos_resistance)
            outputs[name] = dataclasses.replace(side, resistance=resistance)
            if name == "nominal":
                nominal_fixed, nominal_offset, sink_vdsat = fixed_current, cmfb_offset, fixed.vdsat
                nominal_cmfb = (cmfb_gm, cmfb_cgg)
                folding_conductance = sink_conductance + pair.gds_id * pair_current
                # the pair's and sinks' drains with their junctions, the cascode's gate over the chopper, and wiring
                # a CMFB part that carries no current still has its drain junction, taken at the fixed part's bias
                sinks = (fixed.cdd_w * self.sizes["sink_fixed"].width
                         + (cmfb if needed > 0 else fixed).cdd_w * self.sizes["sink_cmfb"].width)
                fold_capacitance = (pair_side.cdd_w * self.sizes["input_pair"].width + sinks
                                    + nmos.cgg_w * self.sizes["nmos_cascode"].width + specification.fold_wiring)
        nominal = outputs["nominal"]
        # the short-circuit transconductance: the pair's current divides between the cascode path and the sinks
        path = 1.0 / (nominal.chopper_resistance + 1.0 / nominal.cascode_conductance)
        transconductance = pair.gm_id * pair_current * path / (path + folding_conductance)
        supply = tail_current + 2 * nominal.top_current + sum(branches.values())
        return Operating(
            condition=condition, vcm=vcm, reference=reference, vbn=vbn, vbp=vbp, vbt=vbt, vcp=vcp, vcn=vcn, branches=branches,
            tail_current=tail_current, tail_vsd=vdd - tail_node, tail_vdsat=tail.vdsat, tail_node=tail_node,
            pair_current=pair_current, pair_vsg=pair.vgs, pair_vth=pair.vth, pair_gm=pair.gm_id * pair_current,
            pair_cgg=pair.cgg_w * self.sizes["input_pair"].width, pair_density=pair.id_w,
            pair_vsd=tail_node - fold, fixed_current=nominal_fixed, cmfb_offset=nominal_offset, cmfb_gm=nominal_cmfb[0],
            cmfb_cgg=nominal_cmfb[1], sink_vdsat=sink_vdsat,
            outputs=outputs, transconductance=transconductance, supply=supply, fold_capacitance=fold_capacitance)

    @property
    def swing_peak(self):
        return self.swing / 4

    def load(self, operating):
        """The capacitance on each output: the bench load, the CMFB capacitors with the switches of phase 2, the
        cascode drains, the share of the folding node and the PMOS cascode's source that the cascodes pass on, and the
        wiring allowance."""
        nominal = operating.nominal
        # each cascode's source follows the output by the cascode's gds over its source conductance
        passed = (operating.fold_capacitance * nominal.nmos_gds / nominal.cascode_conductance
                  + nominal.top_capacitance * nominal.pmos_gds / nominal.top_conductance)
        return (self.specification.cload + self.cmfb_load + self.refresh_switches(operating.condition, operating.vcm)
                + nominal.drain_capacitance + passed + self.wiring)


__all__ = ["Condition", "Model", "Operating", "OperatingError", "Output"]
