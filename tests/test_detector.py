from pathlib import Path

import pytest

from omera import characterise, detector, spice

ROOT = Path(__file__).resolve().parent.parent


def test_filters_maps_each_rate(monkeypatch):
    printed = {}
    for rate in range(4):
        printed.update({f"hp_r{rate}": 2e6, f"f1_r{rate}": 50e6, f"f2_r{rate}": 640e6 / (rate + 1),
                        f"g1_r{rate}": 1.0, f"g2_r{rate}": 0.33})

    def run(deck, folder, name, expect=()):
        assert set(expect) == set(printed)
        assert "alter vr1 dc = 1.800" in deck
        return printed

    monkeypatch.setattr(detector.spice, "run", run)
    monkeypatch.setattr(detector, "common", lambda vdd, tune_code: "")
    measured = detector.filters("unused", 1.8, 6)
    assert measured[0] == {"f1": 50e6, "f2": 640e6, "g1": 1.0, "g2": 0.33, "highpass": 2e6}
    assert measured[3]["f2"] == pytest.approx(160e6)


def test_filters_fails_on_a_missing_cutoff(monkeypatch):
    def run(deck, folder, name, expect=()):
        raise spice.SimulationError("no value printed for f2_r3")

    monkeypatch.setattr(detector.spice, "run", run)
    monkeypatch.setattr(detector, "common", lambda vdd, tune_code: "")
    with pytest.raises(spice.SimulationError):
        detector.filters("unused", 1.8, 6)


def balance_ports():
    text = (ROOT / "spice" / "balance.spice").read_text().replace("\n+", " ")
    header = next(line for line in text.splitlines() if line.startswith(".subckt balance "))
    return header.split()[2:]


def instance_nodes(line):
    fields = line.split()
    assert fields[-1] == "balance"
    return fields[1:-1]


def test_balance_ports_carry_the_fifteen_trim_pins():
    ports = balance_ports()
    trims = ports[ports.index("clk") + 1:ports.index("out")]
    assert trims == ["ts"] + [f"tc{bit}" for bit in range(6)] + [f"tf{bit}" for bit in range(8)]
    assert detector.BALANCE_PORTS.split()[11:26] == trims


@pytest.mark.parametrize("path", ["spice/rx_lane.spice", "benches/ctle.sp", "benches/ctle_cal.sp"])
def test_every_balance_instance_has_every_port(path):
    lines = [line for line in (ROOT / path).read_text().splitlines()
             if line.startswith("X") and line.split()[-1] == "balance"]
    assert lines
    for line in lines:
        assert len(instance_nodes(line)) == len(balance_ports())


def test_the_ctle_load_has_every_balance_port(monkeypatch):
    monkeypatch.setattr(spice, "header", lambda: "* header\n")
    text = characterise._ctle_bench(1.8, 0, 15)
    line = next(line for line in text.splitlines() if line.startswith("Xbal "))
    assert len(instance_nodes(line)) == len(balance_ports())


def test_trim_levels_follow_the_logic_order():
    levels = detector.trim_levels((1 << 14) | (5 << 8) | 0x81)
    assert levels["ts"] == 1
    assert [levels[f"tc{bit}"] for bit in range(6)] == [1, 0, 1, 0, 0, 0]
    assert [levels[f"tf{bit}"] for bit in range(8)] == [1, 0, 0, 0, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        detector.trim_levels(1 << 15)
