import dataclasses
import math

from ..sizes import GRID_NM, SHORTEST_UM, SMALLEST_FINGER_UM, MissingGroup, SizeError, Transistor
from .switches import GATE_LINES

PORTS = ("clk", "rst", "fb_en", "fb_bit", "phi1", "phi1_b", "phi2", "phi2_b", "phi1e", "phi2e", "dac_p_up_b",
         "dac_p_down", "dac_n_up_b", "dac_n_down", "reset", "reset_b", "chop", "chop_b", "vdd", "vss")

# widths in um of the smallest gate of each kind, the pfet twice the nfet for about equal edges, the nand's nfets
# twice as wide because two are in series
SMALLEST = {"inverter": (SMALLEST_FINGER_UM, 2 * SMALLEST_FINGER_UM),
            "nand": (2 * SMALLEST_FINGER_UM, 2 * SMALLEST_FINGER_UM),
            "pass": (SMALLEST_FINGER_UM, SMALLEST_FINGER_UM)}
# Each gate drives at most FANOUT times its own input gate area, which keeps every edge near four gate delays.
FANOUT = 4.0
# A wide device is drawn as repeated one-finger instances. The kit's pfet with fingers near 1.4 um and a total of
# 3 to 5 um stops ngspice at ff and -40 C (Vsat at current temperature is not positive), and one finger of each
# instance keeps every device in the kit's bins under 3 um.
WIDEST_FINGER = 2.0
# Each delay is a chain of long inverters, an even number of them before the late lines and an odd number in each
# phase's end. The first of a chain is loaded by the gate of the second, and its edge sets how far the early line
# leads its late line, or how long both phases stay off between them.
EARLY_LENGTHS = (2.8, 2.8)
FEEDBACK_LENGTHS = (4.0, 4.0, SHORTEST_UM)
# Every pfet is at least 0.18 um long. At ff, 125 C and 1.98 V the kit's pfet leaks 224 nA per um of width when off at
# 0.15 um and 8.2 nA at 0.18 um, and at 0.15 um the generator drew 17 uA there, almost all of it leakage.
SHORTEST_PFET_UM = 0.18
# A latch's keeper is long, so that the gate driving the latch wins against it when the latch opens. With keepers as
# strong as the forward inverters, the slave's keeper at sf and -40 C flipped the closed master through the
# opening pass gate.
KEEPER_LENGTH = 1.0
# The delay chains are fixed, and the clocks bench holds them to a non-overlap of 5 ns and an early lead of 2 ns in s.
# A specification that asks more is refused until the chains are lengthened and the bench run again.
CHECKED = {"non_overlap": 5e-9, "early_edge": 2e-9}


@dataclasses.dataclass(frozen=True)
class Gate:
    """One static gate. A pass gate's inputs are its data, its nfet gate and its pfet gate. A fixed gate keeps its
    smallest size whatever it drives."""

    name: str
    kind: str
    inputs: tuple[str, ...]
    output: str
    length: float = SHORTEST_UM
    fixed: bool = False

    @property
    def gates(self):
        """The nets on the gates of its nfets and of its pfets."""
        if self.kind == "pass":
            return (self.inputs[1],), (self.inputs[2],)
        return self.inputs, self.inputs

    @property
    def lengths(self):
        """The lengths in um of its nfets and its pfets."""
        return self.length, max(self.length, SHORTEST_PFET_UM)

    @property
    def input_unit(self):
        """The gate area in um2 on its first input at its smallest size."""
        return self.input_area(1.0, self.inputs[0])

    def input_area(self, strength, net):
        """The gate area in um2 that the gate puts on one of its input nets at a strength."""
        width_n, width_p = SMALLEST[self.kind]
        length_n, length_p = self.lengths
        gates_n, gates_p = self.gates
        return strength * (width_n * length_n * gates_n.count(net) + width_p * length_p * gates_p.count(net))


def _inverter(name, source, output, **options):
    return Gate(name, "inverter", (source,), output, **options)


def _nand(name, first, second, output, **options):
    return Gate(name, "nand", (first, second), output, **options)


def _pass(name, source, output, gate_n, gate_p):
    return Gate(name, "pass", (source, gate_n, gate_p), output, fixed=True)


