import os

import klayout.db as db
import pytest

import layout_png


def small_layout(path, text_layer=(63, 0)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("small")
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 10000, 4000))
    top.shapes(layout.layer(8, 25)).insert(db.Text("port", db.Trans(1000, 1000)))
    top.shapes(layout.layer(*text_layer)).insert(db.Text("sub!", db.Trans(2000, 2000)))
    layout.write(str(path))


def test_renders_a_png(tmp_path):
    gds = tmp_path / "small.gds"
    png = tmp_path / "small.png"
    small_layout(gds)
    assert layout_png.main([str(gds), str(png), "--width", "200", "--height", "100", "--lyp", ""]) == 0
    with open(png, "rb") as handle:
        assert handle.read(8) == b"\x89PNG\r\n\x1a\n"


def test_device_texts_go_and_port_labels_stay(tmp_path):
    gds = tmp_path / "small.gds"
    small_layout(gds)
    layout = db.Layout()
    layout.read(str(gds))
    layout_png.without_device_texts(layout)
    texts = {}
    for index in layout.layer_indexes():
        for shape in layout.top_cell().shapes(index).each(db.Shapes.STexts):
            texts[shape.text_string] = layout.get_info(index).datatype
    assert texts == {"port": 25}


def test_missing_layout_fails(tmp_path):
    assert layout_png.main([str(tmp_path / "none.gds"), str(tmp_path / "none.png")]) == 1
    assert not os.path.exists(tmp_path / "none.png")


def test_garbled_layout_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a stream file")
    assert layout_png.main([str(gds), str(tmp_path / "garbled.png")]) == 1
