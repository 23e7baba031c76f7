import dataclasses
import hashlib
import os
from pathlib import Path

import jinja2
import numpy as np
import pandas

from ..layout import junctions
from ..sizes import SWITCH_LENGTH_UM

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40.0, 27.0, 125.0)
DEVICES = ("nfet_01v8", "pfet_01v8")
# The lengths hold the kit's bin edges in L with points between them. The finger widths are one narrow width for
# bias devices, drawn at that width only, and the two ends of a span inside the kit's widest bin in W, within which
# the model's parameters move smoothly with 1/W. The span starts just above the 7 um bin edge, because at 7 um
# and L = 8 um the kit's pfet falls into the bin below, whose ff section gives a negative Pclm under body bias
# and stops the run. It ends at twice its start, so that any width from its start up is drawn in fingers inside it.
FINGERS = (2.5, 7.05, 14.1)
FINGER_SPANS = ((2.5, 2.5), (7.05, 14.1))
LENGTHS = (0.15, 0.18, 0.21, 0.25, 0.3, 0.35, 0.42, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0)
VDS = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.75, 0.9, 1.2, 1.5, 1.8)
VSB = (0.0, 0.2, 0.4)
VGS_STEP = 0.01
VGS_STOP = 1.8
NOISE_FREQUENCY = 100e3
# The gate noise hardly moves with VDS in saturation, so it is swept at one VDS and a coarser VGS step, which
# keeps the noise analyses to a small part of the build.
NOISE_VDS = 0.3
NOISE_VGS_START = 0.2
NOISE_VGS_STEP = 0.08

SWITCH_DRIVES = (1.62, 1.98)
SWITCH_STEP = 0.01
# finger widths of the switch table, in um, from the kit's narrowest to the widest switch finger drawn
# the drain's step above the node, in V
SWITCH_STEP_VOLTAGE = 1e-3
SWITCH_WIDTHS = (0.42, 0.55, 0.75, 1.0, 1.5, 2.0, 3.0, 5.0, 7.0, 10.0)

# quantities of a device table, each of shape (finger, length, vds, vsb, vgs)
QUANTITIES = ("id_w", "gm_id", "gds_id", "gmb_id", "cgg_w", "cdd_w", "vth", "noise_area")
# ngspice gives the drain junction and the gate-drain overlap apart from cdd, as capbd and cgdo
DC_PARTS = ("gm", "gds", "gmbs", "cgg", "cdd", "capbd", "cgdo", "vth")
# The parts of a switch's capacitance on a node, closed with both ends on the node and open with one end on it. The
# closed channel is taken as its cgg, which an AC analysis of the closed switch matches within about 2 %.
SWITCH_STATES = {"closed": ("cgg", "cgso", "cgdo", "capbd", "capbs"), "open": ("cdd", "cgdo", "capbd")}
SWITCH_CAPACITANCES = tuple(f"{device[:4]}_{state}" for device in DEVICES for state in SWITCH_STATES)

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


KINDS = (*DEVICES, "switch")


def table_name(kind, corner, temperature):
    return f"{kind}_{corner}_{temperature_name(temperature)}"


@dataclasses.dataclass(frozen=True)
class Sweep:
    """One ngspice run at one corner and temperature, which sweeps both devices and the switches."""

    corner: str
    temperature: float
    fingers: tuple = FINGERS
    lengths: tuple = LENGTHS
    vds: tuple = VDS
    vsb: tuple = VSB

    @property
    def name(self):
        return f"{self.corner}_{temperature_name(self.temperature)}"

    def table_name(self, kind):
        return table_name(kind, self.corner, self.temperature)

    @property
    def vgs(self):
        return np.round(np.arange(0.0, VGS_STOP + VGS_STEP / 2, VGS_STEP), 6)

    @property
    def noise_vgs(self):
        return np.round(np.arange(NOISE_VGS_START, VGS_STOP + NOISE_VGS_STEP / 2, NOISE_VGS_STEP), 6)

    def devices(self):
        """(name, finger width, length, bulk index) of every device of one kind, in the order of the table's axes."""
        return [(f"{finger_index}_{length_index}_{bulk}", finger, length, bulk)
                for finger_index, finger in enumerate(self.fingers) for length_index, length in enumerate(self.lengths)
                for bulk in range(len(self.vsb))]

    def vectors(self, kind):
        inner = f"m.x{kind[0]}{{}}.msky130_fd_pr__{kind}"
        names = [name for name, *_ in self.devices()]
        dc = [f"i(vm{kind[0]}{name})" for name in names]
        dc += [f"@{inner.format(name)}[{part}]" for part in DC_PARTS for name in names]
        return dc, [f"onoise.{inner.format(name)}" for name in names]

    def deck(self):
        vectors = {kind: self.vectors(kind) for kind in DEVICES}
        return _ENVIRONMENT.get_template("device_sweep.sp.j2").render(
            corner=self.corner, temperature=f"{self.temperature:g}", library=library(),
            volts=lambda value: f"{value:.4g}", vds=self.vds, vsb=self.vsb, noise_vds=NOISE_VDS,
            noise_vgs=self.noise_vgs, vgs_stop=VGS_STOP, vgs_step=VGS_STEP, devices=self.devices(),
            frequency=f"{NOISE_FREQUENCY:g}", dc_vectors=vectors["nfet_01v8"][0] + vectors["pfet_01v8"][0],
            noise_vectors=vectors["nfet_01v8"][1] + vectors["pfet_01v8"][1],
            output_sum=" + ".join(f"v(o{kind[0]}{name})" for kind in DEVICES for name, *_ in self.devices()),
            drives=SWITCH_DRIVES, switch_step=SWITCH_STEP, switch_widths=SWITCH_WIDTHS, switch_length=SWITCH_LENGTH_UM,
            switch_vectors=switch_vectors(), switch_step_voltage=f"{SWITCH_STEP_VOLTAGE:g}",
            junction=lambda width: junctions.finger(width).spice(),
            switch_junction=lambda width: junctions.single(width).spice())

    def digest(self):
        """A hash of the deck and of this module, which parses and scales the tables, so that a change to either
        makes the stored tables stale."""
        return hashlib.sha256(self.deck().encode() + Path(__file__).read_bytes()).hexdigest()


