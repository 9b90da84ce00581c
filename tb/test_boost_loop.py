import random
import re

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

import common
from standins import Detector

from linkmodel.spectrum import SEARCH_BUDGET

WORD_PERIODS_NS = {0: 8.0, 1: 10.666, 2: 16.0, 3: 25.6}
SIZES = (8, 4, 4, 2, 2, 1, 1)
DR8_SEEDS = 20
DR8_REPORT = common.BUILD / "test_boost_loop" / "dr8.txt"


def generated_windows():
    """loop_window(rate, step) as written in rtl/loop_windows.svh."""
    text = (common.RTL / "loop_windows.svh").read_text()
    windows = {}
    for rate, body in enumerate(re.split(r"\n        (?:2'd\d|default):[^\n]*\n", text)[1:]):
        for steps, cycles in re.findall(r"((?:3'd\d, )*(?:3'd\d|default)):\s+loop_window = 16'd(\d+);", body):
            for step in range(8) if steps == "default" else [int(item[-1]) for item in steps.split(", ")]:
                windows.setdefault((rate, step), int(cycles))
    if len(windows) != 32:
        raise ValueError(f"rtl/loop_windows.svh gave {len(windows)} of 32 windows")
    return windows


def noiseless_search(balance):
    """(code, rail) of the search and check against a detector without noise."""
    code = 16
    for size in SIZES:
        code = min(31, code + size) if code < balance else max(0, code - size)
    if min(code + 1, 31) < balance:
        return (31, True) if code == 31 else (code + 1, False)
    if max(code - 1, 0) > balance and code > 0:
        return code - 1, False
    return code, False


async def start(dut, rate, scale=4):
    Clock(dut.clk, WORD_PERIODS_NS[rate], unit="ns").start()
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.run.value = 1
    dut.rate.value = rate
    dut.scale.value = scale
    dut.decision.value = 0
    dut.read_step.value = 0
    await common.falling(dut.clk, 2)
    dut.rst_n.value = 1


async def answer(dut, decide):
    pins = common.Pins(dut, "trial")
    last = None
    try:
        while True:
            await FallingEdge(dut.clk)
            decision = decide(pins["trial"])
            if decision != last:
                dut.decision.value = last = decision
    finally:
        pins.stop()


async def train(dut, decide):
    """One search from start to done; returns (code, rail, time in us)."""
    await FallingEdge(dut.clk)
    dut.start.value = 1
    began = cocotb.utils.get_sim_time("ns")
    await FallingEdge(dut.clk)
    dut.start.value = 0
    responder = cocotb.start_soon(answer(dut, decide))
    await RisingEdge(dut.done)
    await ReadOnly()
    result = common.value(dut.code), common.value(dut.rail), (cocotb.utils.get_sim_time("ns") - began) / 1e3
    responder.cancel()
    assert common.value(dut.trial) == result[0], "the pins must show the held code"
    return result


async def noiseless_cases(dut, rate, balances):
    await start(dut, rate)
    for balance in balances:
        code, rail, taken = await train(dut, lambda trial: int(trial < balance))
        dut._log.info("rate %d, balance %.1f: code %d rail %d in %.1f us", rate, balance, code, rail, taken)
        assert (code, bool(rail)) == noiseless_search(balance)
        assert taken <= SEARCH_BUDGET * 1e6, "the search must fit the adaptation budget"


@cocotb.test()
async def noiseless_2g0(dut):
    await noiseless_cases(dut, 0, (12.3, 21.4, 40.0))


@cocotb.test()
async def noiseless_0g625(dut):
    await noiseless_cases(dut, 3, (5.5, 16.7, 29.6, -3.0))


@cocotb.test()
async def windows_read_back_and_scale(dut):
    windows = generated_windows()
    await start(dut, 1)
    for scale, factor in ((4, 1.0), (8, 2.0), (2, 0.5), (0, 0.25), (15, 3.75)):
        for rate in range(4):
            await FallingEdge(dut.clk)
            dut.scale.value = scale
            dut.rate.value = rate
            for step in range(8):
                dut.read_step.value = step
                await ReadOnly()
                assert common.value(dut.read_window) == int(windows[rate, step] * factor), (scale, rate, step)
                await FallingEdge(dut.clk)

    # a doubled window doubles the counting and leaves the settling (the clock is still the 1.5 Gb/s one)
    dut.scale.value = 8
    dut.rate.value = 3
    _, _, doubled = await train(dut, lambda trial: int(trial < 9.5))
    await FallingEdge(dut.clk)
    dut.scale.value = 4
    _, _, single = await train(dut, lambda trial: int(trial < 9.5))
    counted = sum(windows[3, step] for step in range(8)) + windows[3, 7]
    assert abs((doubled - single) * 1e3 / WORD_PERIODS_NS[1] - counted) <= 2


@cocotb.test()
async def frozen_while_parked(dut):
    await start(dut, 0)
    await FallingEdge(dut.clk)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    responder = cocotb.start_soon(answer(dut, lambda trial: 1))
    await common.falling(dut.clk, 300)
    dut.run.value = 0
    held = common.value(dut.trial)
    await common.falling(dut.clk, 3000)
    assert common.value(dut.trial) == held
    assert common.value(dut.done) == 0
    dut.run.value = 1
    await RisingEdge(dut.done)
    responder.cancel()
    await ReadOnly()
    assert (common.value(dut.code), common.value(dut.rail)) == (31, 1)


@cocotb.test()
async def dr8_balance_near_8_16_24(dut):
    # 0.625 Gb/s has the fewest clk_word cycles a search; the stand-in's noise is set per second, not per cycle
    rate = 3
    await start(dut, rate)
    lines = []
    for base in (8, 16, 24):
        within = 0
        for seed in range(DR8_SEEDS):
            generator = random.Random(1000 * base + seed)
            balance = base + generator.uniform(-0.5, 0.5)
            detector = Detector(balance, WORD_PERIODS_NS[rate] * 1e-9, generator)
            code, rail, _ = await train(dut, detector.decide)
            if abs(code - balance) <= 1.0:
                within += 1
            else:
                lines.append(f"miss: seed {seed}, balance {balance:.2f}, code {code}, rail {rail}")
        lines.append(f"balance near {base}: {within} of {DR8_SEEDS} within one code ({within / DR8_SEEDS:.2f})")
    for line in lines:
        dut._log.info("%s", line)
    DR8_REPORT.write_text("\n".join(lines) + "\n")


def test_boost_loop():
    common.run("boost_loop", "test_boost_loop", ["boost_loop"], expected_tests=5)
    print()
    print(DR8_REPORT.read_text(), end="")
