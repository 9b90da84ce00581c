"""The control logic in Icarus, through cocotb, closing its loops around the link model."""

import dataclasses
import json
import math
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import Edge, Event, FallingEdge, First, ReadWrite, RisingEdge, Timer
from cocotb.utils import get_sim_steps, get_sim_time, get_time_from_sim_steps

from linkmodel import params as parameters
from linkmodel.link import Link
from linkmodel.slicer import decide_periods

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
LOGIC = "omera_ctrl"
TOP = "closedloop_tb"
TESTBENCH = Path(__file__).resolve().parent / f"{TOP}.sv"
WORD_BITS = 9

# register map (doc/registers.md)
RATE, CONTROL, STATUS, FLAGS, ERRORS = 0x00, 0x01, 0x02, 0x03, 0x04
RESTART, PRBS31 = 1, 1 << 2
RAIL_FLAG = 1 << 4
ADAPT_STATE = 4
RUN_STATE = 6
PARK_STATE = 7

RESET_PERIODS = 4
HOST_WAIT = 8
READ_PERIODS = 32
SETTLE = 2e-6
BEFORE_CHANGE = 5e-6


# Assertion rewriting is off because cocotb's default rewrites every module imported after it, numpy and
# scipy too, and with PYTHONDONTWRITEBYTECODE it does so in every run. OpenBLAS would start a spinning thread
# a core for numpy and another for scipy, though every product here is below its threading sizes.
SIMULATOR_ENVIRONMENT = {"COCOTB_REWRITE_ASSERTION_FILES": "", "OPENBLAS_NUM_THREADS": "1"}


class LoopError(RuntimeError):
    pass


def build(build_dir):
    """Compile the RTL once; cases then run on it side by side, each in its own folder."""
    from cocotb_tools.runner import get_runner
    sources = sorted(RTL.glob("*.sv"))
    if not any(source.stem == LOGIC for source in sources):
        raise LoopError(f"no {LOGIC}.sv in {RTL}")
    runner = get_runner("icarus")
    runner.build(sources=sources + [TESTBENCH], includes=[RTL], hdl_toplevel=TOP, build_dir=build_dir,
                 always=True, timescale=("1ns", "1ps"), log_file=Path(build_dir) / "build.log")
    return Path(build_dir)


def adjusted(params, assumed=None, weight=1.0):
    """The parameter set with some assumed figures replaced and LPF1's squarer scaled by `weight`.

    The weight stands for a change of the comparator's c, since it multiplies c P1 against P2.
    """
    assumed = dict(assumed or {})
    unknown = sorted(set(assumed) - set(parameters.ASSUMED))
    if unknown:
        raise LoopError(f"no assumed figure {', '.join(unknown)}")
    if not (isinstance(weight, (int, float)) and math.isfinite(weight) and weight > 0):
        raise LoopError(f"the detector weight must be a positive number, not {weight!r}")
    if not assumed and weight == 1.0:
        return params
    detector = dict(params.detector)
    detector["square1"] = [[weight * value for value in table] for table in params.detector["square1"]]
    return dataclasses.replace(params, detector=detector,
                               assumed={**params.assumed, **{key: float(value) for key, value in assumed.items()}})


def run_case(case, build_dir, folder):
    """Run one closed-loop case (a dict, see closed_loop) in `folder`; returns the result dict."""
    from cocotb_tools.runner import get_results, get_runner
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    case_file = folder / "case.json"
    result_file = folder / "result.json"
    if result_file.exists():
        result_file.unlink()
    case_file.write_text(json.dumps(dict(case, result=str(result_file)), indent=1))

    path = os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")])
    environment = {"PYTHONPATH": path, "OMERA_CASE": str(case_file), **SIMULATOR_ENVIRONMENT}
    runner = get_runner("icarus")
    results = runner.test(hdl_toplevel=TOP, hdl_toplevel_lang="verilog", test_module="linkmodel.closedloop",
                          build_dir=build_dir, test_dir=folder, seed=1, extra_env=environment,
                          log_file=folder / "sim.log")
    tests, failed = get_results(results)
    if tests != 1 or failed or not result_file.is_file():
        raise LoopError(f"the closed-loop run in {folder} failed (see sim.log)")
    return json.loads(result_file.read_text())


def _value(signal):
    value = signal.value
    if not value.is_resolvable:
        raise LoopError(f"{signal._name} is {value} while the loop runs")
    return int(value)


