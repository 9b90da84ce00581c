"""Builds one RTL top in Icarus and runs a cocotb test module on it under pytest."""

import os
from pathlib import Path

import cocotb
from cocotb.triggers import Edge, FallingEdge, RisingEdge
from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TB = ROOT / "tb"
BUILD = ROOT / "build" / "tb"

TOP_MODULES = ["sync2", "reset_sync", "deser", "prbs_check", "tune", "offset_cal", "detector_cal", "boost_loop",
               "sequencer", "regs", "omera_ctrl"]


def run(toplevel, test_module, modules, expected_tests, parameters=None, build_name=None, benches=()):
    """Build `modules` and the tb/ `benches` with `toplevel` on top, run every cocotb test in `test_module`,
    fail on any miss."""
    build_dir = BUILD / (build_name or test_module)
    runner = get_runner("icarus")
    sources = [RTL / f"{name}.sv" for name in modules] + [TB / f"{name}.sv" for name in benches]
    runner.build(sources=sources, includes=[RTL], hdl_toplevel=toplevel,
                 build_dir=build_dir, always=True, timescale=("1ns", "1ps"), parameters=parameters or {})
    path = os.pathsep.join([str(Path(__file__).parent), str(ROOT), os.environ.get("PYTHONPATH", "")])
    results = runner.test(hdl_toplevel=toplevel, test_module=test_module, build_dir=build_dir,
                          test_dir=build_dir, seed=1, extra_env={"PYTHONPATH": path})
    tests, failed = get_results(results)
    assert tests == expected_tests, f"{test_module}: {tests} cocotb tests ran, {expected_tests} expected"
    assert failed == 0, f"{test_module}: {failed} of {tests} cocotb tests failed"
    return build_dir


def value(signal):
    """Integer value of a signal; fails on x or z."""
    resolved = signal.value
    if not resolved.is_resolvable:
        raise AssertionError(f"{signal._name} is {resolved}")
    return int(resolved)


async def toggle_phase(dut):
    """Drives word_phase as the register beside clk_word: it flips on every clk_div edge."""
    phase = 0
    dut.word_phase.value = phase
    while True:
        await RisingEdge(dut.clk_div)
        phase = 1 - phase
        dut.word_phase.value = phase


async def cycles(clock, count):
    for _ in range(count):
        await RisingEdge(clock)


async def falling(clock, count=1):
    for _ in range(count):
        await FallingEdge(clock)


class Pins:
    """Integer values of output pins, kept current by watching their edges instead of reading every cycle."""

    def __init__(self, dut, *names):
        self.values = {}
        self.tasks = []
        for name in names:
            signal = getattr(dut, name)
            self.values[name] = value(signal)
            self.tasks.append(cocotb.start_soon(self._follow(name, signal)))

    async def _follow(self, name, signal):
        while True:
            await Edge(signal)
            self.values[name] = value(signal)

    def __getitem__(self, name):
        return self.values[name]

    def stop(self):
        for task in self.tasks:
            task.cancel()
