import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "cpu_reference.py"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, timeout=120)


def test_prints_positive_seconds():
    result = run("300000")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) > 0


def test_more_rounds_take_longer():
    short, long = (float(run(str(rounds)).stdout) for rounds in (200000, 2000000))
    assert long > 3 * short


@pytest.mark.parametrize("arguments", [("lots",), ("0",), ("-5",), ("1.5",), ("10", "20")])
def test_bad_argument_fails(arguments):
    result = run(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cpu_reference:" in result.stderr
