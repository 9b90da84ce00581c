import re

import numpy as np
import pytest

from omera import tune_cosim

VDD = 1.8
STEP = 0.1e-9


def record(trials, stop, done_at=None, final=None, fail=0, na=0.65):
    """Waveforms of a search: each trial (start, code, tune high for, crossing after tune or None), pins set
    20 ns ahead of tune, clk rising at 2 ns and every 4 ns after, then done at `done_at` with `final` on the
    pins."""
    time = np.arange(0.0, stop, STEP)
    waves = {name: np.zeros_like(time) for name in tune_cosim.SAVED}
    waves["clk"] = VDD * ((np.round(time / STEP).astype(int) - 20) % 40 < 20)
    waves["x1.na"] = np.full_like(time, na)
    code = np.full_like(time, tune_cosim.RESET_CODE, dtype=int)
    for start, trial, high, crossed in trials:
        code[time >= start - 20e-9] = trial
        waves["tune"][(time >= start) & (time < start + high)] = VDD
        if crossed is not None:
            waves["tune_out"][(time >= start + crossed) & (time < start + high + 1e-9)] = VDD
    if done_at is not None:
        code[time >= done_at - 4e-9] = final
        waves["done"][time >= done_at] = VDD
        waves["fail"][time >= done_at] = VDD * fail
    for bit, name in zip(reversed(range(5)), tune_cosim.PIN_ORDER):
        waves[name] = VDD * ((code >> bit) & 1).astype(float)
    return time, waves


def test_each_trial_reads_its_code_and_crossing():
    # 16 crosses 40 ns after tune, 24 never, 20 at 62.3 ns; each is read from the clk edge 2 ns after tune
    time, waves = record([(100e-9, 16, 42e-9, 40e-9), (300e-9, 24, 80e-9, None), (500e-9, 20, 64.4e-9, 62.3e-9)],
                         800e-9)
    found = tune_cosim.trials(time, waves, VDD)
    assert [code for _, code, _, _, _ in found] == [16, 24, 20]
    assert [rise for rise, _, _, _, _ in found] == pytest.approx([100e-9, 300e-9, 500e-9], abs=0.2e-9)
    # the pins change 20 ns ahead of tune, but 16 has held since the start
    assert found[0][4] is None
    assert [found[1][4], found[2][4]] == pytest.approx([20e-9, 20e-9], abs=0.2e-9)
    assert found[0][2] == pytest.approx(38e-9, abs=0.2e-9)
    assert found[1][2] is None
    assert found[2][2] == pytest.approx(60.3e-9, abs=0.2e-9)
    assert found[0][3] == pytest.approx(0.65)


def test_the_bit_order_follows_the_pins():
    # 1 and 16 differ only in which end of the pins is set
    for code in (1, 16, 6, 12):
        time, waves = record([(100e-9, code, 40e-9, 30e-9)], 200e-9)
        assert tune_cosim.trials(time, waves, VDD)[0][1] == code


def test_the_outcome_is_the_final_code_and_time_to_done():
    time, waves = record([(100e-9, 16, 42e-9, 40e-9)], 400e-9, done_at=250e-9, final=23)
    assert tune_cosim.outcome(time, waves, VDD, 50e-9) == (23, 0, pytest.approx(200e-9, abs=0.2e-9))
    time, waves = record([(100e-9, 31, 42e-9, None)], 400e-9, done_at=250e-9, final=31, fail=1)
    assert tune_cosim.outcome(time, waves, VDD, 50e-9)[:2] == (31, 1)


def test_no_done_gives_no_outcome():
    time, waves = record([(100e-9, 16, 42e-9, 40e-9)], 400e-9)
    assert tune_cosim.outcome(time, waves, VDD, 50e-9) == (None, None, None)


def test_an_undecided_pin_fails():
    time, waves = record([(100e-9, 16, 42e-9, 40e-9)], 200e-9)
    waves["g2"][:] = VDD / 2
    with pytest.raises(ValueError):
        tune_cosim.trials(time, waves, VDD)


