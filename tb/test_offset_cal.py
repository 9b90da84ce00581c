import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

import common
from standins import Slicer

WORD_PERIODS_NS = {0: 8.0, 1: 10.666, 2: 16.0, 3: 25.6}


class Lane:
    """Both slicers with the CTLE isolated, answering the trims on the pins."""

    def __init__(self, dut, even, odd, seed):
        self.dut = dut
        self.even = even
        self.odd = odd
        self.generator = random.Random(seed)

    async def drive(self):
        dut, draw = self.dut, self.generator.random
        while True:
            await FallingEdge(dut.clk)
            even = self.even.ones_fraction(int(dut.trim_even.value))
            odd = self.odd.ones_fraction(int(dut.trim_odd.value))
            word = 0
            for bit in range(8):
                word |= (draw() < even) << (2 * bit)
                word |= (draw() < odd) << (2 * bit + 1)
            dut.word.value = word


async def start(dut, rate):
    Clock(dut.clk, WORD_PERIODS_NS[rate], unit="ns").start()
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.rate.value = rate
    dut.word.value = 0
    await common.falling(dut.clk, 2)
    dut.rst_n.value = 1


async def calibrate(dut):
    await FallingEdge(dut.clk)
    dut.start.value = 1
    began = cocotb.utils.get_sim_time("ns")
    await FallingEdge(dut.clk)
    dut.start.value = 0
    await RisingEdge(dut.done)
    await ReadOnly()
    return common.value(dut.fail), cocotb.utils.get_sim_time("ns") - began


async def known_answer(dut, rate, even, odd, seed):
    lane = Lane(dut, even, odd, seed)
    task = cocotb.start_soon(lane.drive())
    fail, taken = await calibrate(dut)
    await RisingEdge(dut.clk)
    await ReadOnly()
    settled = (common.value(dut.trim_even), common.value(dut.trim_odd))
    wanted = (even.best_trim(), odd.best_trim())
    dut._log.info("rate %d: trims %s fail %s in %.2f us, expected %s", rate, [f"{trim:05b}" for trim in settled],
                  f"{fail:02b}", taken / 1e3, wanted)
    assert settled == tuple(trim for trim, _ in wanted)
    assert fail == sum(int(stuck) << index for index, (_, stuck) in enumerate(wanted))
    assert 7.5 < taken / 1e3 < 9.5, "calibration takes about 8 us"
    task.cancel()
    return settled


@cocotb.test()
async def trims_at_2g0(dut):
    await start(dut, 0)
    await known_answer(dut, 0, Slicer(-7.0), Slicer(5.0), seed=1)


@cocotb.test()
async def trims_at_0g625(dut):
    await start(dut, 3)
    await known_answer(dut, 3, Slicer(2.2), Slicer(-12.6), seed=2)


@cocotb.test()
async def offsets_beyond_the_range_fail(dut):
    await start(dut, 1)
    await known_answer(dut, 1, Slicer(-30.0), Slicer(1.1), seed=3)
    await known_answer(dut, 1, Slicer(2.6), Slicer(25.0), seed=6)


@cocotb.test()
async def recalibration_finds_the_new_offsets(dut):
    # the slicers move with the trained code, and the second search starts again from zero
    await start(dut, 2)
    await known_answer(dut, 2, Slicer(4.1), Slicer(-3.4), seed=4)
    await known_answer(dut, 2, Slicer(-8.2), Slicer(0.7), seed=5)


def test_offset_cal():
    common.run("offset_cal", "test_offset_cal", ["offset_cal"], expected_tests=4)
