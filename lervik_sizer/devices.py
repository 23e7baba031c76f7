import dataclasses

KIT = "sky130_fd_pr__"


@dataclasses.dataclass(frozen=True)
class Choice:
    group: str
    device: str
    gm_id: tuple[float, float]
    length: tuple[float, float]

    @property
    def model(self):
        return KIT + self.device


@dataclasses.dataclass(frozen=True)
class DeviceChoice:
    choices: tuple[Choice, ...]

    def __getitem__(self, group):
        for choice in self.choices:
            if choice.group == group:
                return choice
        raise KeyError(f"no device is chosen for the group {group}")


# gm/ID at 27 C and length in um, from the OTA table of the architecture.
OTA = DeviceChoice((
    Choice("tail", "pfet_01v8", (10.0, 12.0), (1.0, 2.0)),
    Choice("input_pair", "pfet_01v8", (14.0, 16.0), (0.5, 1.0)),
    Choice("sink_fixed", "nfet_01v8", (12.0, 14.0), (4.0, 8.0)),
    Choice("sink_cmfb", "nfet_01v8", (12.0, 14.0), (4.0, 8.0)),
    Choice("nmos_cascode", "nfet_01v8", (15.0, 17.0), (0.5, 1.0)),
    Choice("pmos_cascode", "pfet_01v8", (15.0, 17.0), (0.5, 1.0)),
    Choice("top_source", "pfet_01v8", (12.0, 14.0), (4.0, 8.0)),
    Choice("nmos_bias", "nfet_01v8", (8.0, 12.0), (0.5, 8.0)),
    Choice("pmos_bias", "pfet_01v8", (8.0, 12.0), (0.5, 8.0)),
))
