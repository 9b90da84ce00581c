import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def dry_run(target, *settings):
    if not shutil.which("make"):
        pytest.fail("make is not on the PATH")
    result = subprocess.run(["make", "-n", "-s", target, *settings], cwd=ROOT, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout


def lane_out(*settings):
    found = re.findall(r"signoff sim signoff/omera\.toml lane --corner (\S+) --out (\S+)", dry_run("lane", *settings))
    assert len(found) == 1, found
    return found[0]


def test_each_rate_channel_and_corner_has_its_own_folder():
    folders = {lane_out(f"RATE={rate}", f"CHANNEL={channel}", f"CORNER={corner}")[1]
               for rate in ("2.0", "0.625") for channel in ("ch4db", "ch14db") for corner in ("tt", "ss_hot")}
    assert len(folders) == 8
    assert lane_out("RATE=1.0", "CORNER=ss_hot") == ("ss_hot", "build/lane/ch14db/1.0/ss_hot")


def test_no_folder_holds_another():
    first = lane_out("RATE=1.0", "CORNER=ss_hot")[1]
    second = lane_out("RATE=0.625", "CORNER=tt")[1]
    assert not first.startswith(second + "/") and not second.startswith(first + "/")


def test_plots_read_the_lane_run_of_the_same_settings():
    settings = ("RATE=0.625", "CHANNEL=ch4db", "CORNER=ff_cold")
    out = lane_out(*settings)[1]
    eye = re.findall(r"plot_eye\.py (\S+) (\S+)", dry_run("plots", *settings))
    assert eye == [(f"{out}/spec/lane/ff_cold", "doc/eye_ff_cold.png")]
