import cocotb
from cocotb.triggers import Edge, FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

import common
from standins import Replica, expected_tune


async def start(dut, rate, replica):
    """The replica on the pins, reset for 40 ns and enable 100 ns after; returns the gm pins during reset."""
    cocotb.start_soon(replica.drive(dut.clk_div, dut.tune, dut.tune_out, dut.gm_trim))
    dut.rate.value = rate
    dut.enable.value = 0
    dut.tune_out.value = 0
    dut.rst_n.value = 1
    await Timer(1, "ns")
    dut.rst_n.value = 0
    await Timer(40, "ns")
    held = common.value(dut.gm_trim)
    dut.rst_n.value = 1
    await Timer(100, "ns")
    dut.enable.value = 1
    return held


@cocotb.test()
@cocotb.parametrize(rate=[0, 3])
async def pins_hold_the_chosen_code_at_done(dut, rate):
    # The last trial of right code 3.3 is 3 and the search keeps 4, so pins read on done must show 4.
    replica = Replica(3.3)
    assert await start(dut, rate, replica) == 16
    await RisingEdge(dut.done_pin)
    assert expected_tune(replica, rate) == (4, False)
    assert common.value(dut.gm_trim) == 4
    assert common.value(dut.fail_pin) == 0


@cocotb.test()
async def racing_follows_tune_on_clk_divs_falling_edges(dut):
    # racing, the bench's gate for the cell's clk, is low through reset and the first rest, rises half a
    # clk_div period after tune (2 ns at 2 Gb/s) and falls half a period after tune falls
    changes = []

    async def record():
        while True:
            await Edge(dut.racing)
            changes.append((get_sim_time("ps"), common.value(dut.racing)))

    cocotb.start_soon(record())
    await start(dut, 0, Replica(3.3))
    await RisingEdge(dut.tune)
    rose = get_sim_time("ps")
    assert changes == []
    await FallingEdge(dut.tune)
    fell = get_sim_time("ps")
    await Timer(10, "ns")
    assert changes == [(rose + 2000, 1), (fell + 2000, 0)]


def test_tune_path():
    common.run("tune_path", "test_tune_path", ["sync2", "tune"], expected_tests=3, benches=["tune_path"])
