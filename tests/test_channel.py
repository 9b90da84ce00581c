import subprocess
from pathlib import Path

import numpy as np
import pytest

from omera import channel

ROOT = Path(__file__).resolve().parent.parent
UI = 500e-12
EDGE = 40e-12


def test_generated_ladders_are_current():
    line = channel.Stripline()
    for name, target in channel.CHANNELS.items():
        committed = (ROOT / "benches" / "channel" / f"{name}.spice").read_text()
        length = channel.length_for_loss(line, target)
        body = channel.ladder_netlist(line, length, name)
        assert committed.endswith(body), f"{name}.spice differs from scripts/gen_channel.py's output"


@pytest.mark.parametrize("name, target", sorted(channel.CHANNELS.items()))
def test_loss_at_1ghz(name, target):
    line = channel.Stripline()
    assert channel.loss_db(line, channel.length_for_loss(line, target)) == pytest.approx(target, abs=0.01)


def test_loss_grows_with_frequency_and_length():
    line = channel.Stripline()
    frequency = np.logspace(7, 10, 30)
    short = -20 * np.log10(np.abs(channel.s21(line, 0.3, frequency)))
    long = -20 * np.log10(np.abs(channel.s21(line, 0.6, frequency)))
    assert np.all(np.diff(short) > 0)
    assert np.all(long > short)
    assert long[-1] == pytest.approx(2 * short[-1], rel=0.1)


def test_mismatch_known_answers():
    time = np.arange(400) * 1e-12
    predicted = np.exp(-(((time - 200e-12) / 30e-12) ** 2))
    same = channel.pulse_mismatch(time, predicted, predicted)
    assert same["peak_error"] == 0 and same["rms_error"] == 0 and same["peak_time_error"] == 0

    half = channel.pulse_mismatch(time, predicted / 2, predicted)
    assert half["peak_error"] == pytest.approx(-0.5)
    flipped = channel.pulse_mismatch(time, -predicted, predicted)
    assert flipped["peak_error"] == pytest.approx(-2.0)
    late = channel.pulse_mismatch(time, np.roll(predicted, 10), predicted)
    assert late["peak_time_error"] == pytest.approx(10e-12)
    early = channel.pulse_mismatch(time, np.roll(predicted, -10), predicted)
    assert early["peak_time_error"] == pytest.approx(-10e-12)


@pytest.mark.parametrize("bad", [
    (np.arange(4.0), np.zeros(4), np.zeros(4)),
    (np.arange(100.0), np.full(100, np.nan), np.ones(100)),
    (np.arange(100.0)[::-1], np.ones(100), np.ones(100)),
    (np.arange(100.0), np.ones(99), np.ones(100)),
])
def test_mismatch_rejects_bad_input(bad):
    with pytest.raises(ValueError):
        channel.pulse_mismatch(*bad)


def simulate_pulse(folder, name, stop, step):
    deck = f"""{name} pulse response
.include {ROOT / 'benches' / 'channel' / (name + '.spice')}
Vs src 0 pwl(0 0 {EDGE / 2:.4e} 0 {3 * EDGE / 2:.4e} 1 {UI + EDGE / 2:.4e} 1 {UI + 3 * EDGE / 2:.4e} 0)
Rs src inp 50
Vn inn 0 0
Xch inp inn outp outn {name}
Rl outp 0 50
Rm outn 0 50
.control
set num_threads=1
tran {step:.3e} {stop:.3e} 0 {step:.3e}
linearize v(outp)
wrdata pulse.txt v(outp)
.endc
.end
"""
    (folder / "pulse.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    table = np.loadtxt(folder / "pulse.txt")
    return table[:, 0], table[:, 1]


def test_ladder_pulse_matches_s21(tmp_path):
    line = channel.Stripline()
    length = channel.length_for_loss(line, channel.CHANNELS["ch14db"])
    step, stop = 2e-12, 24e-9
    sim_time, sim_out = simulate_pulse(tmp_path, "ch14db", stop, step)

    time = np.arange(int(round(4 * stop / step))) * step
    predicted = channel.pulse_response(line, length, time, UI, EDGE, delay=EDGE / 2)
    predicted = np.interp(sim_time, time, predicted)
    result = channel.pulse_mismatch(sim_time, sim_out, predicted)
    assert abs(result["peak_error"]) < 0.01
    assert result["rms_error"] < 0.01
    assert abs(result["peak_time_error"]) < 5e-12
