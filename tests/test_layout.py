import os
import struct
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PLOT = ROOT / "scripts" / "plot_layout.py"
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def klayout(*args):
    if not Path(KLAYOUT_PYTHON).is_file():
        pytest.fail("no Python with the klayout module")
    return subprocess.run([KLAYOUT_PYTHON, *map(str, args)], text=True, capture_output=True)


# layout picture

def gds_with_one_box(path):
    script = (
        "import klayout.db as db, sys\n"
        "layout = db.Layout()\n"
        "top = layout.create_cell('box')\n"
        "top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 10000, 2000))\n"
        "layout.write(sys.argv[1])\n"
    )
    run = klayout("-c", script, path)
    assert run.returncode == 0, run.stderr


def png_size(path):
    header = Path(path).read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_plot_writes_a_picture_of_the_requested_size(tmp_path):
    gds = tmp_path / "box.gds"
    gds_with_one_box(gds)
    png = tmp_path / "box.png"
    run = klayout(PLOT, gds, png, "--width", "300", "--height", "100")
    assert run.returncode == 0, run.stderr
    assert png_size(png) == (300, 100)


def test_plot_fails_without_a_layout(tmp_path):
    run = klayout(PLOT, tmp_path / "missing.gds", tmp_path / "out.png")
    assert run.returncode != 0
    assert "make layout" in run.stderr


def test_plot_fails_on_a_garbled_layout(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a stream file at all")
    run = klayout(PLOT, gds, tmp_path / "out.png")
    assert run.returncode != 0
    assert not (tmp_path / "out.png").exists()
