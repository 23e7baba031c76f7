import re

import klayout.db as db
import pytest

from lervik_sizer import lef
from lervik_sizer.layout import cells, cmfb
from lervik_sizer.sizing.first_cut import FIRST_CUT


@pytest.mark.parametrize("name", sorted(cells.ARRAYS))
def test_abstract_has_the_boundary_and_every_port(built, name):
    text = (built / "lef" / f"{name}.lef").read_text()
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{name}.gds"))
    box = layout.cell(name).dbbox()
    size = re.search(r"SIZE (\S+) BY (\S+) ;", text)
    assert (float(size[1]), float(size[2])) == pytest.approx((box.width(), box.height()))
    assert set(re.findall(r"^  PIN (\S+)$", text, re.M)) == set(cells.ARRAYS[name].columns)
    assert re.search(r"^  OBS$", text, re.M) and "LAYER met1" in text


def test_cmfb_abstract_has_the_boundary_and_every_port_with_its_direction(built_cmfb):
    text = (built_cmfb / "lef" / "cmfb.lef").read_text()
    layout = db.Layout()
    layout.read(str(built_cmfb / "gds" / "cmfb.gds"))
    box = layout.cell("cmfb").dbbox()
    size = re.search(r"SIZE (\S+) BY (\S+) ;", text)
    assert (float(size[1]), float(size[2])) == pytest.approx((box.width(), box.height()))
    directions = dict(re.findall(r"^  PIN (\S+)\n    DIRECTION (\S+) ;", text, re.M))
    assert set(directions) == set(cmfb.PORTS) == set(lef.PORTS["cmfb"])
    assert directions["cmfb"] == "OUTPUT" and directions["vdd"] == directions["vss"] == "INOUT"
    assert all(directions[port] == "INPUT" for port in cmfb.PORTS[:9] if port != "cmfb")
    assert "LAYER met4" in text and "LAYER met3" in text


def test_label_on_no_metal_is_refused(tmp_path):
    drawing = cells.draw(cells.INPUT_PAIR, FIRST_CUT)
    drawing.cell.shapes(drawing.layout.layer(70, 5)).insert(db.Text("stray", db.Trans(db.Point(1, 1))))
    path = tmp_path / "input_pair.gds"
    drawing.write(path)
    with pytest.raises(lef.AbstractError, match="stray"):
        lef.abstract(path, "input_pair")


def test_missing_boundary_is_refused(tmp_path):
    drawing = cells.draw(cells.INPUT_PAIR, FIRST_CUT)
    drawing.cell.shapes(drawing.layout.layer(235, 4)).clear()
    path = tmp_path / "input_pair.gds"
    drawing.write(path)
    with pytest.raises(lef.AbstractError, match="boundary"):
        lef.abstract(path, "input_pair")


def test_missing_or_garbled_layout_is_refused(tmp_path):
    with pytest.raises(lef.AbstractError):
        lef.abstract(tmp_path / "none.gds", "input_pair")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout")
    with pytest.raises(lef.AbstractError):
        lef.abstract(garbled, "input_pair")