def sweeps(corners=CORNERS, temperatures=TEMPERATURES):
    return [Sweep(corner, temperature) for corner in corners for temperature in temperatures]


def _columns(path, rows, columns):
    if not path.exists():
        raise SweepError(f"ngspice wrote no {path.name}")
    if not path.read_text().strip():
        raise SweepError(f"{path.name} is empty")
    try:
        data = pandas.read_csv(path, sep=r"\s+", header=None, dtype=np.float64, engine="c").to_numpy()
    except (ValueError, pandas.errors.ParserError) as error:
        raise SweepError(f"{path.name} is garbled ({error})") from None
    if data.shape != (rows, columns):
        raise SweepError(f"{path.name} holds {data.shape[0]} rows of {data.shape[1]} columns, not {rows} of {columns}")
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path.name} holds a value that is not a number")
    return data


def _raw(path, names, points, plots):
    """The named vectors of each plot of an ngspice binary raw file, as an array (plots, points, names)."""
    if not path.exists():
        raise SweepError(f"ngspice wrote no {path.name}")
    data, start, blocks = path.read_bytes(), 0, []
    if not data:
        raise SweepError(f"{path.name} is empty")
    wanted = [name.lower() for name in names]
    try:
        while start < len(data):
            marker = data.index(b"Binary:\n", start)
            header = data[start:marker].decode()
            fields = dict(line.split(":", 1) for line in header.splitlines() if ":" in line and not line.startswith("\t"))
            count, rows = int(fields["No. Variables"]), int(fields["No. Points"])
            listed = [line.split("\t")[2].lower() for line in header.split("Variables:\n", 1)[1].splitlines()]
            # ngspice writes a device quantity in volts inside v( )
            listed = [name[2:-1] if name.startswith("v(@") else name for name in listed]
            end = marker + 8 + 8 * count * rows
            block = np.frombuffer(data[marker + 8:end], dtype="<f8").reshape(rows, count)
            positions = {name: index for index, name in enumerate(listed)}
            blocks.append(block[:, [positions[name] for name in wanted]])
            start = end
    except (ValueError, KeyError, IndexError, UnicodeDecodeError) as error:
        raise SweepError(f"{path.name} is garbled ({error!r})") from None
    if len(blocks) != plots or any(block.shape != (points, len(wanted)) for block in blocks):
        raise SweepError(f"{path.name} holds {len(blocks)} sweeps, not {plots} of {points} points")
    result = np.stack(blocks)
    if not np.all(np.isfinite(result)):
        raise SweepError(f"{path.name} holds a value that is not a number")
    return result


def switch_vectors():
    """The current of every swept switch, nfets first, in the order of SWITCH_WIDTHS, then each part of the
    capacitance of the closed and the open copies in the same order."""
    currents = [f"i(vs{kind}{index})" for kind in ("n", "p") for index in range(len(SWITCH_WIDTHS))]
    return currents + [f"@m.x{state[0]}{device[0]}{index}.msky130_fd_pr__{device}[{part}]"
                       for device in DEVICES for state, parts in SWITCH_STATES.items() for part in parts
                       for index in range(len(SWITCH_WIDTHS))]


