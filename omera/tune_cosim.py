"""The detector's gm trim search in one transient, with tune.sv's own search driving the cell's pins.

tb/tune_path.sv (tune behind the word divider and the gm pin register, on a clk_div of its own) runs in
Icarus inside ngspice through d_cosim. The cell starts from the operating point at the reset code 16, which
the sequencer's 2 us settle stands for, and enable rises a few clk_word cycles after reset. Every trial code
therefore meets the tail lines and na as the previous trial left them. The cell's clk runs on clk_div's
edges at the lane, CELL_LEAD ahead of the logic's own, gated to each race by tune_path's racing, and tune and
tune_out carry the routed logic's delays at the corner (omera.logic_delays) against those edges, so the race
counts what the chip's registers would.
"""

import re
import shutil
from pathlib import Path

import numpy as np

from omera import clocked_cal, detector, logic_delays, measure, spice
from omera.lanedeck import GM_BITS, bits_of

ROOT = Path(__file__).resolve().parent.parent
RTL_TOP = "tune_path"
RTL_SOURCES = [ROOT / "tb" / "tune_path.sv", ROOT / "rtl" / "tune.sv", ROOT / "rtl" / "sync2.sv"]
RESET_CODE = 16
GM_CODES = 1 << GM_BITS

EDGE = 50e-12
RESET_FALL = 0.25e-9
PIN_EDGE = clocked_cal.PIN_EDGE
RESET_WORDS = 4
ENABLE_WORDS = 8
DONE_WORDS = 2
# no longer than the logic's own output delay in d_cosim
REVERSAL_LIMIT = 100e-12
REVERSAL = re.compile(r"time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI", re.IGNORECASE)
STEP_AT = 20e-9
RACE = 200e-9
# finer than the search's, since the step study reads tenths of a per cent
STEP_STUDY_MAX_STEP = 100e-12
# The replica's ramp is smooth over 64 ns and the logic reads it on clk_div edges; at 0.5 ns the crossings
# read within 0.2 ns of those at 0.1 ns, for 23 CPU s against 82 at ss_hot with the cell's clk held low (runs
# of the design notes, the gm search as the logic runs it).
MAX_STEP = 500e-12

# What the co-simulation itself puts on tune and tune_out: d_cosim's output delay and half the pin bridge's
# edge on the way out, the input bridge's delay on the way in. The deck adds the rest of the logic's own.
OWN_OUT = clocked_cal.LOGIC_DELAY + PIN_EDGE / 2
OWN_IN = 1e-12
# The logic's delays are timed from clk_div at its port, where the cell takes its clk. The deck runs the
# cell's clk this much ahead of tune_path's clock, so that tune_out's delay (less the synchroniser's clock
# latency, which can leave it negative) becomes one that a d_buffer can carry.
CELL_LEAD = 100e-12
# tune must reach the cell this long before the next clk_div edge, the cell's flop's setup with room
TUNE_SETUP = 300e-12

# clk_word cycles of the sequencer's tune time-out per rate code (five_us in rtl/sequencer.sv)
TIMEOUT_WORDS = {0: 625, 1: 469, 2: 313, 3: 196}

PIN_ORDER = [f"g{bit}" for bit in reversed(range(GM_BITS))]
SAVED = PIN_ORDER + ["tune", "clk", "tune_out", "done", "fail"]


def clk_div_period(rate_code):
    return clocked_cal.clk_div_period(rate_code)


# tune_path's clock waits this long for the rate pins before its first half period, and its half periods
CLOCK_START = 1e-9
HALF_PERIOD = {0: 2.0e-9, 1: 2.667e-9, 2: 4.0e-9, 3: 6.4e-9}


def first_edge(rate_code):
    """tune_path's clk_div starts low and rises CLOCK_START and half a period in."""
    return CLOCK_START + HALF_PERIOD[rate_code]


def enable_time(rate_code):
    """The clk_word edge that takes enable."""
    return first_edge(rate_code) + ENABLE_WORDS * 2 * clk_div_period(rate_code)


def timeout(rate_code):
    """The sequencer's tune time-out in seconds at this rate."""
    return TIMEOUT_WORDS[rate_code] * 2 * clk_div_period(rate_code)


def corner_delays():
    """The routed logic's (out, in, library) at the corner that signoff gives (logic_delays.lookup); an
    unreadable table raises SimulationError."""
    corner = spice.corner()
    try:
        return logic_delays.lookup(corner["process"], corner["temp"], corner["vdd"])
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"{logic_delays.TABLE}: {error}") from error


