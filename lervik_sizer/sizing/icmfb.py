import dataclasses
import math

from ..sizes import SMALLEST_FINGER_UM, SWITCH_LENGTH_UM, Capacitor, SizeError, Transistor, snap_up
from ..tables.lookup import RangeError, TableError
from ..tables.sweep import FINGERS

# the pfet diode that carries the bias current, and every current source that mirrors it
BIAS_DIODE_WIDTH = 4.0
BIAS_LENGTH = 2.0
SENSE_WIDTH = FINGERS[0]
SENSE_LENGTH = 2.0
# The pair's sources sit about 1.2 V up at -40 C, some 0.4 V under vdd and its well, and its drains at least 0.4 V
# under them.
SENSE_VSD = 0.4
SENSE_VSB = 0.4
AMPLIFIER_LENGTH = 1.0
# The mirror's output sits at vcmi and its diode near 0.65 V, and a long mirror keeps the current error of that
# difference, an offset of the sense pair, small.
MIRROR_LENGTH = 4.0
SWITCH_WIDTH = 0.42
# The preset gate holds vicm at vcm against the amplifier's output while rst is high, where the amplifier's inputs
# are equal and its output current is its small offset.
PRESET_WIDTH = 1.0


@dataclasses.dataclass(frozen=True)
class Loop:
    """The ICMFB's loop gain per period at one point, and the share of the input nodes' common-mode capacitance that
    holds its charge from one phase 2 to the next."""

    where: str
    gain: float
    memory: float

    @property
    def damped(self):
        """True where both poles of the loop are real, (1 - sqrt(memory))^2 >= gain."""
        return self.gain <= (1 - math.sqrt(self.memory)) ** 2

    @property
    def decay(self):
        """The largest factor by which the common-mode error shrinks per period."""
        total = 1 + self.memory - self.gain
        root = total * total - 4 * self.memory
        if root < 0:
            return math.sqrt(self.memory)
        return (total + math.sqrt(root)) / 2


@dataclasses.dataclass(frozen=True)
class Design:
    """The ICMFB's currents in A, its integrating capacitor's units, and its loop where the gain is highest and
    where the error falls slowest."""

    bias: float
    sense: float
    amplifier: float
    output: float
    integrator_units: int
    strongest: Loop
    weakest: Loop

    @property
    def supply(self):
        return self.bias + self.sense + self.amplifier + self.amplifier / 2 + self.output


def common_mode_capacitance(specification, network, cx, stray, spread):
    """Both input nodes' capacitance while phase 1 holds them, and both sense plates' capacitance, in F."""
    unit = network.unit * spread
    nodes = 2 * (network.feedback * unit + specification.input_parasitic)
    plates = (cx + stray + (network.reference + network.dac + network.icmfb) * unit
              + (2 * network.reference + network.dac + network.icmfb) * unit)
    return nodes, plates


def sense_gm_id(tables, corner, temperature, current):
    """gm/ID of one side of the sense pair, two devices of SENSE_WIDTH at half the tail current. Below about
    20 nA/um the pfet's curve folds back in the tables, and there the curve's highest gm/ID stands in, which the
    weak-inversion pair approaches and does not pass."""
    curve = tables.curve("pfet_01v8", corner, temperature, SENSE_LENGTH, SENSE_VSD, SENSE_VSB, SENSE_WIDTH)
    try:
        return curve.at_density(current / 2 / (2 * SENSE_WIDTH)).gm_id
    except RangeError:
        return curve.high


def loop_gains(tables, specification, corners, network, sense, integrator_units):
    """The loop gain per period at every corner, temperature end, capacitance corner and end of the Cx and stray
    ranges. A common-mode error e at the end of phase 2 moves vicm by gm e T / Cint over the next phase 2, which
    moves the next error by 2 Cicm / (C of both nodes and plates) times that, and the input nodes keep their share
    of the error from one phase 2 to the next."""
    values = {}
    for corner in corners:
        for temperature in specification.temperature:
            try:
                gm = sense_gm_id(tables, corner, temperature, sense) * sense / 2
            except TableError as error:
                raise SizeError(f"icmfb: the sense pair at {sense * 1e9:.3g} nA is outside the tables: {error}") \
                    from None
            for name, spread in network.spreads.items():
                integrator = integrator_units * network.unit * spread
                icmfb = network.icmfb * network.unit * spread
                for cx in specification.cx_range:
                    for stray in specification.stray:
                        nodes, plates = common_mode_capacitance(specification, network, cx, stray, spread)
                        where = (f"{corner}, {temperature:g} C, {name} capacitance, Cx = {cx * 1e12:g} pF, "
                                 f"stray {stray * 1e12:g} pF")
                        gain = gm * specification.phase / integrator * 2 * icmfb / (nodes + plates)
                        values[where] = Loop(where, gain, nodes / (nodes + plates))
    return values