async def _replica(dut, params, crossings):
    """As the balance cell: tune_out rises crossing(g) after the clk_div edge that takes tune, the one after the
    edge that raised it, and falls with tune."""
    while True:
        await RisingEdge(dut.tune)
        await RisingEdge(dut.clk_div)
        code = _value(dut.gm_trim)
        crossing = params.crossing(code)
        fall = FallingEdge(dut.tune)
        if crossing is not None:
            # tune_out is raised one step before the crossing, once that step's edges have been taken, so that
            # a clk_div edge at the crossing itself sees it high. The GPI clock drives an edge ahead of every
            # write of its step.
            timer = Timer(round(crossing * 1e12) - 1, unit="ps")
            if await First(timer, fall) is timer:
                await ReadWrite()
                if _value(dut.tune):
                    dut.tune_out.value = 1
                    crossings.append(code)
                    await fall
        else:
            await fall
        dut.tune_out.value = 0


WATCHED = ("boost", "cal", "gm_trim", "trim_even", "trim_odd", "trim_det", "state", "locked")


async def _watch(signal, pins, name, wake):
    """Keep pins[name] equal to the output and wake the period loop when it changes."""
    while True:
        await Edge(signal)
        pins[name] = _value(signal)
        wake.set()


async def _write(dut, address, data):
    """One register write, set up on a falling clk_word edge and taken on the next rising one."""
    await FallingEdge(dut.clk_word)
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    dut.reg_write.value = 1
    await FallingEdge(dut.clk_word)
    dut.reg_write.value = 0


async def _read(dut, address):
    await FallingEdge(dut.clk_word)
    dut.reg_addr.value = address
    for _ in range(2):
        await FallingEdge(dut.clk_word)
    return _value(dut.reg_rdata)


async def _status(dut, status):
    """Flags and error count, read while the line still runs (a stalled line would count errors)."""
    status["flags"] = await _read(dut, FLAGS)
    status["errors"] = await _read(dut, ERRORS)


async def _bring_up(dut, rate_code):
    """PRBS31 for training, and at another rate than the reset one, a rate write (which parks the lane) and,
    after the settling time, a restart."""
    if rate_code == 0:
        await _write(dut, CONTROL, PRBS31)
    else:
        await _write(dut, RATE, rate_code)
        await Timer(round(SETTLE * 1e12), unit="ps")
        await _write(dut, CONTROL, PRBS31 | RESTART)
    if not await _read(dut, CONTROL) & PRBS31 or await _read(dut, RATE) != rate_code:
        raise LoopError("the host's register writes did not take")


async def _host(dut, rate_code, change, events, now, wake):
    """The host's side of the case. It waits out the logic's reset synchronisers first, since a write before
    them is lost. With a rate change it lets the lane run, reads the flags, writes the new rate, waits for the
    line's clock to switch (done by the period loop) and its settling time, reads the flags again and
    restarts. It wakes the period loop whenever it adds an event that the loop acts on."""
    for _ in range(HOST_WAIT):
        await FallingEdge(dut.clk_word)
    await _bring_up(dut, rate_code)

    if change is not None:
        while _value(dut.state) != RUN_STATE:
            await FallingEdge(dut.clk_word)
        await Timer(round(change.get("before_us", BEFORE_CHANGE * 1e6) * 1e6), unit="ps")
        events["flags_running"] = await _read(dut, FLAGS)
        await _write(dut, RATE, change["rate_code"])
        events["rate_write"] = now()
        events["switch_due"] = events["rate_write"] + change["switch_us"]
        wake.set()
        await events["switched"].wait()
        await Timer(round(SETTLE * 1e12), unit="ps")
        events["flags_parked"] = await _read(dut, FLAGS)
        await _write(dut, CONTROL, PRBS31 | RESTART)
        events["restart"] = now()
        if await _read(dut, RATE) != change["rate_code"]:
            raise LoopError("the rate write did not take")
    events["host_done"] = now()
    wake.set()


def _clock_ps(period):
    """An even number of ps, for a clock with equal halves (5334 ps at 1.5 Gb/s)."""
    return 2 * round(period * 0.5e12)


def _line(params, rate_code, channel, periods, case, prbs_seed, noise_seed, instant):
    bits = np.asarray(case["bits"], dtype=np.int8) if "bits" in case else None
    if bits is None:
        from omera.prbs import prbs31
        bits = prbs31((periods + RESET_PERIODS + 1) * 8, seed=prbs_seed)
    return Link(params, rate_code, channel, bits, noise_seed, instant=instant)


