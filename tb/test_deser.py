import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

import common


def group_pins(bits):
    """Pin values for one clk_div group of eight bits in time order."""
    even = sum(bits[2 * k] << k for k in range(4))
    odd = sum(bits[2 * k + 1] << k for k in range(4))
    return even, odd


def word_bits(word):
    return [(word >> index) & 1 for index in range(16)]


@cocotb.test()
async def words_in_time_order(dut):
    generator = random.Random(7)
    stream = [generator.getrandbits(1) for _ in range(8 * 80)]

    Clock(dut.clk_div, 4, unit="ns").start()
    dut.word_phase.value = 0
    dut.d_even.value = 0
    dut.d_odd.value = 0
    dut.rst_n.value = 0
    await common.falling(dut.clk_div, 3)
    dut.rst_n.value = 1

    # word_phase and the pins change half a period away from the sampling edge
    words = []
    for group in range(80):
        await FallingEdge(dut.clk_div)
        dut.d_even.value, dut.d_odd.value = group_pins(stream[8 * group:8 * group + 8])
        dut.word_phase.value = group % 2
        if group % 2 == 0 and group > 2:
            words.append(common.value(dut.word))
    await RisingEdge(dut.clk_div)

    # the first whole word starts on a group boundary, and every later word follows it
    received = [bit for word in words for bit in word_bits(word)]
    starts = [start for start in range(0, 64, 8) if stream[start:start + len(received)] == received]
    assert starts, "the words are not consecutive slices of the stream in time order"
    dut._log.info("%d words in order, first at stream bit %d", len(words), starts[0])


def test_deser():
    common.run("deser", "test_deser", ["deser"], expected_tests=1)
