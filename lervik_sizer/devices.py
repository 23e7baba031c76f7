import dataclasses

from .sizes import SWITCH_LENGTH_UM
from .sizing.clocks import GATES, groups_of

KIT = "sky130_fd_pr__"
SWITCH_LENGTHS = (SWITCH_LENGTH_UM, SWITCH_LENGTH_UM)


@dataclasses.dataclass(frozen=True)
class Choice:
    """The device of a group, with the gm/ID at 27 C and the length in um that it may take; a switch has no gm/ID."""

    group: str
    device: str
    gm_id: tuple[float, float] | None
    length: tuple[float, float]

    @property
    def model(self):
        return KIT + self.device

    @property
    def is_switch(self):
        return self.gm_id is None


@dataclasses.dataclass(frozen=True)
class DeviceChoice:
    choices: tuple[Choice, ...]

    def __getitem__(self, group):
        for choice in self.choices:
            if choice.group == group:
                return choice
        raise KeyError(f"no device is chosen for the group {group}")

    def __contains__(self, group):
        return any(choice.group == group for choice in self.choices)


# From the OTA table of the architecture. Each bias device takes the length of the devices that it biases. The
# lower device of each wide-swing cascode bias works in triode, so it has no gm/ID, and it may take a long channel.
OTA = DeviceChoice((
    Choice("tail", "pfet_01v8", (10.0, 12.0), (1.0, 2.0)),
    Choice("input_pair", "pfet_01v8", (12.0, 16.0), (0.5, 1.0)),
    Choice("sink_fixed", "nfet_01v8", (12.0, 14.0), (4.0, 8.0)),
    Choice("sink_cmfb", "nfet_01v8", (12.0, 14.0), (2.0, 8.0)),
    Choice("nmos_cascode", "nfet_01v8", (15.0, 17.0), (0.5, 1.0)),
    Choice("pmos_cascode", "pfet_01v8", (15.0, 17.0), (0.5, 1.0)),
    Choice("top_source", "pfet_01v8", (12.0, 14.0), (4.0, 8.0)),
    Choice("bias_reference", "nfet_01v8", (12.0, 14.0), (4.0, 8.0)),
    Choice("bias_sink_top", "nfet_01v8", (12.0, 14.0), (4.0, 8.0)),
    Choice("bias_sink_tail", "nfet_01v8", (12.0, 14.0), (4.0, 8.0)),
    Choice("bias_sink_cascode", "nfet_01v8", (12.0, 14.0), (4.0, 8.0)),
    Choice("bias_top", "pfet_01v8", (12.0, 14.0), (4.0, 8.0)),
    Choice("bias_source", "pfet_01v8", (12.0, 14.0), (4.0, 8.0)),
    Choice("bias_tail", "pfet_01v8", (10.0, 12.0), (1.0, 2.0)),
    Choice("bias_pmos_cascode", "pfet_01v8", (12.0, 20.0), (0.5, 1.0)),
    Choice("bias_nmos_cascode", "nfet_01v8", (12.0, 20.0), (0.5, 1.0)),
    Choice("bias_pmos_triode", "pfet_01v8", None, (0.5, 8.0)),
    Choice("bias_nmos_triode", "nfet_01v8", None, (0.5, 8.0)),
    Choice("bias_vbn", "nfet_01v8", (12.0, 14.0), (4.0, 8.0)),
    Choice("bias_vbn_source", "pfet_01v8", (12.0, 14.0), (4.0, 8.0)),
    Choice("bias_vbn_cascode", "nfet_01v8", (12.0, 20.0), (0.5, 1.0)),
    Choice("chopper_input", "nfet_01v8", None, SWITCH_LENGTHS),
    Choice("chopper_output", "nfet_01v8", None, SWITCH_LENGTHS),
    Choice("cmfb_switch_n", "nfet_01v8", None, SWITCH_LENGTHS),
    Choice("cmfb_switch_p", "pfet_01v8", None, SWITCH_LENGTHS),
    Choice("sample_switch", "nfet_01v8", None, SWITCH_LENGTHS),
    Choice("transfer_switch", "nfet_01v8", None, SWITCH_LENGTHS),
    Choice("drive_up", "pfet_01v8", None, SWITCH_LENGTHS),
    Choice("drive_down", "nfet_01v8", None, SWITCH_LENGTHS),
    Choice("dac_up", "pfet_01v8", None, SWITCH_LENGTHS),
    Choice("dac_down", "nfet_01v8", None, SWITCH_LENGTHS),
    Choice("icmfb_switch_n", "nfet_01v8", None, SWITCH_LENGTHS),
    Choice("icmfb_switch_p", "pfet_01v8", None, SWITCH_LENGTHS),
    Choice("reset_input", "nfet_01v8", None, SWITCH_LENGTHS),
    Choice("reset_output_n", "nfet_01v8", None, SWITCH_LENGTHS),
    Choice("reset_output_p", "pfet_01v8", None, SWITCH_LENGTHS),
    Choice("reset_cmfb", "nfet_01v8", None, SWITCH_LENGTHS),
    # the ICMFB's devices, whose lengths lervik_sizer/sizing/icmfb.py sets
    Choice("icmfb_bias_sink", "nfet_01v8", None, (0.5, 8.0)),
    Choice("icmfb_bias_diode", "pfet_01v8", None, (2.0, 2.0)),
    Choice("icmfb_sense_tail", "pfet_01v8", None, (2.0, 2.0)),
    Choice("icmfb_sense_pair", "pfet_01v8", None, (2.0, 2.0)),
    Choice("icmfb_sense_reference", "pfet_01v8", None, (2.0, 2.0)),
    Choice("icmfb_sense_mirror", "nfet_01v8", None, (4.0, 4.0)),
    Choice("icmfb_window", "nfet_01v8", None, SWITCH_LENGTHS),
    Choice("icmfb_amplifier_tail", "pfet_01v8", None, (2.0, 2.0)),
    Choice("icmfb_amplifier_pair", "pfet_01v8", None, (1.0, 1.0)),
    Choice("icmfb_amplifier_mirror", "nfet_01v8", None, (1.0, 1.0)),
    Choice("icmfb_output_sink", "nfet_01v8", None, (1.0, 1.0)),
    Choice("icmfb_output_diode", "pfet_01v8", None, (1.0, 1.0)),
    Choice("icmfb_output_source", "pfet_01v8", None, (1.0, 1.0)),
    Choice("icmfb_preset_n", "nfet_01v8", None, SWITCH_LENGTHS),
    Choice("icmfb_preset_p", "pfet_01v8", None, SWITCH_LENGTHS),
    # the clock generator's gates, each with its nfet and pfet at their lengths
    *(Choice(group, device, None, (length, length)) for gate in GATES
      for group, device, length in zip(groups_of(gate), ("nfet_01v8", "pfet_01v8"), gate.lengths)),
))