def design(tables, specification, corners, network):
    """The sense pair's tail current at which the loop gain at every point is at least the margin over the gain at
    which that point's poles turn complex. From there on the error falls by sqrt(m) per period, the fastest that
    the input nodes' memory m allows, and a lower gain leaves one pole nearer 1."""
    units = specification.icmfb_integrator_units
    margin = 1 + specification.icmfb_damping_margin
    sense = 100e-9
    for _ in range(6):
        loops = loop_gains(tables, specification, corners, network, sense, units)
        sense *= max(margin * (1 - math.sqrt(one.memory)) ** 2 / one.gain for one in loops.values())
    loops = loop_gains(tables, specification, corners, network, sense, units)
    strongest = max(loops.values(), key=lambda loop: loop.gain)
    weakest = max(loops.values(), key=lambda loop: loop.decay)
    found = Design(specification.icmfb_bias, sense, specification.icmfb_amplifier,
                   specification.icmfb_amplifier / 2 * specification.icmfb_output_ratio, units, strongest, weakest)
    if found.supply > specification.icmfb_current:
        raise SizeError(f"icmfb: {found.supply * 1e6:.2f} uA over the {specification.icmfb_current * 1e6:g} uA "
                        f"allowed")
    return found


def size(tables, specification, corners, network, reference):
    """The ICMFB's devices and integrating capacitor. Every current source mirrors one pfet diode, which carries
    the bias current from an nfet that mirrors the OTA's reference device."""
    found = design(tables, specification, corners, network)
    diode = BIAS_DIODE_WIDTH
    ratio = specification.icmfb_output_ratio
    amplifier_diode = snap_up(diode * found.amplifier / 2 / found.bias)

    def device(group, kind, width, length, units=1, current=0.0):
        return Transistor(group, kind, width=width, length=length, fingers=units, units=units, current=current)

    transistors = (
        device("icmfb_bias_sink", "nfet_01v8", snap_up(reference.width * found.bias / specification.ibias),
               reference.length, current=found.bias),
        device("icmfb_bias_diode", "pfet_01v8", diode, BIAS_LENGTH, current=found.bias),
        device("icmfb_sense_tail", "pfet_01v8", snap_up(diode * found.sense / found.bias), BIAS_LENGTH,
               current=found.sense),
        device("icmfb_sense_pair", "pfet_01v8", SENSE_WIDTH, SENSE_LENGTH, current=found.sense / 4),
        device("icmfb_sense_reference", "pfet_01v8", SENSE_WIDTH, SENSE_LENGTH, current=found.sense / 4),
        device("icmfb_sense_mirror", "nfet_01v8", SMALLEST_FINGER_UM * 2, MIRROR_LENGTH, current=found.sense / 2),
        device("icmfb_window", "nfet_01v8", SWITCH_WIDTH, SWITCH_LENGTH_UM),
        device("icmfb_amplifier_tail", "pfet_01v8", snap_up(diode * found.amplifier / found.bias), BIAS_LENGTH,
               current=found.amplifier),
        device("icmfb_amplifier_pair", "pfet_01v8", 2 * SENSE_WIDTH, AMPLIFIER_LENGTH,
               current=found.amplifier / 2),
        device("icmfb_amplifier_mirror", "nfet_01v8", amplifier_diode / 2, AMPLIFIER_LENGTH,
               current=found.amplifier / 2),
        device("icmfb_output_sink", "nfet_01v8", ratio * amplifier_diode / 2, AMPLIFIER_LENGTH, units=ratio,
               current=found.output),
        device("icmfb_output_diode", "pfet_01v8", amplifier_diode, AMPLIFIER_LENGTH, current=found.amplifier / 2),
        device("icmfb_output_source", "pfet_01v8", ratio * amplifier_diode, AMPLIFIER_LENGTH, units=ratio,
               current=found.output),
        device("icmfb_preset_n", "nfet_01v8", PRESET_WIDTH, SWITCH_LENGTH_UM),
        device("icmfb_preset_p", "pfet_01v8", PRESET_WIDTH, SWITCH_LENGTH_UM),
    )
    capacitors = (Capacitor("icmfb_integrator", found.integrator_units, network.side, network.side),)
    return found, transistors, capacitors


GROUPS = ("icmfb_bias_sink", "icmfb_bias_diode", "icmfb_sense_tail", "icmfb_sense_pair", "icmfb_sense_reference",
          "icmfb_sense_mirror", "icmfb_window", "icmfb_amplifier_tail", "icmfb_amplifier_pair",
          "icmfb_amplifier_mirror", "icmfb_output_sink", "icmfb_output_diode", "icmfb_output_source",
          "icmfb_preset_n", "icmfb_preset_p")

__all__ = ["Design", "GROUPS", "Loop", "design", "loop_gains", "size"]
