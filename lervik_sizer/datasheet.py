import argparse
import sys
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure


class DatasheetError(Exception):
    pass


def run_folder(simulation, bench):
    """The one run folder that a 'signoff sim' of one bench at one point leaves."""
    folders = sorted(path for path in (Path(simulation) / "spec" / bench).glob("*") if path.is_dir())
    if len(folders) != 1:
        raise DatasheetError(f"{simulation} holds {len(folders)} runs of {bench}, not one")
    return folders[0]


def columns(path, count):
    """The columns of a file that ngspice's wrdata wrote, each vector after its own frequency column."""
    try:
        text = Path(path).read_text()
        data = np.loadtxt(text.splitlines(), ndmin=2) if text.strip() else np.empty((0, 0))
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    if data.shape[1] != 2 * count or len(data) < 2 or not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path}: expected {count} vectors with their frequencies, {data.shape[1]} columns found")
    return data[:, 0], *(data[:, 2 * index + 1] for index in range(count))


def bode(folder, path, point):
    frequency, gain, phase = columns(Path(folder) / "bode.txt", 2)
    figure = Figure(figsize=(7, 5.5))
    upper, lower = figure.subplots(2, 1, sharex=True)
    upper.semilogx(frequency, gain)
    upper.axhline(0, color="grey", linewidth=0.8)
    upper.set(ylabel="differential gain (dB)")
    lower.semilogx(frequency, phase)
    lower.set(xlabel="frequency (Hz)", ylabel="phase (deg)")
    for axes in (upper, lower):
        axes.grid(True, which="both", alpha=0.3)
    figure.suptitle(f"ota with cmfb, open loop, {point}")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    return path


def spectrum(folder, path, point):
    frequency, density = columns(Path(folder) / "spectrum.txt", 1)
    figure = Figure(figsize=(7, 4))
    axes = figure.subplots()
    axes.loglog(frequency, density * 1e9)
    axes.axvline(1e5, color="grey", linewidth=0.8)
    axes.set(xlabel="frequency (Hz)", ylabel="input-referred noise (nV/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    figure.suptitle(f"ota with cmfb, input-referred noise, {point}")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    return path


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m lervik_sizer.datasheet")
    parser.add_argument("ac", help="folder of a signoff sim of the ac bench at one point")
    parser.add_argument("noise", help="folder of a signoff sim of the noise bench at one point")
    parser.add_argument("folder", help="where the PNG files go")
    options = parser.parse_args(arguments)
    try:
        ac, noise = run_folder(options.ac, "ac"), run_folder(options.noise, "noise")
        Path(options.folder).mkdir(parents=True, exist_ok=True)
        made = [bode(ac, Path(options.folder) / "ota_bode.png", ac.name.replace("_", " ")),
                spectrum(noise, Path(options.folder) / "ota_noise.png", noise.name.replace("_", " "))]
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path in made:
        print(f"datasheet: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
