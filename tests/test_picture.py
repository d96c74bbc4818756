import klayout.db as db
import klayout.lay as lay
import pytest

from dogstim import picture
from dogstim.technology import RuleError


def pixels(path):
    image = lay.PixelBuffer.read_png(str(path))
    return image.width(), image.height(), {image.pixel(x, y) & 0xFFFFFF for x in range(0, image.width(), 7)
                                           for y in range(0, image.height(), 7)}


def test_block_picture_is_drawn_in_colour(written_cell, tmp_path):
    _, gds = written_cell("stim_balance")
    assert picture.main([str(gds), "--out", str(tmp_path)]) == 0
    width, height, colours = pixels(tmp_path / "stim_balance.png")
    assert (width, height) == (picture.WIDTH, picture.HEIGHT)
    assert len(colours - {0xFFFFFF}) > 3


def test_empty_cell_gives_a_blank_picture(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(tmp_path / "empty.gds"))
    assert picture.main([str(tmp_path / "empty.gds"), "--out", str(tmp_path)]) == 0
    assert pixels(tmp_path / "empty.png")[2] == {0xFFFFFF}


def test_missing_layout_fails(tmp_path, capsys):
    assert picture.main([str(tmp_path / "nothing.gds"), "--out", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_missing_kit_fails(monkeypatch, written_cell, tmp_path):
    _, gds = written_cell("stim_balance")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RuleError):
        picture.render(gds, tmp_path / "none.png")
