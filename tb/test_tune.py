import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

import common
from standins import CLK_DIV_NS, Replica, expected_tune


async def search(dut, rate, replica):
    """One whole search; returns (code, fail, time taken in ns)."""
    dut.rate.value = rate
    watcher = cocotb.start_soon(replica.drive(dut.clk_div, dut.tune_pin, dut.tune_out, dut.code))
    await FallingEdge(dut.clk_div)
    dut.enable.value = 1
    began = cocotb.utils.get_sim_time("ns")
    await RisingEdge(dut.done)
    taken = cocotb.utils.get_sim_time("ns") - began
    await FallingEdge(dut.clk_div)
    code, fail = common.value(dut.code), common.value(dut.fail)
    dut.enable.value = 0
    while common.value(dut.done):
        await FallingEdge(dut.clk_div)
    watcher.cancel()
    dut.tune_out.value = 0
    return code, fail, taken


async def start(dut, rate):
    Clock(dut.clk_div, CLK_DIV_NS[rate], unit="ns").start()
    cocotb.start_soon(common.toggle_phase(dut))
    dut.rst_n.value = 0
    dut.enable.value = 0
    dut.rate.value = rate
    dut.tune_out.value = 0
    await common.falling(dut.clk_div, 3)
    dut.rst_n.value = 1
    await common.falling(dut.clk_div, 2)


async def known_answers(dut, rate):
    await start(dut, rate)
    cases = [Replica(3.3), Replica(7.6), Replica(12.2), Replica(6.1, slope=0.2), Replica(9.45, slope=0.11),
             Replica(18.3), Replica(27.6), Replica(34.3), Replica(-3.1), Replica(5.0, never=True)]
    for replica in cases:
        code, fail, taken = await search(dut, rate, replica)
        wanted = expected_tune(replica, rate)
        dut._log.info("rate %d, right code %.2f slope %.2f: g = %d fail %d in %.0f ns (expected %s)",
                      rate, replica.right_code, replica.slope, code, fail, taken, wanted)
        assert (code, bool(fail)) == wanted
        # the sequencer's 5 us time-out less the two clk_word cycles before enable
        assert taken < 4900, "tuning must finish within the sequencer's time-out"


@cocotb.test()
async def rate_2g0(dut):
    await known_answers(dut, 0)


@cocotb.test()
async def rate_1g5(dut):
    await known_answers(dut, 1)


@cocotb.test()
async def rate_1g0(dut):
    await known_answers(dut, 2)


@cocotb.test()
async def rate_0g625(dut):
    await known_answers(dut, 3)


@cocotb.test()
async def hand_worked_case(dut):
    # 64 ns x 1.04^(6.3 - g) at 4 ns: g = 6 crosses in period 17 (late), g = 7 in period 16 (inside)
    await start(dut, 0)
    assert (await search(dut, 0, Replica(6.3)))[:2] == (7, 0)
    # 1.2^(6.1 - g): g = 6 crosses in period 17 (one late), g = 7 in period 14 (two early)
    assert (await search(dut, 0, Replica(6.1, slope=0.2)))[:2] == (6, 0)


@cocotb.test()
@cocotb.parametrize(rate=[0, 3])
async def bias_recovery_after_a_code_step(dut, rate):
    # The replica reads up to 2.5 times late just after every code change and recovers in 60 ns, as na does
    # after a step that connects a tail line; the rest lets it recover, so the search ends as without it.
    await start(dut, rate)
    for right_code in (3.3, 12.2, 18.3, 27.6):
        replica = Replica(right_code, droop=1.5, recovery_ns=60.0)
        code, fail, _ = await search(dut, rate, replica)
        dut._log.info("rate %d, right code %.2f with the bias recovering: g = %d fail %d", rate, right_code, code,
                      fail)
        assert (code, bool(fail)) == expected_tune(Replica(right_code), rate)


@cocotb.test()
async def stuck_replica_stalls(dut):
    # tune_out never falls, so no trial may start; the sequencer's time-out covers this
    await start(dut, 0)
    replica = Replica(7.0, stuck_high=True)
    cocotb.start_soon(replica.drive(dut.clk_div, dut.tune_pin, dut.tune_out, dut.code))
    dut.enable.value = 1
    await Timer(3000, "ns")
    assert common.value(dut.done) == 0
    assert common.value(dut.tune_pin) == 0


def test_tune():
    common.run("tune", "test_tune", ["sync2", "tune"], expected_tests=8)
