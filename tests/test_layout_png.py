"""The layout plot (scripts/layout_png.py): panel sizes and bad inputs."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import layout_png  # noqa: E402


def write_block(path):
    """A 10 x 5 um met1 rectangle as the only cell."""
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    top.shapes(layout.layer(68, 20)).insert(kdb.DBox(0, 0, 10, 5))
    layout.write(str(path))


def test_panel_sizes(tmp_path):
    gds = tmp_path / "block.gds"
    png = tmp_path / "block.png"
    write_block(gds)

    # whole block with a 2% margin (10.4 x 5.4 um), a 4 px rule, a square zoom
    assert layout_png.main([str(gds), str(png), "--width", "100", "--zoom", "0,0,10,10"]) == 0
    import klayout.lay as klay
    image = klay.PixelBuffer.read_png(str(png))
    assert (image.width(), image.height()) == (100, 52 + 4 + 100)

    # without a zoom, the whole block alone
    assert layout_png.main([str(gds), str(png), "--width", "100"]) == 0
    image = klay.PixelBuffer.read_png(str(png))
    assert (image.width(), image.height()) == (100, 52)


def test_zoom_box_order():
    assert layout_png.parse_box("-1,-2,3,4") == [-1.0, -2.0, 3.0, 4.0]
    with pytest.raises(ValueError):
        layout_png.parse_box("3,4,-1,-2")
    with pytest.raises(ValueError):
        layout_png.parse_box("1,2,3")


def test_missing_gds(tmp_path):
    assert layout_png.main([str(tmp_path / "none.gds"), str(tmp_path / "x.png")]) == 1


def test_garbled_gds(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a stream file")
    assert layout_png.main([str(gds), str(tmp_path / "x.png")]) == 1
