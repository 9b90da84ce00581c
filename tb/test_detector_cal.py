import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

import common
from standins import Comparator

WORD_PERIODS_NS = {0: 8.0, 1: 10.666, 2: 16.0, 3: 25.6}
RATE_MBPS = {0: 2000, 1: 1500, 2: 1000, 3: 625}
THIRTEEN_US = {0: 1625, 1: 1219, 2: 813, 3: 508}

# settle of each trial in ns (sign, tc5..tc0, tf7..tf0) and count in clk_word cycles
SETTLE_NS = [1000, 1000, 1000, 900, 800, 700, 600, 500, 500, 400, 350, 300, 250, 200, 200]
COUNT = {0: 19, 1: 15, 2: 9, 3: 5}
TRIALS = len(SETTLE_NS)

# the stand-in's steps in mV
COARSE, FINE = 14.0, 0.1


def settle_cycles(rate, trial):
    # rounded up, with 16 bits to a clk_word
    return -(-SETTLE_NS[trial] * RATE_MBPS[rate] // 16000)


def trial_cycles(rate, trial):
    """A trial's length with the pin register and synchroniser."""
    return settle_cycles(rate, trial) + COUNT[rate] + 2


def search_cycles(rate, trials=TRIALS):
    return sum(trial_cycles(rate, trial) for trial in range(trials))


def code(sign, coarse, fine):
    return sign << 14 | coarse << 8 | fine


def offset(coarse, fine, coarse_mv=COARSE, fine_mv=FINE):
    return coarse * coarse_mv + fine * fine_mv


class Lane:
    """The comparator answering the pins, and the host's start pulse.

    A decision's age is the number of clk_word edges from the pins' last write to the edge that samples it,
    so a trial counts the ages from its own settle on, and the writes since start number the trials. With
    `window` set, only the first and last counted decisions and just enough between them to make a bare
    majority give the comparator's answer, and every other decision gives the opposite one, so a window that
    is off by a single cycle changes the result.
    """

    running_clock = None

    def __init__(self, dut, comparator=None, seed=1, stuck=None, window=False):
        self.dut = dut
        self.comparator = comparator
        self.generator = random.Random(seed)
        self.stuck = stuck
        self.window = window
        self.requested = False
        self.writes = []
        self.task = None

    def decide(self, pins, age):
        if self.stuck is not None:
            return self.stuck
        answer = int(self.generator.random() < self.comparator.ones_fraction(pins))
        if not self.window:
            return answer
        rate = common.value(self.dut.rate)
        trial = min(len(self.writes), TRIALS) - 1
        inside = age - settle_cycles(rate, trial)
        count = COUNT[rate]
        if 0 <= inside < count and (inside < count // 2 or inside == count - 1):
            return answer
        return 1 - answer

    async def drive(self):
        dut = self.dut
        last = common.value(dut.trim_det)
        age = cycle = pulse = 0
        while True:
            await FallingEdge(dut.clk)
            cycle += 1
            pins = common.value(dut.trim_det)
            written = pins != last
            last = pins

            # start is taken on the next rising edge and the pins are written on the one after
            if self.requested:
                dut.start.value = 1
                self.requested = False
                pulse = 1
            elif pulse == 1:
                dut.start.value = 0
                pulse = 2
            elif pulse == 2:
                written = True
                pulse = 0

            if written:
                age = 0
                self.writes.append(cycle)
            age += 1
            dut.bal_out.value = self.decide(pins, age)

    def begin(self):
        self.task = cocotb.start_soon(self.drive())

    def end(self):
        self.task.cancel()


async def start(dut, rate):
    set_clock(dut, rate)
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.rate.value = rate
    dut.bal_out.value = 0
    await common.falling(dut.clk, 2)
    dut.rst_n.value = 1
    await common.falling(dut.clk, 2)


def set_clock(dut, rate):
    # one clock for the whole run: a test's clock outlives the test unless it is stopped
    if Lane.running_clock is not None:
        Lane.running_clock.stop()
    Lane.running_clock = Clock(dut.clk, WORD_PERIODS_NS[rate], unit="ns")
    Lane.running_clock.start()


async def calibrate(dut, lane):
    """Pulses start and waits for done: (trim, fail, clk_word cycles from the edge that took start to done)."""
    lane.writes.clear()
    lane.requested = True
    await RisingEdge(dut.start)
    await RisingEdge(dut.clk)
    began = cocotb.utils.get_sim_time("ps")
    await RisingEdge(dut.done)
    taken = cocotb.utils.get_sim_time("ps") - began
    await RisingEdge(dut.clk)
    await ReadOnly()
    period = round(WORD_PERIODS_NS[common.value(dut.rate)] * 1000)
    return common.value(dut.trim_det), common.value(dut.fail), taken / period


async def known_answer(dut, lane, wanted, wanted_fail):
    lane.begin()
    trim, fail, taken = await calibrate(dut, lane)
    lane.end()
    rate = common.value(dut.rate)
    dut._log.info("rate %d: trim %d/%d/%d fail %d in %g cycles, expected %d/%d/%d fail %d", rate, trim >> 14,
                  trim >> 8 & 63, trim & 255, fail, taken, wanted >> 14, wanted >> 8 & 63, wanted & 255, wanted_fail)
    assert (trim, fail) == (wanted, wanted_fail)
    if lane.comparator is not None:
        assert lane.comparator.best_trim() == (wanted, bool(wanted_fail)), "the stand-in's own search disagrees"
    assert taken == search_cycles(rate)
    return lane


@cocotb.test()
async def codes_at_2g0(dut):
    await start(dut, 0)
    await known_answer(dut, Lane(dut, Comparator(offset(37, 83.5))), code(0, 37, 83), 0)
    await known_answer(dut, Lane(dut, Comparator(-offset(12, 130.5))), code(1, 12, 130), 0)
    await known_answer(dut, Lane(dut, Comparator(-offset(0, 4.3))), code(1, 0, 4), 0)


@cocotb.test()
async def codes_at_0g625(dut):
    await start(dut, 3)
    await known_answer(dut, Lane(dut, Comparator(offset(62, 139.5))), code(0, 62, 139), 0)
    await known_answer(dut, Lane(dut, Comparator(-offset(1, 0.5))), code(1, 1, 0), 0)


@cocotb.test()
async def coarse_rail_fails(dut):
    # 63 coarse steps still on the starting side fail, even where the fine trim then reaches the offset
    await start(dut, 1)
    await known_answer(dut, Lane(dut, Comparator(offset(70, 0))), code(0, 63, 255), 1)
    await known_answer(dut, Lane(dut, Comparator(-offset(63, 30.5))), code(1, 63, 30), 1)


@cocotb.test()
async def fine_rail_fails(dut):
    # a fine range of 255 steps short of one coarse step
    await start(dut, 2)
    steps = {"coarse_mv": COARSE, "fine_mv": 0.04}
    await known_answer(dut, Lane(dut, Comparator(offset(5, 0) + 12.0, noise_mv=0, **steps)), code(0, 5, 255), 1)
    await known_answer(dut, Lane(dut, Comparator(-offset(5, 254.5, **steps), noise_mv=0, **steps)),
                       code(1, 5, 254), 0)


@cocotb.test()
async def stuck_decisions_fail(dut):
    await start(dut, 2)
    await known_answer(dut, Lane(dut, stuck=0), code(1, 63, 255), 1)
    await known_answer(dut, Lane(dut, stuck=1), code(0, 63, 255), 1)


@cocotb.test()
async def settle_and_count_at_each_rate(dut):
    await start(dut, 0)
    offsets = {0: offset(20, 66.5), 1: -offset(44, 17.5), 2: offset(3, 120.5), 3: -offset(51, 9.5)}
    for rate in range(4):
        await FallingEdge(dut.clk)
        set_clock(dut, rate)
        dut.rate.value = rate
        await common.falling(dut.clk, 2)
        comparator = Comparator(offsets[rate])
        wanted, _ = comparator.best_trim()
        lane = await known_answer(dut, Lane(dut, comparator, seed=rate, window=True), wanted, 0)

        # the start's write and each trial's, each a whole trial after the one before
        lengths = [trial_cycles(rate, trial) for trial in range(TRIALS - 1)]
        steps = [later - earlier for earlier, later in zip(lane.writes, lane.writes[1:TRIALS])]
        assert steps == lengths, f"rate {rate}: pins written {steps} cycles apart, expected {lengths}"
        search = search_cycles(rate)
        assert search < THIRTEEN_US[rate], "the search must end inside the sequencer's time-out"
        dut._log.info("rate %d: trials of %s cycles, %d cycles or %.2f us in all", rate,
                      [trial_cycles(rate, trial) for trial in range(TRIALS)], search,
                      search * WORD_PERIODS_NS[rate] / 1e3)


@cocotb.test()
async def start_again_in_the_middle(dut):
    await start(dut, 0)
    first = Lane(dut, Comparator(offset(9, 40.5)))
    first.begin()
    first.requested = True
    await common.falling(dut.clk, search_cycles(0, 6))
    assert common.value(dut.done) == 0
    first.end()
    await known_answer(dut, Lane(dut, Comparator(-offset(30, 2.5))), code(1, 30, 2), 0)


def test_detector_cal():
    common.run("detector_path", "test_detector_cal", ["sync2", "detector_cal"], expected_tests=7,
               benches=["detector_path"])