def test_a_crossing_before_the_clk_edge_is_not_read():
    # tune_out rising 1 ns after tune, before the edge that starts the replica, is not its crossing
    time, waves = record([(100e-9, 16, 42e-9, 1e-9)], 200e-9)
    assert tune_cosim.trials(time, waves, VDD)[0][2] is None


def test_a_tune_pulse_with_no_clk_edge_fails():
    time, waves = record([(100e-9, 16, 42e-9, 40e-9)], 200e-9)
    waves["clk"][:] = 0
    with pytest.raises(ValueError):
        tune_cosim.trials(time, waves, VDD)


def test_tune_out_high_as_tune_rises_fails():
    time, waves = record([(100e-9, 16, 42e-9, 40e-9)], 200e-9)
    waves["tune_out"][:] = VDD
    with pytest.raises(ValueError):
        tune_cosim.trials(time, waves, VDD)


def test_a_garbled_record_fails():
    time, waves = record([(100e-9, 16, 42e-9, 40e-9)], 200e-9)
    waves["tune"][5] = np.nan
    with pytest.raises(ValueError):
        tune_cosim.trials(time, waves, VDD)


def test_the_time_out_is_the_sequencers():
    # 625 clk_word cycles of 8 ns at 2 Gb/s and 196 of 25.6 ns at 0.625 Gb/s
    assert tune_cosim.timeout(0) == pytest.approx(5.0e-6)
    assert tune_cosim.timeout(3) == pytest.approx(5.0176e-6)
    text = (tune_cosim.ROOT / "rtl" / "sequencer.sv").read_text()
    assert re.search(r"TUNE:\s+limit = five_us;", text)
    branches = re.findall(r"five_us\s+= 16'd(\d+);", text)
    assert [int(value) for value in branches] == [tune_cosim.TIMEOUT_WORDS[rate] for rate in range(4)]


def test_a_short_reversal_with_no_input_inside_is_kept():
    log = ["something else", "Error: time reversal (3.146e-06->3.145916191e-06) in Icarus Shim VPI!"]
    found = tune_cosim.time_reversals(log, [3.0e-6, 3.2e-6])
    assert found == [(pytest.approx(3.146e-6), pytest.approx(3.145916191e-6))]
    assert tune_cosim.time_reversals(["no reversal here"], []) == []


def test_a_long_reversal_fails():
    # 200 ps, twice the limit
    with pytest.raises(ValueError):
        tune_cosim.time_reversals(["Error: time reversal (3.1462e-06->3.1460e-06) in Icarus Shim VPI!"], [])


def test_a_reversal_with_tune_out_moving_inside_fails():
    with pytest.raises(ValueError):
        tune_cosim.time_reversals(["Error: time reversal (3.146e-06->3.14592e-06) in Icarus Shim VPI!"],
                                  [3.14595e-06])


def test_a_reversal_that_runs_forward_or_is_garbled_fails():
    for line in ["Error: time reversal (3.14592e-06->3.146e-06) in Icarus Shim VPI!",
                 "Error: time reversal (garbled) in Icarus Shim VPI!"]:
        with pytest.raises(ValueError):
            tune_cosim.time_reversals([line], [])


