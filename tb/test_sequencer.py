import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

import common

RESET, SETTLE, TUNE, CAL, ADAPT, RECAL, RUN, PARK = range(8)
NAMES = ["reset", "settle", "tune", "cal", "adapt", "recal", "run", "park"]
TWO_US = {0: 250, 1: 188, 2: 125, 3: 79}
FIVE_US = {0: 625, 1: 469, 2: 313, 3: 196}
TEN_US = {0: 1250, 1: 938, 2: 625, 3: 391}
THIRTEEN_US = {0: 1625, 1: 1219, 2: 813, 3: 508}
RATE_MBPS = {0: 2000, 1: 1500, 2: 1000, 3: 625}
ADAPT_LIMIT = {0: 12000, 1: 9000, 2: 6000, 3: 3752}

# flag bits
TUNE_FAIL, CAL_FAIL_EVEN, CAL_FAIL_ODD, CAL_FAIL_DET, RAIL = 0, 1, 2, 3, 4
TUNE_TIMEOUT, CAL_TIMEOUT, ADAPT_TIMEOUT, RECAL_TIMEOUT, LOCK_TIMEOUT = 5, 6, 7, 8, 9


class Blocks:
    """Tuning, calibration and loop answering after a set number of cycles (None: never)."""

    def __init__(self, tune=20, cal=30, recal=25, loop=40, tune_fail=0, cal_fail=0, recal_fail=0, rail=0,
                 locked=1):
        self.cycles = {"tune": tune, "cal": cal, "recal": recal, "loop": loop}
        self.tune_fail, self.cal_fail, self.recal_fail, self.rail = tune_fail, cal_fail, recal_fail, rail
        self.locked = locked
        self.trace = []

    async def run(self, dut):
        tuned = 0
        cal_left = loop_left = None
        cal_fail = 0
        while True:
            await FallingEdge(dut.clk)
            state = common.value(dut.state)
            if not self.trace or self.trace[-1][0] != state:
                self.trace.append((state, cocotb.utils.get_sim_time("ns")))
            self.check_outputs(dut, state)

            tuned = tuned + 1 if common.value(dut.tune_enable) else 0
            dut.tune_done.value = int(self.cycles["tune"] is not None and tuned >= self.cycles["tune"])
            dut.tune_fail.value = self.tune_fail

            if common.value(dut.cal_start):
                detector = common.value(dut.cal_detector)
                cal_left = self.cycles["cal" if detector else "recal"]
                cal_fail = self.cal_fail if detector else self.recal_fail
                dut.cal_done.value = 0
            elif cal_left is not None:
                cal_left -= 1
                if cal_left <= 0:
                    dut.cal_done.value = 1
                    dut.cal_fail.value = cal_fail

            if common.value(dut.loop_start):
                loop_left = self.cycles["loop"]
                dut.loop_done.value = 0
            elif loop_left is not None and common.value(dut.loop_run):
                loop_left -= 1
                if loop_left <= 0:
                    dut.loop_done.value = 1
                    dut.loop_rail.value = self.rail

            dut.locked.value = self.locked if state == RUN else 0

    @staticmethod
    def check_outputs(dut, state):
        outputs = {name: common.value(getattr(dut, name)) for name in
                   ("busy", "bias_en", "cal", "loop_run", "check_enable", "cal_detector")}
        assert outputs["busy"] == (state != RUN)
        assert outputs["bias_en"] == (state != RESET)
        assert outputs["cal"] == (state not in (ADAPT, RUN)), f"cal in {NAMES[state]}"
        assert outputs["loop_run"] == (state == ADAPT)
        assert outputs["check_enable"] == (state == RUN)
        if state in (CAL, RECAL):
            assert outputs["cal_detector"] == (state == CAL)

    def durations(self):
        """Cycles spent in each state entered, in order."""
        return [(NAMES[state], end - begin) for (state, begin), (_, end) in zip(self.trace, self.trace[1:])]


async def start(dut, rate, blocks, scale=4):
    Clock(dut.clk, 8, unit="ns").start()
    for name in ("rate_write", "restart", "tune_done", "tune_fail", "cal_done", "cal_fail", "loop_done",
                 "loop_rail", "locked"):
        getattr(dut, name).value = 0
    dut.rate.value = rate
    dut.scale.value = scale
    dut.rst_n.value = 0
    await common.falling(dut.clk, 2)
    assert common.value(dut.state) == RESET
    dut.rst_n.value = 1
    cocotb.start_soon(blocks.run(dut))


async def pulse(dut, name):
    await FallingEdge(dut.clk)
    getattr(dut, name).value = 1
    await FallingEdge(dut.clk)
    getattr(dut, name).value = 0


async def wait_for_state(dut, state, limit):
    for _ in range(limit):
        await FallingEdge(dut.clk)
        if common.value(dut.state) == state:
            return
    raise AssertionError(f"no {NAMES[state]} state within {limit} cycles")


def cycles_in(blocks, name):
    return [round(length / 8) for state, length in blocks.durations() if state == name]


def word_cycles(rate, us):
    """Whole clk_word cycles in `us` at a rate, with 16 bits to a clk_word."""
    return int(us * RATE_MBPS[rate] / 16)


@cocotb.test()
async def bring_up_in_order(dut):
    blocks = Blocks()
    await start(dut, 0, blocks)
    await wait_for_state(dut, RUN, 2000)
    await common.falling(dut.clk, 20)
    assert [state for state, _ in blocks.trace] == [SETTLE, TUNE, CAL, ADAPT, RECAL, RUN]
    assert cycles_in(blocks, "settle") == [TWO_US[0]]
    assert common.value(dut.flags) == 0


