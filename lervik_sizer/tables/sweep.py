import dataclasses
import hashlib
import os
from pathlib import Path

import jinja2
import numpy as np

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40.0, 27.0, 125.0)
DEVICES = ("nfet_01v8", "pfet_01v8")
LENGTHS = (0.15, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0)
VDS = (0.1, 0.2, 0.3, 0.4, 0.6, 0.9)
VSB = (0.0, 0.2, 0.4)
VGS_STEP = 0.01
VGS_STOP = 1.8
NOISE_FREQUENCY = 100e3
WIDTH = 5.0

SWITCH_DRIVES = (1.62, 1.98)
SWITCH_STEP = 0.01
SWITCH_WIDTH = 10.0
SWITCH_LENGTH = 0.15

# quantities of a device table, each of shape (length, vds, vsb, vgs)
QUANTITIES = ("id_w", "gm_id", "gds_id", "cgg_w", "cdd_w", "vth", "noise_area")

_ENVIRONMENT = jinja2.Environment(loader=jinja2.PackageLoader("lervik_sizer", "templates"), undefined=jinja2.StrictUndefined,
                                  keep_trailing_newline=True)


class SweepError(RuntimeError):
    pass


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SweepError("PDK_ROOT is not set, so the kit's models can't be found")
    path = Path(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not path.exists():
        raise SweepError(f"the kit's model library {path} is missing")
    return path


def temperature_name(temperature):
    return f"{'m' if temperature < 0 else ''}{abs(temperature):g}"


@dataclasses.dataclass(frozen=True)
class Sweep:
    """One ngspice run: a device table or a switch table at one corner and temperature."""

    kind: str
    corner: str
    temperature: float
    lengths: tuple = LENGTHS
    vds: tuple = VDS
    vsb: tuple = VSB

    @property
    def name(self):
        return f"{self.kind}_{self.corner}_{temperature_name(self.temperature)}"

    @property
    def is_switch(self):
        return self.kind == "switch"

    @property
    def vgs(self):
        return np.round(np.arange(0.0, VGS_STOP + VGS_STEP / 2, VGS_STEP), 6)

    def sign(self):
        return -1.0 if self.kind == "pfet_01v8" else 1.0

    def devices(self):
        return [(f"{index}_{bulk}", length, bulk) for index, length in enumerate(self.lengths) for bulk in range(len(self.vsb))]

    def deck(self):
        if self.is_switch:
            return _ENVIRONMENT.get_template("switch_sweep.sp.j2").render(
                library=library(), corner=self.corner, temperature=f"{self.temperature:g}", drives=SWITCH_DRIVES,
                step=SWITCH_STEP, width=SWITCH_WIDTH, length=SWITCH_LENGTH)
        sign = self.sign()
        devices = self.devices()
        inner = f"m.x{{}}.msky130_fd_pr__{self.kind}"
        dc_vectors = [f"i(Vm{name})" for name, _, _ in devices]
        dc_vectors += [f"@{inner.format(name)}[{part}]" for part in ("gm", "gds", "cgg", "cdd", "vth") for name, _, _ in devices]
        return _ENVIRONMENT.get_template("device_sweep.sp.j2").render(
            device=self.kind, corner=self.corner, temperature=f"{self.temperature:g}", library=library(),
            volts=lambda value: f"{sign * value:.4g}", vds=self.vds, vsb=self.vsb, vgs=self.vgs, vgs_stop=VGS_STOP,
            vgs_step=VGS_STEP, devices=devices, width=f"{WIDTH:g}", frequency=f"{NOISE_FREQUENCY:g}",
            output_sum=" + ".join(f"v(o{name})" for name, _, _ in devices), dc_vectors=dc_vectors,
            noise_vectors=[f"onoise.{inner.format(name)}" for name, _, _ in devices])

    def digest(self):
        """A hash of the deck and of this module, which parses and scales the table, so that a change to either
        makes the stored table stale."""
        return hashlib.sha256(self.deck().encode() + Path(__file__).read_bytes()).hexdigest()


def sweeps(devices=DEVICES, corners=CORNERS, temperatures=TEMPERATURES):
    found = [Sweep(device, corner, temperature) for device in devices for corner in corners for temperature in temperatures]
    return found + [Sweep("switch", corner, temperature) for corner in corners for temperature in temperatures]


def _columns(path, rows, columns):
    if not path.exists():
        raise SweepError(f"ngspice wrote no {path.name}")
    if not path.read_text().strip():
        raise SweepError(f"{path.name} is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SweepError(f"{path.name} is garbled ({error})") from None
    if data.shape != (rows, columns):
        raise SweepError(f"{path.name} holds {data.shape[0]} rows of {data.shape[1]} columns, not {rows} of {columns}")
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path.name} holds a value that is not a number")
    return data


def parse(sweep, folder):
    """The table of a finished run, from the files that its deck wrote."""
    folder = Path(folder)
    if sweep.is_switch:
        points = [int(round(drive / SWITCH_STEP)) + 1 for drive in SWITCH_DRIVES]
        data = _columns(folder / "switch.txt", sum(points), 3)
        tables, start = {}, 0
        for drive, count in zip(SWITCH_DRIVES, points):
            part = data[start:start + count]
            start += count
            tables[f"node_{drive:g}"] = part[:, 0]
            tables[f"nfet_{drive:g}"] = np.abs(part[:, 1]) / SWITCH_WIDTH
            tables[f"pfet_{drive:g}"] = np.abs(part[:, 2]) / SWITCH_WIDTH
        return tables
    devices, vgs = sweep.devices(), sweep.vgs
    count, shape = len(devices), (len(sweep.lengths), len(sweep.vsb))
    dc = _columns(folder / "dc.txt", len(sweep.vds) * len(vgs), 1 + 6 * count)
    noise = _columns(folder / "noise.txt", len(sweep.vds) * len(vgs), 1 + count)

    def arranged(block):
        # rows run over vds, then vgs; columns over length, then vsb
        return np.abs(block).reshape(len(sweep.vds), len(vgs), *shape).transpose(2, 0, 3, 1)

    current, gm, gds, cgg, cdd, vth = (arranged(dc[:, 1 + part * count:1 + (part + 1) * count]) for part in range(6))
    drain_noise = arranged(noise[:, 1:])
    lengths = np.array(sweep.lengths)[:, None, None, None]
    with np.errstate(divide="ignore", invalid="ignore"):
        table = {
            "id_w": current / WIDTH,
            "gm_id": gm / current,
            "gds_id": gds / current,
            "cgg_w": cgg / WIDTH,
            "cdd_w": cdd / WIDTH,
            "vth": vth,
            "noise_area": (drain_noise / gm) ** 2 * WIDTH * lengths,
        }
    return table


def save(sweep, table, path):
    axes = {} if sweep.is_switch else {"length": np.array(sweep.lengths), "vds": np.array(sweep.vds),
                                       "vsb": np.array(sweep.vsb), "vgs": sweep.vgs}
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez(path, kind=sweep.kind, corner=sweep.corner, temperature=sweep.temperature, digest=sweep.digest(),
             **axes, **table)