@pytest.fixture
def signoff_files(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/netlist.spice")


def test_the_deck_puts_the_logic_delays_on_tune_and_tune_out(signoff_files):
    deck = tune_cosim.search_deck(VDD, 0, "tune_path.vvp", tune_cosim.Path("/lib"), 5e-6, (2.3e-9, -0.03e-9))
    out = re.search(r"^\.model out_delay d_buffer rise_delay=(\S+) fall_delay=(\S+)$", deck, re.MULTILINE)
    into = re.search(r"^\.model in_delay d_buffer rise_delay=(\S+) fall_delay=(\S+)$", deck, re.MULTILINE)
    # out: 2.3 ns less the cell's 0.1 ns lead, the co-simulation's 0.1 ns and half of the 0.1 ns pin edge
    assert float(out.group(1)) == float(out.group(2)) == pytest.approx(2.05e-9, rel=1e-3)
    # in: -0.03 ns and the 0.1 ns lead, less the input bridge's 1 ps
    assert float(into.group(1)) == float(into.group(2)) == pytest.approx(0.069e-9, rel=1e-3)
    assert "Adelay_out d_tune_logic d_tune out_delay" in deck
    assert "Adelay_in d_tune_out_cell d_tune_out in_delay" in deck
    assert re.search(r"^Asearch \[[^]]*d_tune_out\] \[[^]]*d_tune_logic d_racing d_done d_fail\] search$", deck,
                     re.MULTILINE)


def test_the_cells_clock_leads_the_logics_and_is_gated_by_racing(signoff_files):
    # tune_path's clk_div first rises at 3 ns at 2 Gb/s and 7.4 ns at 0.625 Gb/s; the cell's 0.1 ns before
    for rate_code, period in ((0, 4e-9), (3, 12.8e-9)):
        deck = tune_cosim.search_deck(VDD, rate_code, "tune_path.vvp", tune_cosim.Path("/lib"), 5e-6,
                                      (2.3e-9, 0.03e-9))
        found = re.search(r"^Vclk_free clk_free 0 pulse\(0 \S+ (\S+) (\S+) \S+ (\S+) (\S+)\)$", deck, re.MULTILINE)
        delay, edge, high, every = (float(found.group(index)) for index in range(1, 5))
        assert delay + edge / 2 == pytest.approx(1e-9 + period / 2 - 0.1e-9, abs=1e-13)
        assert every == pytest.approx(period)
        assert high + edge == pytest.approx(period / 2)
        assert re.search(r"^Bclk clk 0 V = v\(clk_free\) \* v\(racing\) / 1\.800$", deck, re.MULTILINE)
        assert re.search(r"^Asearch \[[^]]*\] \[[^]]* d_tune_logic d_racing d_done d_fail\] search$", deck,
                         re.MULTILINE)
        assert re.search(r"^Apins \[[^]]* d_tune d_racing d_done d_fail\] \[[^]]* tune racing done fail\] to_pins$",
                         deck, re.MULTILINE)


def test_the_half_periods_are_tune_paths():
    text = (tune_cosim.ROOT / "tb" / "tune_path.sv").read_text()
    halves = [float(value) * 1e-9 for value in re.findall(r"2'd[0-2]:\s+half = ([0-9.]+);|default: half = ([0-9.]+);",
                                                          text) for value in value if value]
    assert halves == pytest.approx([tune_cosim.HALF_PERIOD[rate] for rate in range(4)], abs=1e-15)
    assert re.search(r"output logic\s+tune,\s+output logic\s+racing,\s+output logic\s+done_pin", text)
    assert re.search(r"always @\(negedge clk_div\)\s+racing <= tune;", text)


def test_delays_that_leave_no_room_fail(signoff_files):
    with pytest.raises(ValueError, match="no room"):
        tune_cosim.search_deck(VDD, 0, "tune_path.vvp", tune_cosim.Path("/lib"), 5e-6, (0.2e-9, 0.0))
    with pytest.raises(ValueError, match="no room"):
        tune_cosim.search_deck(VDD, 0, "tune_path.vvp", tune_cosim.Path("/lib"), 5e-6, (2.3e-9, -0.2e-9))


def test_tune_too_late_for_the_next_edge_fails(signoff_files):
    with pytest.raises(ValueError, match="next edge"):
        tune_cosim.search_deck(VDD, 0, "tune_path.vvp", tune_cosim.Path("/lib"), 5e-6, (3.8e-9, 0.0))
    tune_cosim.search_deck(VDD, 3, "tune_path.vvp", tune_cosim.Path("/lib"), 5e-6, (3.8e-9, 0.0))


def test_the_first_edge_follows_tune_path_clock():
    text = (tune_cosim.ROOT / "tb" / "tune_path.sv").read_text()
    assert re.search(r"initial begin\s+#1;\s+forever #\(half\) clk_div = ~clk_div;", text)
    assert tune_cosim.first_edge(0) == pytest.approx(3e-9)
    assert tune_cosim.first_edge(3) == pytest.approx(7.4e-9)