@cocotb.test()
async def every_time_out(dut):
    # no block ever answers and the checker never locks, at 0.625 Gb/s with the loop windows doubled
    blocks = Blocks(tune=None, cal=None, recal=None, loop=None, locked=0)
    await start(dut, 3, blocks, scale=8)
    await wait_for_state(dut, RUN, 20000)
    await common.falling(dut.clk, TEN_US[3] + 5)
    assert cycles_in(blocks, "settle") == [TWO_US[3]]
    assert cycles_in(blocks, "tune") == [FIVE_US[3]]
    assert cycles_in(blocks, "cal") == [THIRTEEN_US[3]]
    assert cycles_in(blocks, "adapt") == [2 * ADAPT_LIMIT[3]]
    assert cycles_in(blocks, "recal") == [TEN_US[3]]
    flags = common.value(dut.flags)
    wanted = sum(1 << bit for bit in (TUNE_TIMEOUT, CAL_TIMEOUT, ADAPT_TIMEOUT, RECAL_TIMEOUT, LOCK_TIMEOUT))
    assert flags == wanted, f"flags {flags:010b}"
    assert common.value(dut.state) == RUN


@cocotb.test()
async def failures_are_kept_until_restart(dut):
    blocks = Blocks(tune_fail=1, cal_fail=0b100, recal_fail=0b001, rail=1)
    await start(dut, 2, blocks)
    await wait_for_state(dut, RUN, 2000)
    await FallingEdge(dut.clk)
    wanted = sum(1 << bit for bit in (TUNE_FAIL, CAL_FAIL_EVEN, CAL_FAIL_DET, RAIL))
    assert common.value(dut.flags) == wanted

    blocks.tune_fail = blocks.cal_fail = blocks.recal_fail = blocks.rail = 0
    await pulse(dut, "restart")
    assert common.value(dut.flags) == 0
    await wait_for_state(dut, RUN, 2000)
    assert common.value(dut.flags) == 0


@cocotb.test()
async def rate_write_parks_and_restart_retunes(dut):
    blocks = Blocks(loop=3000)
    await start(dut, 0, blocks)
    await wait_for_state(dut, ADAPT, 2000)
    await common.falling(dut.clk, 100)
    await pulse(dut, "rate_write")
    assert common.value(dut.state) == PARK

    # parked for 20 us on the old clock: CTLE isolated, loop frozen, busy
    await common.falling(dut.clk, 2500)
    assert common.value(dut.state) == PARK
    assert (common.value(dut.cal), common.value(dut.loop_run), common.value(dut.busy)) == (1, 0, 1)

    await pulse(dut, "restart")
    assert common.value(dut.state) == TUNE
    await wait_for_state(dut, RUN, 6000)
    await FallingEdge(dut.clk)
    parked = [state for state, _ in blocks.trace]
    assert parked[parked.index(PARK):] == [PARK, TUNE, CAL, ADAPT, RECAL, RUN]


@cocotb.test()
async def restart_in_the_middle_of_tuning(dut):
    blocks = Blocks(tune=60)
    await start(dut, 0, blocks)
    await wait_for_state(dut, TUNE, 400)
    await common.falling(dut.clk, 30)
    await pulse(dut, "restart")
    lows = 0
    for _ in range(4):
        lows += 1 - common.value(dut.tune_enable)
        await FallingEdge(dut.clk)
    assert lows >= 2, "tuning must see its enable low after a restart"
    await wait_for_state(dut, RUN, 2000)


@cocotb.test()
@cocotb.parametrize(
    (("calibrate_us", "recalibrate_us", "raised"),
     [(12.9, 9.9, "none"), (13.1, 9.9, "cal_timeout"), (12.9, 10.1, "recal_timeout")]),
    rate=[0, 1, 2, 3])
async def calibrate_time_outs(dut, calibrate_us, recalibrate_us, raised, rate):
    # calibrate has 13 us for both searches and re-calibrate 10 us for the slicers alone
    raised = {"none": 0, "cal_timeout": 1 << CAL_TIMEOUT, "recal_timeout": 1 << RECAL_TIMEOUT}[raised]
    calibrate, recalibrate = word_cycles(rate, calibrate_us), word_cycles(rate, recalibrate_us)
    blocks = Blocks(cal=calibrate, recal=recalibrate)
    await start(dut, rate, blocks)
    await wait_for_state(dut, RUN, 6000)
    await FallingEdge(dut.clk)
    flags = common.value(dut.flags)
    cal_cycles, recal_cycles = cycles_in(blocks, "cal")[0], cycles_in(blocks, "recal")[0]
    dut._log.info("rate %d: calibrate %d of %d cycles, re-calibrate %d of %d, flags %s", rate, cal_cycles,
                  THIRTEEN_US[rate], recal_cycles, TEN_US[rate], f"{flags:010b}")
    assert flags == raised, f"flags {flags:010b}"
    if raised & 1 << CAL_TIMEOUT:
        assert cal_cycles == THIRTEEN_US[rate]
    else:
        assert calibrate <= cal_cycles <= calibrate + 2 < THIRTEEN_US[rate]
    if raised & 1 << RECAL_TIMEOUT:
        assert recal_cycles == TEN_US[rate]
    else:
        assert recalibrate <= recal_cycles <= recalibrate + 2 < TEN_US[rate]


def test_sequencer():
    common.run("sequencer", "test_sequencer", ["sequencer"], expected_tests=17)
