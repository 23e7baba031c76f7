import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from lervik_sizer.layout import capacitors
from lervik_sizer.layout.layers import LAYERS, METALS
from lervik_sizer.layout.measure import MeasureError

from conftest import ROOT

SCRIPT = ROOT / "tests" / "faults" / "cmfb_short.py"


def _short(path):
    environment = {**os.environ, "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))}
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)


def _region(path, key):
    layout = db.Layout()
    layout.read(str(path))
    return db.Region(layout.cell("cmfb").begin_shapes_rec(layout.layer(*LAYERS[key]))).merged()


def _copy(built_cmfb, tmp_path):
    path = tmp_path / "cmfb.gds"
    shutil.copy(built_cmfb / "gds" / "cmfb.gds", path)
    return path


def test_cmfb_short_joins_the_plates_of_the_outp_cc(built_cmfb, tmp_path):
    path = _copy(built_cmfb, tmp_path)
    before = capacitors.units(path, "cmfb")
    done = _short(path)
    assert done.returncode == 0, done.stderr
    with pytest.raises(MeasureError, match="has its plates on one net"):
        capacitors.units(path, "cmfb")

    # one via3 beside the outp Cc, on its bottom plate, under metal 4 that reaches its top plate
    original = built_cmfb / "gds" / "cmfb.gds"
    via = _region(path, "via3") - _region(original, "via3")
    bridge = _region(path, "met4") - _region(original, "met4")
    centres = [db.Box(round(unit.x * 1000) - 1, round(unit.y * 1000) - 1, round(unit.x * 1000) + 1,
                      round(unit.y * 1000) + 1) for unit in before if unit.top == "outp"]
    outp_cc = _region(original, "capm").interacting(db.Region(centres))
    assert via.count() == 1
    assert (via & _region(original, "capm")).is_empty()
    assert (via - _region(original, "met3").interacting(outp_cc)).is_empty()
    assert not bridge.is_empty()
    assert not (_region(path, "met4").interacting(via) & outp_cc).is_empty()


def _without_cell(layout):
    layout.rename_cell(layout.cell("cmfb").cell_index(), "other")


def _without_mim(layout):
    layout.clear_layer(layout.layer(*LAYERS["capm"]))


def _without_outp(layout):
    label = layout.layer(*METALS["met3"][3])
    for shape in layout.cell("cmfb").shapes(label).each():
        if shape.text_string == "outp":
            shape.text_string = "outq"


@pytest.mark.parametrize("damage, says", [(_without_cell, "holds no cell cmfb"), (_without_mim, "has no MiM unit"),
                                          (_without_outp, "holds no Cc from outp to cmfb")],
                         ids=["no_cell", "no_mim", "no_outp_label"])
def test_cmfb_short_refuses_a_gds_without_the_cc(built_cmfb, tmp_path, damage, says):
    path = _copy(built_cmfb, tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    damage(layout)
    layout.write(str(path))
    written = path.read_bytes()
    done = _short(path)
    assert done.returncode != 0
    assert says in done.stderr
    assert path.read_bytes() == written


def test_cmfb_short_refuses_a_missing_file(tmp_path):
    done = _short(tmp_path / "none.gds")
    assert done.returncode != 0
    assert "is not a readable layout" in done.stderr
    assert not (tmp_path / "none.gds").exists()
