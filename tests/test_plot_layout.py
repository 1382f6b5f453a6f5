import struct
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "plot_layout.py"
ACTIV, GATPOLY, METAL1 = (1, 0), (5, 0), (8, 0)


def plot(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          timeout=120)


def transistor(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    device = layout.create_cell("device")
    device.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 2, 1))
    device.shapes(layout.layer(*GATPOLY)).insert(db.DBox(0.9, -0.2, 1.1, 1.2))
    for x in (0, 3):
        top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, 0)))
    top.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 1.5, 5, 1.8))
    layout.write(str(path))
    return path


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_tiny_layout_renders_at_the_requested_width(tmp_path):
    png = tmp_path / "tiny.png"
    result = plot(transistor(tmp_path / "tiny.gds"), png, 320)
    assert result.returncode == 0, result.stderr
    assert png.stat().st_size > 0
    width, height = png_size(png)
    assert width == 320
    assert 0 < height < width


def test_missing_gds_exits_nonzero(tmp_path):
    png = tmp_path / "missing.png"
    result = plot(tmp_path / "missing.gds", png)
    assert result.returncode != 0
    assert "missing.gds" in result.stderr
    assert not png.exists()


def test_unreadable_gds_exits_nonzero(tmp_path):
    gds = tmp_path / "garbage.gds"
    gds.write_bytes(b"not a layout")
    result = plot(gds, tmp_path / "garbage.png")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