def _flip_flop(name, data, slave_n, slave_p, out_b, out):
    """A master latch open while clk is low and a slave latch open while slave_n is high, each a pass gate into an
    inverter with a weak keeper and a clocked pass gate closing the loop. out_b follows data and out is its
    complement."""
    master, slave = f"{name}_master", f"{name}_slave"
    return (_pass(f"{master}_pass", data, master, "master_clock_b", "master_clock"),
            _inverter(f"{master}_inverter", master, f"{master}_b"),
            _inverter(f"{master}_keeper", f"{master}_b", f"{master}_kept", length=KEEPER_LENGTH, fixed=True),
            _pass(f"{master}_hold", f"{master}_kept", master, "master_clock", "master_clock_b"),
            _pass(f"{slave}_pass", f"{master}_b", slave, slave_n, slave_p),
            _inverter(f"{slave}_inverter", slave, out_b),
            _inverter(f"{slave}_keeper", out_b, f"{slave}_kept", length=KEEPER_LENGTH, fixed=True),
            _pass(f"{slave}_hold", f"{slave}_kept", slave, slave_p, slave_n),
            _inverter(f"{slave}_output", out_b, out))


def _delay(name, source, output, lengths):
    """A chain of inverters of the lengths given, fixed at their smallest widths."""
    nets = [source] + [f"{name}_{index + 1}" for index in range(len(lengths) - 1)] + [output]
    return tuple(_inverter(f"{name}_{index + 1}", nets[index], nets[index + 1], length=length, fixed=True)
                 for index, length in enumerate(lengths))


def _phase(number, clock, other):
    """A phase from the nand of its clock level and the other phase's end, its early line, its late lines and its
    own end, which releases the other phase."""
    phase = f"phase{number}"
    late = f"{phase}_delayed"
    return (_nand(f"{phase}_start", clock, f"{other}_ended", f"{phase}_start_b"),
            _inverter(f"{phase}_started", f"{phase}_start_b", f"{phase}_on"),
            _inverter(f"{phase}_early_buffer", f"{phase}_on", f"{phase}_early_b"),
            _inverter(f"{phase}_early", f"{phase}_early_b", f"phi{number}e"),
            *_delay(f"{phase}_delay", f"{phase}_on", late, EARLY_LENGTHS),
            _inverter(f"{phase}_late_buffer", late, f"{phase}_late_b"),
            _inverter(f"{phase}_late", f"{phase}_late_b", f"{phase}_late"),
            _inverter(f"{phase}_complement", f"{phase}_late", f"phi{number}_b"),
            _inverter(f"{phase}_buffer", f"{phase}_late", f"{phase}_late_buffered"),
            _inverter(f"{phase}_true", f"{phase}_late_buffered", f"phi{number}"),
            *_delay(f"{phase}_end", f"{phase}_late", f"{phase}_ended", FEEDBACK_LENGTHS))


def _drive(plate, first, second):
    """A Cdac plate's up and down lines: up in phase 1 when first holds and in phase 2 when second holds, down
    otherwise while either phase is on."""
    return (_nand(f"{plate}_up_phase1", first, "phase1_late", f"{plate}_up_phase1_b"),
            _nand(f"{plate}_up_phase2", second, "phase2_late", f"{plate}_up_phase2_b"),
            _nand(f"{plate}_up", f"{plate}_up_phase1_b", f"{plate}_up_phase2_b", f"{plate}_up"),
            _inverter(f"{plate}_up_b", f"{plate}_up", f"{plate}_up_b"),
            _nand(f"{plate}_down_phase1", f"{first}_b", "phase1_late", f"{plate}_down_phase1_b"),
            _nand(f"{plate}_down_phase2", f"{second}_b", "phase2_late", f"{plate}_down_phase2_b"),
            _nand(f"{plate}_down", f"{plate}_down_phase1_b", f"{plate}_down_phase2_b", f"{plate}_down"))


