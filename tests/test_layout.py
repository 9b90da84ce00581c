import os
import shutil
import struct
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ROOT / "layout" / "devices.tcl"
PLOT = ROOT / "scripts" / "plot_layout.py"
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def tcl(script):
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not installed")
    # tclsh reading its standard input reports an error and goes on, so exit on one here
    wrapped = f"if {{[catch {{source {DEVICES}\n{script}\n}} message]}} {{puts stderr $message; exit 1}}\n"
    return subprocess.run(["tclsh"], input=wrapped, text=True, capture_output=True)


def klayout(*args):
    if not Path(KLAYOUT_PYTHON).is_file():
        pytest.fail("no Python with the klayout module")
    return subprocess.run([KLAYOUT_PYTHON, *map(str, args)], text=True, capture_output=True)


# track packing

def test_pack_shares_tracks_between_disjoint_spans():
    run = tcl("puts [rows::pack {{a 0 2} {b 1 3} {c 2.5 4} {d 3.5 5}}]")
    assert run.returncode == 0, run.stderr
    tracks, count = run.stdout.rsplit(maxsplit=1)
    assert int(count) == 2
    assert dict(zip(*[iter(tracks.strip("{}").split())] * 2)) == {"a": "0", "b": "1", "c": "0", "d": "1"}


def test_pack_touching_spans_take_two_tracks():
    run = tcl("puts [lindex [rows::pack {{a 0 2} {b 2 4}}] 1]")
    assert run.stdout.strip() == "2"


def test_pack_refuses_a_garbled_span():
    run = tcl("puts [rows::pack {{a 0 two}}]")
    assert run.returncode != 0


def test_grid_rounds_to_ten_nanometres():
    run = tcl("puts [rows::grid 1.2349]; puts [rows::snap 0.7000000000000001]")
    assert run.stdout.split() == ["1.23", "0.700"]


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
