import numpy as np
import pytest

from lervik_sizer import datasheet


def simulation(root, bench, points=1, text=None):
    folder = root / f"sim.{bench}"
    for index in range(points):
        run = folder / "spec" / bench / f"ss_temp_125.0_vdd_1.62_{index}"
        run.mkdir(parents=True)
        if text is not None:
            (run / ("bode.txt" if bench == "ac" else "spectrum.txt")).write_text(text)
    return folder


def written(columns):
    frequency = np.logspace(0, 9, 10)
    return "\n".join(" ".join(f"{value:.6e}" for pair in zip([frequency] * len(columns), columns) for value in
                              (pair[0][index], pair[1][index])) for index in range(len(frequency)))


def test_plots_are_made_from_one_run_of_each_bench(tmp_path):
    bode = written([np.linspace(70, -40, 10), np.linspace(0, -200, 10)])
    spectrum = written([np.linspace(3e-7, 3e-8, 10)])
    assert datasheet.main([str(simulation(tmp_path, "ac", text=bode)), str(simulation(tmp_path, "noise", text=spectrum)),
                           str(tmp_path / "doc")]) == 0
    assert (tmp_path / "doc" / "ota_bode.png").stat().st_size > 0
    assert (tmp_path / "doc" / "ota_noise.png").stat().st_size > 0


@pytest.mark.parametrize("points", [0, 2])
def test_anything_but_one_run_fails(tmp_path, points):
    spectrum = written([np.linspace(3e-7, 3e-8, 10)])
    assert datasheet.main([str(simulation(tmp_path, "ac", points, text="")),
                           str(simulation(tmp_path, "noise", text=spectrum)), str(tmp_path / "doc")]) == 1


@pytest.mark.parametrize("text", [None, "", "1 2 3\n4 5 6\n", "1 70 1 x\n2 60 2 -10\n", "1 nan 1 0\n2 60 2 -10\n"])
def test_a_missing_or_garbled_bode_file_fails(tmp_path, text):
    spectrum = written([np.linspace(3e-7, 3e-8, 10)])
    assert datasheet.main([str(simulation(tmp_path, "ac", text=text)), str(simulation(tmp_path, "noise", text=spectrum)),
                           str(tmp_path / "doc")]) == 1
    assert not (tmp_path / "doc" / "ota_bode.png").exists()