# The master latches close on clk through four inverters, and the slaves close on the nands of clk, so that at the
# falling edge every slave has closed before its master opens.
GATES = (
    _inverter("clock_input", "clk", "clk_b"),
    _inverter("clock_buffer", "clk_b", "clk_buffered"),
    _inverter("master_delay", "clk_buffered", "master_delayed_b"),
    _inverter("master_delay_buffer", "master_delayed_b", "master_delayed"),
    _inverter("master_clock_inverter", "master_delayed", "master_clock_b"),
    _inverter("master_clock", "master_clock_b", "master_clock"),
    *_phase(1, "clk_buffered", "phase2"),
    *_phase(2, "clk_b", "phase1"),
    _inverter("reset_complement", "rst", "reset_b"),
    _inverter("reset", "reset_b", "reset"),
    # the bit and the enable as the two flip-flops take them: plus for D = +1 and minus for D = -1
    _nand("enable_input", "fb_en", "reset_b", "enable_b"),
    _inverter("enable", "enable_b", "enable"),
    _inverter("bit_complement", "fb_bit", "bit_b"),
    _nand("plus_input", "enable", "fb_bit", "plus_data"),
    _nand("minus_input", "enable", "bit_b", "minus_data"),
    *_flip_flop("plus", "plus_data", "phase1_on", "phase1_start_b", "plus_b", "plus"),
    *_flip_flop("minus", "minus_data", "phase1_on", "phase1_start_b", "minus_b", "minus"),
    *_drive("dac_p", "plus", "minus"),
    *_drive("dac_n", "minus", "plus"),
    # The divider's slave opens two inverters after phi1 itself, so that chop moves once every line of phase 1 is
    # on. On phi1 alone, the nand switched below half of vdd and chop moved a few ps before phi1 crossed it.
    _inverter("chop_wait_b", "phi1", "chop_wait_b"),
    _inverter("chop_wait", "chop_wait_b", "chop_wait"),
    _nand("chop_enable_input", "chop_wait", "clk_buffered", "chop_enable_b"),
    _inverter("chop_enable", "chop_enable_b", "chop_enable"),
    _nand("chop_next", "chop_state_b", "reset_b", "chop_next_b"),
    *_flip_flop("chop", "chop_next_b", "chop_enable", "chop_enable_b", "chop_state_b", "chop_state"),
    _inverter("chop_true", "chop_state_b", "chop"),
    _inverter("chop_complement", "chop_state", "chop_b"),
)
ROUNDS = 20


def groups_of(gate):
    return f"clock_{gate.name}_n", f"clock_{gate.name}_p"


def line_loads(sizes, lines=GATE_LINES):
    """The gate area in um2 that the switches put on each output line."""
    loads = {}
    for line, parts in lines.items():
        area = 0.0
        for group, devices in parts:
            one = sizes[group]
            area += devices * one.unit_width * one.length * one.units
        loads[line] = area
    return loads


def strengths(loads, gates=GATES):
    """Each gate's size as a multiple of its smallest, from the gate area on its output: the lines' loads and the
    inputs of the gates that it drives. The fixed gates break every loop, so the rounds settle."""
    strength = {gate.name: 1.0 for gate in gates}
    for _ in range(ROUNDS):
        area = dict(loads)
        for gate in gates:
            for net in set(gate.inputs):
                area[net] = area.get(net, 0.0) + gate.input_area(strength[gate.name], net)
        found = {gate.name: 1.0 if gate.fixed else max(1.0, area.get(gate.output, 0.0) / FANOUT / gate.input_unit)
                 for gate in gates}
        if found == strength:
            return strength
        strength = found
    raise SizeError(f"the clock generator's gate sizes do not settle in {ROUNDS} rounds")


def device(group, kind, width, length):
    """A device of width um as repeated one-finger instances, none wider than WIDEST_FINGER."""
    units = max(1, math.ceil(width / WIDEST_FINGER - 1e-9))
    finger = max(round(width / units * 1000 / GRID_NM) * GRID_NM / 1000, SMALLEST_FINGER_UM)
    return Transistor(group, kind, width=round(finger * units, 3), length=length, fingers=units, units=units)


def size(sizes, specification, gates=GATES, lines=GATE_LINES):
    """The clock generator's groups, each gate sized for the switch gates and the gates that it drives."""
    beyond = [f"{name} of {getattr(specification, name) * 1e9:g} ns" for name, checked in CHECKED.items()
              if getattr(specification, name) > checked * (1 + 1e-9)]
    if beyond:
        raise SizeError(f"the clock generator's delay chains are checked for {CHECKED['non_overlap'] * 1e9:g} ns of "
                        f"non-overlap and {CHECKED['early_edge'] * 1e9:g} ns of early lead, not {' and '.join(beyond)}")
    try:
        loads = line_loads(sizes, lines)
    except MissingGroup as error:
        raise SizeError(f"the clock generator's loads need the switch group {error.args[0]}") from None
    strength = strengths(loads, gates)
    found = []
    for gate in gates:
        for group, kind, width, length in zip(groups_of(gate), ("nfet_01v8", "pfet_01v8"), SMALLEST[gate.kind],
                                              gate.lengths):
            found.append(device(group, kind, width * strength[gate.name], length))
    return tuple(found)


__all__ = ["CHECKED", "FANOUT", "GATES", "Gate", "PORTS", "device", "groups_of", "line_loads", "size", "strengths"]
