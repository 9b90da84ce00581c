import random
import re

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.handle import Force, Release
from cocotb.triggers import Edge, FallingEdge, ReadOnly, Timer

import common
from omera.prbs import prbs
from standins import CLK_DIV_NS, Comparator, Detector, Replica, Slicer, expected_tune

RESET, SETTLE, TUNE, CAL, ADAPT, RECAL, RUN, PARK = range(8)
RATE, CONTROL, STATUS, FLAGS, ERRORS, BOOST, TRIM_DETECTOR = 0, 1, 2, 3, 4, 5, 9
CAL_FAIL_EVEN, CAL_FAIL_DETECTOR, RAIL, CAL_TIMEOUT = 1 << 1, 1 << 3, 1 << 4, 1 << 6
RESTART, PRBS31 = 1, 1 << 2

# balance code of the stand-in detector and right gm code of its replica at each rate
BALANCE = {0: 21.6, 1: 17.4, 2: 12.7, 3: 9.3}
RIGHT_GM = {0: 6.3, 1: 9.2, 2: 4.6, 3: 11.3}


class Lane:
    """The analog lane around the logic: replica, slicers, detector and a PRBS31 line once trained.

    The slicer offsets move away from their values at code 16 at any other code, as the CTLE's output
    offset does, so only a re-calibration at the trained code finds the final trims.
    """

    # one clk_div source for the whole run: a test's clock outlives the test unless it is stopped
    running_clock = None

    def __init__(self, dut, rate, seed, even_mv=(-7.0, -10.1), odd_mv=(5.0, 2.2), detector_mv=123.45):
        self.dut = dut
        self.generator = random.Random(seed)
        # the loop's noise has a generator of its own, so that calibration's draws do not move it
        self.loop_generator = random.Random(1000 + seed)
        self.replica = Replica(RIGHT_GM[rate])
        self.even_mv, self.odd_mv = even_mv, odd_mv
        self.comparator = Comparator(detector_mv)
        # PRBS31 as pin values, one clk_div group at a time
        bits = prbs(31, 8 * 4096, seed=seed + 1).reshape(-1, 8).astype(int)
        weights = 1 << np.arange(4)
        self.groups = list(zip((bits[:, 0::2] @ weights).tolist(), (bits[:, 1::2] @ weights).tolist()))
        self.rate = 0
        self.boost_changes = []

    def slicers(self, boost):
        index = 0 if boost == 16 else 1
        return Slicer(self.even_mv[index]), Slicer(self.odd_mv[index])

    def set_clock(self, rate):
        if Lane.running_clock is not None:
            Lane.running_clock.stop()
        self.rate = rate
        Lane.running_clock = Clock(self.dut.clk_div, CLK_DIV_NS[rate], unit="ns")
        Lane.running_clock.start()

    async def run(self):
        dut, draw = self.dut, self.generator.random
        cocotb.start_soon(self.replica.drive(dut.clk_div, dut.tune, dut.tune_out, dut.gm_trim))
        cocotb.start_soon(self.watch_boost())
        pins = common.Pins(dut, "state", "boost", "trim_even", "trim_odd", "trim_det")
        position = 0
        while True:
            # read, not cached: right after the state's own edge the watcher may not have run yet
            state = common.value(dut.state)
            if state in (CAL, RECAL):
                await FallingEdge(dut.clk_div)
                even, odd = self.slicers(pins["boost"])
                even_ones = even.ones_fraction(pins["trim_even"])
                odd_ones = odd.ones_fraction(pins["trim_odd"])
                dut.d_even.value = (draw() < even_ones) | (draw() < even_ones) << 1 | (draw() < even_ones) << 2 \
                    | (draw() < even_ones) << 3
                dut.d_odd.value = (draw() < odd_ones) | (draw() < odd_ones) << 1 | (draw() < odd_ones) << 2 \
                    | (draw() < odd_ones) << 3
                if state == CAL:
                    dut.bal_out.value = int(draw() < self.comparator.ones_fraction(pins["trim_det"]))
            elif state == ADAPT:
                detector = Detector(BALANCE[self.rate], 2 * CLK_DIV_NS[self.rate] * 1e-9, self.loop_generator)
                last = None
                while pins["state"] == ADAPT:
                    await FallingEdge(dut.clk_word)
                    decision = detector.decide(pins["boost"])
                    if decision != last:
                        dut.bal_out.value = last = decision
            elif state == RUN:
                await FallingEdge(dut.clk_div)
                group = self.groups[position]
                position = (position + 1) % len(self.groups)
                dut.d_even.value = group[0]
                dut.d_odd.value = group[1]
            else:
                await Edge(dut.state)

    async def watch_boost(self):
        while True:
            await Edge(self.dut.boost)
            self.boost_changes.append((cocotb.utils.get_sim_time("ns") / 1e3, common.value(self.dut.boost)))


