import struct
import sys
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db")
pytest.importorskip("klayout.lay")

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import layout_png  # noqa: E402


def two_wire_gds(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("wires")
    top.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, 10, 0.5))
    top.shapes(layout.layer(69, 20)).insert(db.DBox(4, -2, 4.5, 3))
    layout.write(str(path))


def test_renders_png_of_requested_size(tmp_path, capsys):
    gds, png = tmp_path / "wires.gds", tmp_path / "wires.png"
    two_wire_gds(gds)
    layout_png.render(str(gds), str(png), 320, 200)
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", data[16:24]) == (320, 200)
    assert "wires: 10.00 x 5.00 um" in capsys.readouterr().out


def test_committed_picture_is_small():
    picture = Path(__file__).resolve().parent.parent / "doc" / "ota_layout.png"
    assert picture.stat().st_size < 200_000
