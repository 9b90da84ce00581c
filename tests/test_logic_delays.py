import json

import pytest

from omera import logic_delays

# the two reports' lines that the reader needs, as OpenROAD prints them (figures typed in)
REPORT = """OpenROAD banner
== out
Startpoint: tuning.tune_pin$_DFFE_PN0P_
            (rising edge-triggered flip-flop clocked by clk_div)
Endpoint: tune (output port clocked by clk_div)
   0.6886    1.2983 ^ tuning.tune_pin$_DFFE_PN0P_/Q (sky130_fd_sc_hd__dfrtp_1)
   0.7637    2.0620 ^ output97/X (sky130_fd_sc_hd__clkdlybuf4s15_1)
             2.0620   data arrival time

             4.0000   data required time
-------------------------------------------------------------
             4.0000   data required time
            -2.0620   data arrival time
-------------------------------------------------------------
             1.9380   slack (MET)

== in
Startpoint: tune_out (input port clocked by clk_div)
Endpoint: tuning.crossing_sync.meta$_DFF_PN0_
             0.3217   data arrival time

  -0.1276    4.4808   library setup time
             4.4808   data required time
-------------------------------------------------------------
             4.4808   data required time
            -0.3217   data arrival time
-------------------------------------------------------------
             4.1590   slack (MET)
"""


def test_the_report_reads_both_delays_and_their_registers():
    out_ns, in_ns, start, end = logic_delays.read(REPORT)
    assert out_ns == pytest.approx(2.0620)
    # arrival at D less (required less one period): 0.3217 - 0.4808
    assert in_ns == pytest.approx(-0.1591)
    assert (start, end) == ("tuning.tune_pin$_DFFE_PN0P_", "tuning.crossing_sync.meta$_DFF_PN0_")


def test_the_two_reports_in_either_order_read_alike():
    out, into = REPORT.split("== in")
    swapped = "== in" + into + out
    assert logic_delays.read(swapped) == logic_delays.read(REPORT)


@pytest.mark.parametrize("dropped", ["== out", "Startpoint", "Endpoint", "data arrival", "data required"])
def test_a_report_without_a_figure_fails(dropped):
    text = "\n".join(line for line in REPORT.splitlines() if dropped not in line)
    with pytest.raises(RuntimeError, match="lacks"):
        logic_delays.read(text)


def test_a_report_that_gives_a_figure_twice_fails():
    text = REPORT.replace("             0.3217   data arrival time", "             0.3217   data arrival time\n"
                          "             0.5000   data arrival time")
    with pytest.raises(RuntimeError, match="repeats"):
        logic_delays.read(text)


def test_the_kits_libraries_are_named_by_process_temperature_and_supply(tmp_path):
    folder = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    folder.mkdir(parents=True)
    for name in ("ss_n40C_1v76", "ff_100C_1v65", "ff_n40C_1v95_ccsnoise"):
        (folder / f"sky130_fd_sc_hd__{name}.lib").write_text("")
    found = logic_delays.libraries(tmp_path)
    assert {name: value[:3] for name, value in found.items()} == {"ss_n40C_1v76": ("ss", -40, 1.76),
                                                                   "ff_100C_1v65": ("ff", 100, 1.65)}


def test_a_kit_without_libraries_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no sky130_fd_sc_hd"):
        logic_delays.libraries(tmp_path)


def delay_table(entries):
    return json.dumps({"libraries": {name: {"process": process, "temp": temp, "vdd": vdd, "out_ns": out,
                                            "in_ns": into}
                                     for name, (process, temp, vdd, out, into) in entries}})


LIBRARIES = [("ss_100C_1v40", ("ss", 100, 1.40, 1.20, 0.50)), ("ss_100C_1v60", ("ss", 100, 1.60, 0.80, 0.30)),
             ("ss_n40C_1v60", ("ss", -40, 1.60, 0.70, 0.25)), ("ss_n40C_1v76", ("ss", -40, 1.76, 0.60, 0.20)),
             ("tt_025C_1v80", ("tt", 25, 1.80, 0.40, 0.15)), ("ff_n40C_1v95", ("ff", -40, 1.95, 0.25, 0.10))]


@pytest.mark.parametrize("order", [1, -1])
def test_the_logic_delays_come_from_the_nearest_library_of_the_process(order):
    table = delay_table(LIBRARIES[::order])
    assert logic_delays.lookup("ss", 125, 1.71, table) == (pytest.approx(0.8e-9), pytest.approx(0.3e-9),
                                                               "ss_100C_1v60")
    assert logic_delays.lookup("ss", -40, 1.71, table)[2] == "ss_n40C_1v76"
    assert logic_delays.lookup("tt", 27, 1.8, table)[:2] == (pytest.approx(0.4e-9), pytest.approx(0.15e-9))
    assert logic_delays.lookup("ff", -40, 1.89, table)[2] == "ff_n40C_1v95"


@pytest.mark.parametrize("order", [1, -1])
def test_a_supply_midway_takes_the_lower_library(order):
    table = delay_table(LIBRARIES[::order])
    assert logic_delays.lookup("ss", 100, 1.50, table)[2] == "ss_100C_1v40"


def test_a_process_the_table_lacks_fails():
    with pytest.raises(ValueError, match="no 'sf' library"):
        logic_delays.lookup("sf", 27, 1.8, delay_table(LIBRARIES))


@pytest.mark.parametrize("text", ["", "{}", '{"libraries": {"tt": {"process": "tt"}}}', "not json",
                                  delay_table([("tt_025C_1v80", ("tt", 25, 1.8, 0.0, 0.15))]),
                                  delay_table([("tt_025C_1v80", ("tt", 25, 1.8, 0.3, -0.35))])])
def test_a_missing_or_garbled_delay_table_fails(text):
    with pytest.raises(ValueError):
        logic_delays.lookup("tt", 27, 1.8, text)


def test_the_committed_delay_table_reads_at_the_three_corners():
    slow = logic_delays.lookup("ss", 125, 1.71)
    typical = logic_delays.lookup("tt", 27, 1.8)
    fast = logic_delays.lookup("ff", -40, 1.89)
    assert [slow[2], typical[2], fast[2]] == ["ss_100C_1v60", "tt_025C_1v80", "ff_n40C_1v95"]
    assert slow[0] + slow[1] > typical[0] + typical[1] > fast[0] + fast[1]


def test_the_drift_is_the_largest_difference_either_way():
    measured = {"tt_025C_1v80": {"out_ns": 1.27, "in_ns": -0.01}, "ss_100C_1v60": {"out_ns": 2.29, "in_ns": 0.04}}
    committed = {"libraries": {"tt_025C_1v80": {"out_ns": 1.25, "in_ns": -0.01},
                               "ss_100C_1v60": {"out_ns": 2.29, "in_ns": 0.07}}}
    assert logic_delays.drift(measured, json.dumps(committed)) == pytest.approx(0.03)
    committed["libraries"]["tt_025C_1v80"]["out_ns"] = 1.31
    assert logic_delays.drift(measured, json.dumps(committed)) == pytest.approx(0.04)


@pytest.mark.parametrize("text", ["not json", "{}", '{"libraries": {"tt_025C_1v80": {"out_ns": 1.27}}}',
                                  '{"libraries": {}}'])
def test_a_drift_against_a_missing_or_garbled_table_fails(text):
    with pytest.raises(ValueError):
        logic_delays.drift({"tt_025C_1v80": {"out_ns": 1.27, "in_ns": -0.01}}, text)