async def start(dut, rate, **options):
    for name in ("d_even", "d_odd", "bal_out", "tune_out", "reg_write", "reg_addr", "reg_wdata"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    lane = Lane(dut, rate, seed=rate + 10, **options)
    lane.set_clock(rate)
    await common.falling(dut.clk_div, 4)
    dut.rst_n.value = 1
    cocotb.start_soon(lane.run())
    await Edge(dut.state)
    return lane


async def write(dut, address, data):
    await FallingEdge(dut.clk_word)
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    dut.reg_write.value = 1
    await FallingEdge(dut.clk_word)
    dut.reg_write.value = 0


async def read(dut, address):
    await FallingEdge(dut.clk_word)
    dut.reg_addr.value = address
    await FallingEdge(dut.clk_word)
    return common.value(dut.reg_rdata)


async def wait_for_state(dut, state, limit_us):
    began = cocotb.utils.get_sim_time("ns")
    while common.value(dut.state) != state:
        await Edge(dut.state)
        await ReadOnly()
        if cocotb.utils.get_sim_time("ns") - began > limit_us * 1e3:
            raise AssertionError(f"state {state} not reached within {limit_us} us, now in {common.value(dut.state)}")
    await FallingEdge(dut.clk_word)


def documented_reset_values():
    """(address, reset value) of every register row in doc/registers.md."""
    text = (common.ROOT / "doc" / "registers.md").read_text()
    rows = re.findall(r"^\| (0x[0-9a-f]{2}) \| \w+ \| [^|]+ \| [^|]+ \| (0x[0-9a-f]{4}) \|", text, re.MULTILINE)
    if len(rows) < 19:
        raise ValueError(f"doc/registers.md lists {len(rows)} registers with a reset value")
    return [(int(address, 16), int(value, 16)) for address, value in rows]


async def trained(dut, lane, began_us):
    """Checks a bring-up that has reached run: codes, trims, flags, lock and errors."""
    rate = lane.rate
    await Timer(10, "us")
    await FallingEdge(dut.clk_word)
    boost = common.value(dut.boost)
    settled_us = lane.boost_changes[-1][0] - began_us
    detector = common.value(dut.trim_det)
    dut._log.info("rate %d: boost %d (balance %.1f) settled %.1f us after reset or restart, g %d, trims %s %s, "
                  "detector %d/%d/%d", rate, boost, BALANCE[rate], settled_us, common.value(dut.gm_trim),
                  f"{common.value(dut.trim_even):05b}", f"{common.value(dut.trim_odd):05b}", detector >> 14,
                  detector >> 8 & 63, detector & 255)
    assert abs(boost - BALANCE[rate]) <= 1.0
    assert settled_us <= 100.0, "the boost code must hold within one step by 100 us"
    assert common.value(dut.gm_trim) == expected_tune(lane.replica, rate)[0]

    even, odd = lane.slicers(boost)
    assert common.value(dut.trim_even) == even.best_trim()[0]
    assert common.value(dut.trim_odd) == odd.best_trim()[0]
    assert detector == lane.comparator.best_trim()[0]
    assert (common.value(dut.state), common.value(dut.busy), common.value(dut.locked)) == (RUN, 0, 1)
    assert common.value(dut.cal) == 0
    assert await read(dut, FLAGS) == 0
    assert await read(dut, ERRORS) == 0


async def bring_up(dut, rate, **options):
    """Reset, then the host's rate write and restart, which is how every rate but 2.0 Gb/s comes up."""
    lane = await start(dut, rate, **options)
    await write(dut, RATE, rate)
    await common.falling(dut.clk_word, 2)
    assert common.value(dut.state) == PARK
    await write(dut, CONTROL, RESTART | PRBS31)
    began_us = cocotb.utils.get_sim_time("ns") / 1e3
    await wait_for_state(dut, RUN, 120)
    return lane, began_us


@cocotb.test()
async def bring_up_2g0(dut):
    lane = await start(dut, 0)
    for address, wanted in documented_reset_values():
        assert await read(dut, address) == wanted, f"register {address:#04x} after reset"
    assert common.value(dut.bias_en) == 1
    await write(dut, CONTROL, PRBS31)
    await wait_for_state(dut, RUN, 120)
    await trained(dut, lane, 0.0)


@cocotb.test()
async def bring_up_1g5(dut):
    await trained(dut, *await bring_up(dut, 1))


@cocotb.test()
async def bring_up_1g0(dut):
    await trained(dut, *await bring_up(dut, 2))


@cocotb.test()
async def bring_up_0g625(dut):
    await trained(dut, *await bring_up(dut, 3))


@cocotb.test()
async def calibration_beyond_range_fails(dut):
    # 40 mV is beyond the 22.5 mV that magnitude 15 reaches, and 1 V beyond 63 coarse steps of 14 mV
    await bring_up(dut, 3, even_mv=(-40.0, -40.0), detector_mv=-1000.0)
    flags = await read(dut, FLAGS)
    dut._log.info(f"flags {flags:010b}, even trim {common.value(dut.trim_even):05b}, "
                  f"detector trim {common.value(dut.trim_det):015b}")
    assert flags == CAL_FAIL_EVEN | CAL_FAIL_DETECTOR
    assert common.value(dut.trim_even) == 0b11111
    assert common.value(dut.trim_det) == 0x7fff
    assert await read(dut, TRIM_DETECTOR) == 0x7fff


async def release_done(dut, after_us):
    await Timer(after_us, "us")
    dut.cal_done.value = Release()


@cocotb.test()
@cocotb.parametrize(rate=[0, 3], done_us=[12.9, 13.1])
async def calibrate_time_out(dut, rate, done_us):
    # Both searches end near 11.5 us, so calibrate's done is held low until done_us after calibrate began.
    await start(dut, rate)
    dut.cal_done.value = Force(0)
    if rate:
        await write(dut, RATE, rate)
        await write(dut, CONTROL, RESTART | PRBS31)
    while common.value(dut.state) != CAL:
        await Edge(dut.state)
    began_ns = cocotb.utils.get_sim_time("ns")
    release = cocotb.start_soon(release_done(dut, done_us))
    await Edge(dut.state)
    calibrate_us = (cocotb.utils.get_sim_time("ns") - began_ns) / 1e3
    flags = await read(dut, FLAGS)
    dut._log.info(f"rate {rate}: done after {done_us} us, calibrate left after {calibrate_us:.3f} us, "
                  f"flags {flags:010b}")
    assert common.value(dut.state) == ADAPT
    word_ns = 2 * CLK_DIV_NS[rate]
    if done_us < 13.0:
        assert flags == 0
        assert done_us <= calibrate_us < 13.0
    else:
        assert flags == CAL_TIMEOUT
        assert abs(calibrate_us - 13.0) < word_ns / 1e3

    # a force outlives the test
    await release


async def change_rate(dut, lane, rate, parked_us):
    """A rate write, the old clock for `parked_us`, the new clock, then restart and training."""
    trained_boost = common.value(dut.boost)
    await write(dut, RATE, rate)
    await common.falling(dut.clk_word, 3)
    assert (common.value(dut.state), common.value(dut.cal), common.value(dut.busy)) == (PARK, 1, 1)
    assert common.value(dut.rate) == rate
    await Timer(parked_us, "us")
    assert common.value(dut.state) == PARK
    assert common.value(dut.boost) == trained_boost, "the loop must stay frozen while parked"

    lane.set_clock(rate)
    await Timer(1, "us")
    assert common.value(dut.state) == PARK
    await write(dut, CONTROL, RESTART | PRBS31)
    began_us = cocotb.utils.get_sim_time("ns") / 1e3
    await common.falling(dut.clk_word, 2)
    assert common.value(dut.state) == TUNE
    await wait_for_state(dut, RUN, 120)
    await trained(dut, lane, began_us)
    assert not await read(dut, FLAGS) & RAIL


@cocotb.test()
async def rate_change_parks_until_restart(dut):
    lane, _ = await bring_up(dut, 3)
    await change_rate(dut, lane, 0, parked_us=20)
    await change_rate(dut, lane, 3, parked_us=80)


def test_omera_ctrl():
    common.run("omera_ctrl", "test_omera_ctrl", common.TOP_MODULES, expected_tests=10)
