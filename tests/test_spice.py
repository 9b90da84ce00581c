import re

import numpy as np
import pytest

from omera import spice

DIVIDER = """divider
V1 a 0 1.8
R1 a b 1k
R2 b 0 2k
.control
op
echo "mid_v = $&v(b)"
.endc
.end
"""


def test_printed_figures_are_read(tmp_path):
    values = spice.run(DIVIDER, tmp_path, "divider", expect=["mid_v"])
    assert values["mid_v"] == pytest.approx(1.2, rel=1e-6)


def test_missing_figure_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no value printed for other"):
        spice.run(DIVIDER, tmp_path, "divider", expect=["mid_v", "other"])


def test_unknown_subcircuit_fails(tmp_path):
    deck = DIVIDER.replace("R2 b 0 2k", "X1 b 0 nosuchcell")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "broken")


def test_control_error_fails(tmp_path):
    deck = DIVIDER.replace('echo "mid_v = $&v(b)"', 'echo "mid_v = $&v(nowhere)"')
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "broken")


def test_an_allowed_error_line_is_left_to_the_caller(tmp_path):
    deck = DIVIDER.replace('echo "mid_v = $&v(b)"', 'echo "mid_v = $&v(b)"\necho "Error: time reversal (2->1) here"')
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "strict", expect=["mid_v"])
    values = spice.run(deck, tmp_path, "allowed", expect=["mid_v"], allow=re.compile("time reversal"))
    assert values["mid_v"] == pytest.approx(1.2, rel=1e-6)
    # the allowance covers its own lines alone
    other = deck.replace("time reversal", "singular matrix")
    with pytest.raises(spice.SimulationError):
        spice.run(other, tmp_path, "other", expect=["mid_v"], allow=re.compile("time reversal"))


def test_wrdata_is_read(tmp_path):
    deck = """ramp
V1 a 0 pwl(0 0 1n 1)
R1 a b 1k
R2 b 0 1k
.control
tran 10p 1n
wrdata ramp.txt v(a) v(b)
.endc
.end
"""
    spice.run(deck, tmp_path, "ramp")
    time, waves = spice.read_wrdata(tmp_path / "ramp.txt", 2)
    assert waves.shape == (2, time.size)
    assert np.allclose(waves[1], waves[0] / 2, atol=1e-9)
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "ramp.txt", 3)
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "missing.txt", 2)


def test_environment_is_required(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError, match="SIGNOFF_HEADER"):
        spice.header()


def test_garbled_wrdata_fails(tmp_path):
    (tmp_path / "garbled.txt").write_text("0 1 0 2\n1e-9 x 1e-9 3\n")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "garbled.txt", 2)


def test_extracted_cells_are_read_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench lane\n* ctle, extracted by Magic\n.subckt ctle a b\n.ends\n"
                       "* frontend\n.subckt frontend a b\n.ends\n* slicer, extracted by Magic\n")
    assert spice.extracted_cells(netlist) == ["ctle", "slicer"]
    assert spice.provenance(netlist) == "ctle, slicer extracted by Magic, other cells schematic"


def test_schematic_only_netlist_says_so(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench lane\n* ctle\n.subckt ctle a b\n.ends\n")
    assert spice.extracted_cells(netlist) == []
    assert spice.provenance(netlist) == "every cell schematic"


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.extracted_cells(tmp_path / "none.spice")