@cocotb.test()
async def closed_loop(dut):
    """The case file (OMERA_CASE) names the parameter file, rate, channel, PRBS31 seed, noise seed, sampling
    instant and run length; the bits on the line are PRBS31 from that seed.

    Optional keys: `channel_lengths` gives the stripline length of channels by name, found by the caller
    once for all its runs; `assumed` replaces figures of the parameter set's assumed table and `weight` scales the
    detector's c (see adjusted); `until_state` ends the run `hold_us` after the sequencer first reaches that
    state once the host is done, `run_us` staying the longest run; `rate_change` (rate_code, switch_us,
    instant, and optionally prbs_seed and before_us) writes a new rate once the lane runs, switches the
    line's bit rate and clk_div switch_us later, and restarts; `trace_flags` records the sequencer's flags
    as they change.
    """
    case = json.loads(Path(os.environ["OMERA_CASE"]).read_text())
    parameters.CHANNEL_LENGTHS.update(case.get("channel_lengths", {}))
    params = adjusted(parameters.load(case["params"]), case.get("assumed"), case.get("weight", 1.0))
    rate_code = int(case["rate_code"])
    change = case.get("rate_change")
    if change is not None and int(change["rate_code"]) not in parameters.BIT_RATES:
        raise LoopError(f"no rate code {change['rate_code']}")
    until = case.get("until_state")
    hold_us = float(case.get("hold_us", 0.0))
    period = 8 / parameters.BIT_RATES[rate_code]
    periods = int(round(case["run_us"] * 1e-6 / period))
    if periods <= READ_PERIODS:
        raise LoopError(f"a run of {case['run_us']} us is too short to read the flags")
    link = _line(params, rate_code, case["channel"], periods, case, case.get("prbs_seed"), case["noise_seed"],
                 case["instant"])

    for name in ("rst_n", "d_even", "d_odd", "bal_out", "tune_out", "reg_write", "reg_addr", "reg_wdata"):
        getattr(dut, name).value = 0
    clock = Clock(dut.clk_div, _clock_ps(period), unit="ps", impl="gpi")
    clock.start()
    for _ in range(RESET_PERIODS):
        await FallingEdge(dut.clk_div)
    dut.rst_n.value = 1
    crossings = []
    cocotb.start_soon(_replica(dut, params, crossings))

    # time 0 is the first clk_div period after reset, as the period loop counts
    start = get_sim_time(unit="us") + _clock_ps(period) * 1e-6

    def now():
        return round(get_sim_time(unit="us") - start, 6) + 0.0

    def at(steps):
        return round(get_time_from_sim_steps(steps, "us") - start, 6) + 0.0

    wake = Event()
    events = {"switched": Event()}
    host = cocotb.start_soon(_host(dut, rate_code, change, events, now, wake))

    pins = {name: _value(getattr(dut, name)) for name in WATCHED}
    for name in WATCHED:
        cocotb.start_soon(_watch(getattr(dut, name), pins, name, wake))
    flags_trace = []
    if case.get("trace_flags"):
        cocotb.start_soon(_trace(dut.ctrl.control.flags, flags_trace, now))
    thresholds = {code: params.slicer_threshold(code) for code in range(32)}

    fed = [] if os.environ.get("OMERA_TRACE") else None
    detector = {}
    boost_trace, state_trace = [], []
    last_boost = last_state = None
    slicers = _Slicers(thresholds)
    queue = dut.queue
    depth = len(queue) // WORD_BITS
    status = {}
    reader = None
    stop = periods
    held = switching = False
    count = index = 0

    # We work out the words of a run of periods ahead, from the pins at its first period, and queue them in the
    # testbench, which puts one out on each falling clk_div edge. The outputs change only on rising edges, so
    # a run is set up one step after the rising edge before its first period. A pin change or a host event
    # within a run takes back the periods after it, which are then set up again with the new pins.
    clock_steps = get_sim_steps(_clock_ps(period), "ps")
    edge = get_sim_time() + clock_steps
    await Timer(clock_steps // 2 + 1, unit="step")
    while True:
        wake.clear()

        # the line and its clock switch at the new rate
        if (change is not None and not events["switched"].is_set()
                and at(edge) >= events.get("switch_due", math.inf)):
            when = at(edge)
            rate_code = int(change["rate_code"])
            period = 8 / parameters.BIT_RATES[rate_code]
            stop = count + max(int(round((case["run_us"] - when) * 1e-6 / period)), READ_PERIODS + 1)
            link = _line(params, rate_code, case["channel"], stop - count, {}, change.get("prbs_seed"),
                         case["noise_seed"] + 1, change["instant"])
            index = 0
            switching = True

        if until is not None and not held and "host_done" in events and pins["state"] == until:
            held = True
            stop = min(stop, count + max(int(round(hold_us * 1e-6 / period)), READ_PERIODS + 1))
            events["until"] = at(edge)
        if reader is None and count >= stop - READ_PERIODS:
            reader = cocotb.start_soon(_status(dut, status))

        boost, state = pins["boost"], pins["state"]
        if boost != last_boost:
            boost_trace.append([at(edge), boost])
            last_boost = boost
        if state != last_state:
            state_trace.append([at(edge), state])
            last_state = state

        # the run stops before the status read and the rate switch
        limit = min(depth, stop - count)
        if reader is None:
            limit = min(limit, stop - READ_PERIODS - count)
        if change is not None and not events["switched"].is_set() and not switching and "switch_due" in events:
            ahead = 1
            while ahead < limit and at(edge + ahead * clock_steps) < events["switch_due"]:
                ahead += 1
            limit = ahead

        # a run ends with the link's block, whose levels are then read directly
        first = count
        link.period(index, boost, pins["cal"], pins["gm_trim"])
        block = link.block
        size = min(limit, block["stop"] - index)
        offset = index - block["start"]
        run_levels = block["levels"][offset:offset + size]
        even, odd = slicers.words(block, index, size, pins["trim_even"], pins["trim_odd"])
        average1 = block["states"]["average1"][offset:offset + size]
        balance = run_levels + block["model"].trim(pins["trim_det"], average1) > 0
        codes = even | odd << 4 | balance.astype(int) << 8
        bits = (codes[:, np.newaxis] >> np.arange(WORD_BITS)) & 1
        queue.value = int.from_bytes(np.packbits(bits.astype(np.uint8), bitorder="little").tobytes(), "little")
        dut.head.value = 0
        levels = detector.setdefault(state, [])
        levels.extend(run_levels.tolist())
        if fed is not None:
            fed.extend((count + step, state, word_even, word_odd, pins["locked"])
                       for step, (word_even, word_odd) in enumerate(zip(even.tolist(), odd.tolist())))
        count += size
        index += size

        if switching:
            await FallingEdge(dut.clk_div)
            clock.stop()
            clock = Clock(dut.clk_div, _clock_ps(period), unit="ps", impl="gpi")
            clock.start(start_high=False)
            clock_steps = get_sim_steps(_clock_ps(period), "ps")
            events["switch"] = when
            events["switched"].set()
            switching = False

        # on to the next run, or to the last period's edge
        if count >= stop:
            target = edge + (stop - 1 - first) * clock_steps
        else:
            target = edge + (count - first) * clock_steps - clock_steps // 2 + 1
        timer = Timer(target - get_sim_time(), unit="step")
        if await First(timer, wake.wait()) is timer:
            if count >= stop:
                break
            edge += (count - first) * clock_steps
            continue

        moment = get_sim_time()
        if moment <= edge or (moment - edge) % clock_steps == 0:
            raise LoopError(f"an output changed on a falling clk_div edge at {now()} us")
        resume = first + (moment - edge) // clock_steps + 1
        if resume < count:
            undo = count - resume
            del levels[-undo:]
            if fed is not None:
                del fed[-undo:]
            count, index = resume, index - undo
        edge += (count - first) * clock_steps
        await Timer(1, unit="step")

    if host.done():
        await host
    else:
        host.cancel()
    await reader
    events.pop("switched")
    result = {
        "boost_trace": boost_trace, "state_trace": state_trace, "flags_trace": flags_trace, "run_us": now(),
        "rate_code": rate_code, "events": events, "host_done": "host_done" in events,
        "boost": _value(dut.boost), "gm_trim": _value(dut.gm_trim), "trim_even": _value(dut.trim_even),
        "trim_odd": _value(dut.trim_odd), "trim_det": _value(dut.trim_det), "state": _value(dut.state),
        "locked": _value(dut.locked), "flags": status["flags"], "errors": status["errors"],
        "replica_codes": crossings,
        "detector_mean_v": {str(state): float(np.mean(levels)) for state, levels in detector.items()},
    }
    Path(case["result"]).write_text(json.dumps(result, indent=1))
    if fed is not None:
        np.save(Path(case["result"]).with_name("fed.npy"), np.array(fed))


class _Slicers:
    """The slicers' words over the link's current block, decided again only when the block or a trim changes."""

    def __init__(self, thresholds):
        self.thresholds = thresholds
        self.block = self.trims = None

    def words(self, block, index, size, trim_even, trim_odd):
        """The even and odd words of `size` periods from `index`, as arrays."""
        if block is not self.block or (trim_even, trim_odd) != self.trims:
            self.block, self.trims = block, (trim_even, trim_odd)
            even, odd = decide_periods(block["samples"], self.thresholds[trim_even], self.thresholds[trim_odd])
            self.even, self.odd = np.array(even), np.array(odd)
        offset = index - block["start"]
        return self.even[offset:offset + size], self.odd[offset:offset + size]


async def _trace(signal, trace, now):
    trace.append([max(now(), 0.0), _value(signal)])
    while True:
        await Edge(signal)
        trace.append([now(), _value(signal)])