def search_deck(vdd, rate_code, vvp, libraries, stop, delays):
    """The cell at zero input, its gm pins and tune driven by tune_path and its clk by clk_div's edges gated
    by tune_path's racing, for `stop` seconds, with the logic's (out, in) delays in seconds on tune and
    tune_out."""
    out_delay, in_delay = delays
    period = clk_div_period(rate_code)
    out_extra = out_delay - CELL_LEAD - OWN_OUT
    in_extra = in_delay + CELL_LEAD - OWN_IN
    if out_extra < 1e-12 or in_extra < 1e-12:
        raise ValueError(f"the logic's delays (out {out_delay * 1e9:.3f} ns, in {in_delay * 1e9:.3f} ns) leave "
                         f"the co-simulation's own and the cell's lead of {CELL_LEAD * 1e9:.3f} ns no room")
    if out_delay > period - TUNE_SETUP:
        raise ValueError(f"tune reaches the cell {out_delay * 1e9:.3f} ns after clk_div, within "
                         f"{TUNE_SETUP * 1e9:.1f} ns of the next edge at {period * 1e9:.3f} ns")
    word = 2 * period
    release = first_edge(rate_code) + (RESET_WORDS + 0.5) * word
    rises = enable_time(rate_code) - word / 2
    pins = " ".join(f"d_{name}" for name in PIN_ORDER)
    fixed = {f"r{index}": bit for index, bit in enumerate(bits_of(rate_code, 2))}
    fixed.update(detector.trim_levels(0))
    lines = ["gm trim search in one transient with tune in Icarus", spice.header().rstrip("\n"),
             "Vdd vdd 0 {vdd}", "Xbias vdd 0 vdd nb_ctle nb_det nb_clk bias"]
    lines += [f"V{name} {name} 0 {vdd * level:.3f}" for name, level in fixed.items()]
    half = HALF_PERIOD[rate_code]
    clock_at = first_edge(rate_code) - CELL_LEAD - EDGE / 2
    lines += ["Vin_p inp 0 1.2", "Vin_n inn 0 1.2",
              f"Vclk_free clk_free 0 pulse(0 {vdd:.3f} {clock_at:.6e} {EDGE:.2e} {EDGE:.2e} {half - EDGE:.6e} "
              f"{2 * half:.6e})",
              f"Bclk clk 0 V = v(clk_free) * v(racing) / {vdd:.3f}",
              f"X1 {detector.BALANCE_PORTS} balance",
              # reset falls after time 0, so that the logic sees its edge
              f"Vrst rst 0 pwl(0 {vdd:.3f} {RESET_FALL:.6e} {vdd:.3f} {RESET_FALL + EDGE:.6e} 0 "
              f"{release:.6e} 0 {release + EDGE:.6e} {vdd:.3f})",
              f"Venable enable 0 pwl(0 0 {rises:.6e} 0 {rises + EDGE:.6e} {vdd:.3f})",
              *clocked_cal.cosim_models(vdd, vvp, libraries),
              f".model out_delay d_buffer rise_delay={out_extra:.4e} fall_delay={out_extra:.4e}",
              f".model in_delay d_buffer rise_delay={in_extra:.4e} fall_delay={in_extra:.4e}",
              "Alogic [rst enable r1 r0 tune_out] [d_rst d_enable d_rate1 d_rate0 d_tune_out_cell] to_logic",
              "Adelay_in d_tune_out_cell d_tune_out in_delay",
              f"Asearch [d_rst d_enable d_rate1 d_rate0 d_tune_out] [{pins} d_tune_logic d_racing d_done d_fail] "
              "search",
              "Adelay_out d_tune_logic d_tune out_delay",
              # The bridges give 0 at the operating point, before the logic has run, so g4 is also held high
              # until reset has given the register its code 16, and the cell starts there.
              f"Apins [{pins} d_tune d_racing d_done d_fail] "
              f"[g4_logic {' '.join(PIN_ORDER[1:])} tune racing done fail] to_pins",
              f"Vg4_hold g4_hold 0 pwl(0 {vdd:.3f} {release:.6e} {vdd:.3f} {release + EDGE:.6e} 0)",
              "Bg4 g4 0 V = max(v(g4_logic), v(g4_hold))",
              ".control",
              f"save {' '.join(SAVED)} x1.na",
              # the run ends when done reaches the pins, a clk_word after the chosen code, or at the time-out
              f"stop when v(done) > {0.9 * vdd:.3f}",
              f"tran {MAX_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
              "wrdata record.txt " + " ".join(f"v({name})" for name in SAVED + ["x1.na"]),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _code(levels, vdd):
    code = 0
    for level in levels:
        if 0.2 * vdd < level < 0.8 * vdd:
            raise ValueError(f"a gm pin reads {level:.3g} V, neither low nor high")
        code = code << 1 | int(level > vdd / 2)
    return code


def trials(time, waves, vdd):
    """Each trial as (time tune rose, code on the pins then, crossing after the clk edge that takes tune in s
    or None, na then, time since the pins last changed or None where they have held since the start).

    `waves` maps the names of SAVED and na to their records. A tune pulse whose pins are undecided, one with no
    clk edge while it is high, or a tune_out that is already high when tune rises, raises ValueError.
    """
    time = measure._vector(time, "time")
    rises = measure.crossings(time, waves["tune"], vdd / 2, rising=True)
    falls = measure.crossings(time, waves["tune"], vdd / 2, rising=False)
    crossings = measure.crossings(time, waves["tune_out"], vdd / 2, rising=True)
    edges = measure.crossings(time, waves["clk"], vdd / 2, rising=True)
    codes = np.zeros(time.size, dtype=int)
    for name in PIN_ORDER:
        codes = codes << 1 | (measure._vector(waves[name], name) > vdd / 2)
    changes = time[1:][np.diff(codes) != 0]
    found = []
    for rise in rises:
        if np.interp(rise, time, waves["tune_out"]) > vdd / 2:
            raise ValueError(f"tune_out is high when tune rises at {rise:.6g} s")
        code = _code([np.interp(rise, time, waves[name]) for name in PIN_ORDER], vdd)
        fall = falls[falls > rise]
        end = fall[0] if fall.size else time[-1]
        taken = edges[(edges > rise) & (edges < end)]
        if not taken.size:
            raise ValueError(f"no clk edge takes tune, high from {rise:.6g} s to {end:.6g} s")
        crossed = crossings[(crossings > taken[0]) & (crossings <= end)]
        before = changes[changes < rise]
        found.append((float(rise), code, float(crossed[0] - taken[0]) if crossed.size else None,
                      float(np.interp(rise, time, waves["x1.na"])), float(rise - before[-1]) if before.size else None))
    return found


def outcome(time, waves, vdd, start):
    """(code, fail, time from `start` to done) at the end of the record; done still low gives None for both
    code and fail and for the time."""
    done = measure.crossings(time, waves["done"], vdd / 2, rising=True)
    if done.size == 0:
        return None, None, None
    final = {name: waves[name][-1] for name in PIN_ORDER + ["fail"]}
    return (_code([final[name] for name in PIN_ORDER], vdd), int(final["fail"] > vdd / 2),
            float(done[0] - start))


def time_reversals(log, input_edges):
    """The co-simulation's time reversals in an ngspice log, as (from, to) times, where each is harmless.

    Icarus runs tune_path's own clock ahead to its next edge, and when ngspice then cuts a rejected step back
    the shim refuses to follow and says so. The logic keeps the later time, so its outputs can only move by
    the reversal's span. A reversal longer than REVERSAL_LIMIT, one with an input edge (tune_out) inside it,
    or a line that names a reversal without its two times raises ValueError.
    """
    edges = np.asarray(input_edges, dtype=float)
    found = []
    for line in log:
        if "time reversal" not in line.lower():
            continue
        match = REVERSAL.search(line)
        if not match:
            raise ValueError(f"a time reversal without its times: {line.strip()}")
        later, earlier = float(match.group(1)), float(match.group(2))
        if not 0 < later - earlier <= REVERSAL_LIMIT:
            raise ValueError(f"a time reversal of {(later - earlier) * 1e12:.1f} ps at {later:.6g} s, beyond "
                             f"{REVERSAL_LIMIT * 1e12:.0f} ps")
        inside = edges[(edges >= earlier) & (edges <= later)]
        if inside.size:
            raise ValueError(f"tune_out moved at {inside[0]:.6g} s inside a time reversal")
        found.append((later, earlier))
    return found


def run(folder, vdd, rate_code, vvp, libraries, delays):
    """The logic's search on the cell with the logic's (out, in) delays: {code, fail, time, trials, stop,
    reversals, delays}, code and fail None where done had not risen by the sequencer's time-out."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(vvp, folder / Path(vvp).name)
    start = enable_time(rate_code)
    stop = start + timeout(rate_code)
    try:
        deck = search_deck(vdd, rate_code, folder / Path(vvp).name, libraries, stop, delays)
    except ValueError as error:
        raise spice.SimulationError(str(error)) from error
    spice.run(deck, folder, "search", allow=REVERSAL)
    log = (folder / "search.log").read_text().splitlines()
    for line in log:
        if clocked_cal.COSIM_TROUBLE.search(line) and not REVERSAL.search(line):
            raise spice.SimulationError(f"{folder / 'search.sp'}: {line.strip()}")
    names = SAVED + ["x1.na"]
    time, columns = spice.read_wrdata(folder / "record.txt", len(names))
    waves = dict(zip(names, columns))
    try:
        reversals = time_reversals(log, measure.crossings(time, waves["tune_out"], vdd / 2))
        before = np.flatnonzero(time < start)
        if before.size == 0:
            raise ValueError("no record before enable")
        for index in before:
            held = _code([waves[name][index] for name in PIN_ORDER], vdd)
            if held != RESET_CODE:
                raise ValueError(f"the pins read code {held} at {time[index]:.4g} s, before enable, not the reset "
                                 f"code {RESET_CODE}")
        found = trials(time, waves, vdd)
        code, fail, taken = outcome(time, waves, vdd, start)
        if taken is not None:
            # tune_path holds done back two clk_word cycles behind the code
            taken -= DONE_WORDS * 2 * clk_div_period(rate_code)
    except ValueError as error:
        raise spice.SimulationError(f"{folder / 'record.txt'}: {error}") from error
    return {"code": code, "fail": fail, "time": taken, "trials": found, "stop": stop - start,
            "reversals": reversals, "delays": tuple(delays)}


def step_deck(vdd, from_code, to_code, delay):
    """The cell at `from_code`, its gm pins stepped to `to_code` at STEP_AT, tune raised `delay` later and taken
    by a clk edge detector.TUNE_TAKEN after that."""
    rise = STEP_AT + delay
    clock = rise + detector.TUNE_TAKEN
    lines = ["replica timed after a gm code step", spice.header().rstrip("\n"),
             "Vdd vdd 0 {vdd}", "Xbias vdd 0 vdd nb_ctle nb_det nb_clk bias"]
    fixed = {f"r{index}": 0 for index in range(2)}
    fixed.update(detector.trim_levels(0))
    lines += [f"V{name} {name} 0 {vdd * level:.3f}" for name, level in fixed.items()]
    for index, (old, new) in enumerate(zip(bits_of(from_code, GM_BITS), bits_of(to_code, GM_BITS))):
        lines.append(f"Vg{index} g{index} 0 pwl(0 {vdd * old:.3f} {STEP_AT:.4e} {vdd * old:.3f} "
                     f"{STEP_AT + PIN_EDGE:.4e} {vdd * new:.3f})")
    lines += [f"Vtune tune 0 pwl(0 0 {rise:.6e} 0 {rise + PIN_EDGE:.6e} {vdd:.3f})",
              f"Vclk clk 0 pwl(0 0 {clock:.6e} 0 {clock + EDGE:.6e} {vdd:.3f})",
              "Vin_p inp 0 1.2", "Vin_n inn 0 1.2", f"X1 {detector.BALANCE_PORTS} balance",
              ".control", "save tune clk tune_out x1.na",
              f"tran {STEP_STUDY_MAX_STEP:.3e} {clock + RACE:.6e} 0 {STEP_STUDY_MAX_STEP:.3e}",
              "wrdata record.txt v(tune) v(clk) v(tune_out) v(x1.na)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def timed_after_step(folder, vdd, from_code, to_code, delay):
    """(crossing after the clk edge that takes tune in s or None, na when tune rises) with tune raised `delay`
    after the step."""
    name = f"step{from_code}to{to_code}_{delay * 1e9:.0f}ns"
    spice.run(step_deck(vdd, from_code, to_code, delay), Path(folder) / name, "step")
    time, (tune, clk, tune_out, na) = spice.read_wrdata(Path(folder) / name / "record.txt", 4)
    rise = measure.crossings(time, tune, vdd / 2, rising=True)
    edge = measure.crossings(time, clk, vdd / 2, rising=True)
    if rise.size != 1 or edge.size != 1:
        raise spice.SimulationError(f"{folder}/{name}: tune rises {rise.size} times and clk {edge.size}")
    if np.interp(rise[0], time, tune_out) > vdd / 2:
        raise spice.SimulationError(f"{folder}/{name}: tune_out is high when tune rises")
    crossed = measure.crossings(time, tune_out, vdd / 2, rising=True)
    crossed = crossed[crossed > edge[0]]
    return (float(crossed[0] - edge[0]) if crossed.size else None), float(np.interp(rise[0], time, na))


def search(folder, vdd, rate_code=0, delays=None, name=None):
    """The logic's search on the cell at one rate, compiled and run in `folder`: run's result, whose code and
    fail are never None (a search still running at the time-out raises SimulationError). `delays` are the
    logic's (out, in) in seconds, the corner's own (corner_delays) unless given; `name` names the run folder."""
    folder = Path(folder)
    if delays is None:
        delays = corner_delays()[:2]
    vvp = clocked_cal.compile_rtl(folder / "rtl", RTL_TOP, RTL_SOURCES)
    result = run(folder / (name or f"search_r{rate_code}"), vdd, rate_code, vvp, clocked_cal.find_libraries(),
                 delays)
    if result["code"] is None:
        raise spice.SimulationError(f"{folder}: the gm search at rate code {rate_code} had not ended at the "
                                    f"sequencer's tune time-out, {result['stop'] * 1e6:.2f} us after enable")
    return result
