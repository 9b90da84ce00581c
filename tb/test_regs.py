import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

import common

RATE, CONTROL, STATUS, FLAGS, ERRORS, BOOST, GM_TRIM, TRIM_EVEN, TRIM_ODD, TRIM_DETECTOR, WINDOW_SCALE = range(11)


async def start(dut):
    Clock(dut.clk, 8, unit="ns").start()
    for name in ("reg_write", "reg_addr", "reg_wdata", "state", "busy", "locked", "flags", "errors", "boost",
                 "gm_trim", "trim_even", "trim_odd", "trim_detector", "read_window"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    await common.falling(dut.clk, 2)
    dut.rst_n.value = 1


async def write(dut, address, data):
    await FallingEdge(dut.clk)
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    dut.reg_write.value = 1
    await FallingEdge(dut.clk)
    dut.reg_write.value = 0


async def read(dut, address):
    await FallingEdge(dut.clk)
    dut.reg_addr.value = address
    await FallingEdge(dut.clk)
    return common.value(dut.reg_rdata)


@cocotb.test()
async def writes_and_pulses(dut):
    await start(dut)
    assert (common.value(dut.rate), common.value(dut.scale), common.value(dut.prbs31)) == (0, 4, 0)

    # a rate write is a one-cycle pulse beside the new value
    await FallingEdge(dut.clk)
    dut.reg_addr.value = RATE
    dut.reg_wdata.value = 0xfffe
    dut.reg_write.value = 1
    await FallingEdge(dut.clk)
    dut.reg_write.value = 0
    assert (common.value(dut.rate), common.value(dut.rate_write)) == (2, 1)
    await FallingEdge(dut.clk)
    assert common.value(dut.rate_write) == 0
    assert await read(dut, RATE) == 2

    # restart and clear are one-cycle pulses and read as 0; the PRBS select stays
    await FallingEdge(dut.clk)
    dut.reg_addr.value = CONTROL
    dut.reg_wdata.value = 0b111
    dut.reg_write.value = 1
    await FallingEdge(dut.clk)
    dut.reg_write.value = 0
    assert (common.value(dut.restart), common.value(dut.clear_errors), common.value(dut.prbs31)) == (1, 1, 1)
    await FallingEdge(dut.clk)
    assert (common.value(dut.restart), common.value(dut.clear_errors)) == (0, 0)
    assert await read(dut, CONTROL) == 0b100
    assert common.value(dut.rate_write) == 0

    await write(dut, WINDOW_SCALE, 0x0009)
    assert common.value(dut.scale) == 9
    assert await read(dut, WINDOW_SCALE) == 9


@cocotb.test()
async def forced_codes(dut):
    await start(dut)
    # the detector trim is {sign, coarse, fine} in bits 14:0, the others five bits
    fields = [(BOOST, "force_boost", 0x1f, 0), (GM_TRIM, "force_gm", 0x1f, 1), (TRIM_EVEN, "force_even", 0x1f, 2),
              (TRIM_ODD, "force_odd", 0x1f, 3), (TRIM_DETECTOR, "force_detector", 0x7fff, 4)]
    pins = {BOOST: "boost", GM_TRIM: "gm_trim", TRIM_EVEN: "trim_even", TRIM_ODD: "trim_odd",
            TRIM_DETECTOR: "trim_detector"}
    for address, name, mask, enable_bit in fields:
        await write(dut, address, 0x8000 | 0x5a35)
        assert common.value(getattr(dut, name)) == 0x5a35 & mask
        assert (common.value(dut.force_enable) >> enable_bit) & 1 == 1
        getattr(dut, pins[address]).value = 0x254a & mask
        assert await read(dut, address) == 0x8000 | (0x254a & mask)
        await write(dut, address, 0x7ff3)
        assert (common.value(dut.force_enable) >> enable_bit) & 1 == 0
        assert common.value(getattr(dut, name)) == 0x7ff3 & mask
        assert await read(dut, address) == 0x254a & mask


@cocotb.test()
async def status_and_windows(dut):
    await start(dut)
    await FallingEdge(dut.clk)
    dut.state.value = 5
    dut.busy.value = 1
    dut.locked.value = 1
    dut.flags.value = 0x2a5
    dut.errors.value = 0xbeef
    assert await read(dut, STATUS) == 0x1d
    assert await read(dut, FLAGS) == 0x2a5
    assert await read(dut, ERRORS) == 0xbeef

    for address in range(0x10, 0x18):
        await FallingEdge(dut.clk)
        dut.reg_addr.value = address
        dut.read_window.value = 0x1000 + address
        await FallingEdge(dut.clk)
        assert common.value(dut.read_step) == address - 0x10
        assert common.value(dut.reg_rdata) == 0x1000 + address
    for address in list(range(0x0b, 0x10)) + list(range(0x18, 0x20)):
        assert await read(dut, address) == 0, f"address {address:#04x} must read as 0"


def test_regs():
    common.run("regs", "test_regs", ["regs"], expected_tests=3)