def parse(sweep, folder):
    """The tables of a finished run, one for each kind, from the files that its deck wrote."""
    folder = Path(folder)
    points = [int(round(drive / SWITCH_STEP)) + 1 for drive in SWITCH_DRIVES]
    count = len(SWITCH_WIDTHS)
    data = _columns(folder / "switch.txt", sum(points), 1 + len(switch_vectors()))
    widths = np.array(SWITCH_WIDTHS)
    switch, start = {"width": widths}, 0
    for drive, rows in zip(SWITCH_DRIVES, points):
        part = data[start:start + rows]
        start += rows
        switch[f"node_{drive:g}"] = part[:, 0]
        switch[f"nfet_{drive:g}"] = np.abs(part[:, 1:1 + count].T) / SWITCH_STEP_VOLTAGE / widths[:, None]
        switch[f"pfet_{drive:g}"] = np.abs(part[:, 1 + count:1 + 2 * count].T) / SWITCH_STEP_VOLTAGE / widths[:, None]
        column = 1 + 2 * count
        for name, parts in zip(SWITCH_CAPACITANCES, list(SWITCH_STATES.values()) * len(DEVICES)):
            block = np.abs(part[:, column:column + len(parts) * count]).reshape(rows, len(parts), count)
            switch[f"{name}_{drive:g}"] = block.sum(axis=1).T / widths[:, None]
            column += len(parts) * count
    tables = {"switch": switch}
    devices, vgs, noise_vgs = sweep.devices(), sweep.vgs, sweep.noise_vgs
    count, shape = len(devices), (len(sweep.fingers), len(sweep.lengths), len(sweep.vsb))
    every = [sweep.vectors(kind) for kind in DEVICES]
    dc = _raw(folder / "dc.raw", [name for vectors, _ in every for name in vectors], len(vgs), len(sweep.vds))
    noise = _columns(folder / "noise.txt", len(noise_vgs), 1 + 2 * count)

    def arranged(block):
        # axes of block: vds, vgs, then devices over finger, length and vsb
        return np.abs(block).reshape(block.shape[0], block.shape[1], *shape).transpose(2, 3, 0, 4, 1)

    fingers = np.array(sweep.fingers)[:, None, None, None, None]
    lengths = np.array(sweep.lengths)[None, :, None, None, None]
    vds_index = int(np.argmin(np.abs(np.array(sweep.vds) - NOISE_VDS)))
    for offset, kind in enumerate(DEVICES):
        columns = dc[:, :, offset * (1 + len(DC_PARTS)) * count:(offset + 1) * (1 + len(DC_PARTS)) * count]
        current, gm, gds, gmb, cgg, cdd, junction, overlap, vth = (
            arranged(columns[:, :, part * count:(part + 1) * count]) for part in range(1 + len(DC_PARTS)))
        with np.errstate(divide="ignore", invalid="ignore"):
            # gate noise at the noise points, on the VGS grid of the DC sweeps by log interpolation, held along VDS
            drain_noise = arranged(noise[None, :, 1 + offset * count:1 + (offset + 1) * count])
            gm_noise = np.apply_along_axis(lambda row: np.interp(noise_vgs, vgs, row), -1, gm[:, :, vds_index:vds_index + 1])
            coarse = np.log((drain_noise / gm_noise) ** 2 * fingers * lengths)
            fine = np.apply_along_axis(lambda row: np.interp(vgs, noise_vgs, row), -1, coarse)
            table = {
                "id_w": current / fingers,
                "gm_id": gm / current,
                "gds_id": gds / current,
                "gmb_id": gmb / current,
                "cgg_w": cgg / fingers,
                "cdd_w": (cdd + junction + overlap) / fingers,
                "vth": vth,
                "noise_area": np.broadcast_to(np.exp(fine), current.shape),
            }
        tables[kind] = {name: np.ascontiguousarray(values, dtype=np.float32) for name, values in table.items()}
    return tables


def save(sweep, tables, folder):
    axes = {"finger": np.array(sweep.fingers), "length": np.array(sweep.lengths), "vds": np.array(sweep.vds),
            "vsb": np.array(sweep.vsb), "vgs": sweep.vgs}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    digest = sweep.digest()
    for kind, table in tables.items():
        name = sweep.table_name(kind)
        if kind == "switch":
            np.savez(folder / f"{name}.npz", kind=kind, corner=sweep.corner, temperature=sweep.temperature,
                     digest=digest, **table)
            continue
        # The quantities go into one array beside the axes, which the lookup maps into memory and reads in part.
        np.save(folder / f"{name}.npy", np.stack([table[quantity] for quantity in QUANTITIES]))
        np.savez(folder / f"{name}.npz", kind=kind, corner=sweep.corner, temperature=sweep.temperature, digest=digest,
                 quantities=np.array(QUANTITIES), **axes)
