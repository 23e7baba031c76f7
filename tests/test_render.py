import re

import klayout.db as db
import matplotlib.image
import numpy as np
import pytest

from lervik_sizer.layout import render


def pixels(path):
    return matplotlib.image.imread(str(path))[..., :3]


def kit_colours(layers):
    """The fill colour of each drawing layer in the kit's layer properties, as red, green and blue from 0 to 255."""
    text = render.layer_properties().read_text()
    found = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        source = re.search(r"<source>(\d+/\d+)@", block)
        if source and source[1] in layers:
            colour = re.search(r"<fill-color>#(\w{6})</fill-color>", block)[1]
            found[source[1]] = tuple(int(colour[index:index + 2], 16) for index in (0, 2, 4))
    assert set(found) == set(layers)
    return found


def test_a_drawn_cell_gives_a_picture_in_the_kits_colours(built, tmp_path):
    png = tmp_path / "pictures" / "input_pair.png"
    assert render.main([str(built / "gds" / "input_pair.gds"), "input_pair", str(png), "--width", "600"]) == 0
    image = pixels(png)
    assert image.shape[1] == 600 and image.shape[0] > 600
    drawn = np.any(image < 0.99, axis=2)
    assert drawn.mean() > 0.3
    colours = {tuple(colour) for colour in np.unique((image[drawn] * 255).round().astype(int), axis=0)}
    # diffusion, poly, li1, met1 and met3
    for layer, colour in kit_colours(("65/20", "66/20", "67/20", "68/20", "70/20")).items():
        assert colour in colours, layer


@pytest.mark.parametrize("gds, cell", [
    pytest.param("absent.gds", "input_pair", id="missing gds"),
    pytest.param("input_pair.gds", "ota", id="missing cell"),
    pytest.param("garbled.gds", "input_pair", id="garbled gds"),
])
def test_a_missing_or_unreadable_gds_or_a_missing_cell_fails(built, tmp_path, capsys, gds, cell):
    (tmp_path / "garbled.gds").write_text("not a layout\n")
    folder = built / "gds" if gds == "input_pair.gds" else tmp_path
    png = tmp_path / "picture.png"
    assert render.main([str(folder / gds), cell, str(png)]) == 1
    assert capsys.readouterr().err.startswith("render: ")
    assert not png.exists()


def test_an_empty_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("ota")
    layout.write(str(tmp_path / "ota.gds"))
    with pytest.raises(render.RenderError, match="holds no shapes"):
        render.render(tmp_path / "ota.gds", "ota", tmp_path / "ota.png")


def test_a_kit_without_layer_properties_fails(built, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(render.RenderError, match="layer properties"):
        render.render(built / "gds" / "input_pair.gds", "input_pair", tmp_path / "input_pair.png")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(render.RenderError, match="PDK_ROOT"):
        render.render(built / "gds" / "input_pair.gds", "input_pair", tmp_path / "input_pair.png")
