"""The detector comparator's calibration in one transient, with detector_cal's own search driving the trim pins.

The cell runs with the real bias cell and its comparator clocked at clk_div throughout. tb/detector_path.sv
(detector_cal behind the pin register and the synchroniser) runs in Icarus inside ngspice through d_cosim, on a
clk_word that rises with every other clk_div edge. After the search the code is held and an extra injected
current ramps down and back up through the trip, so the trip point is the one the clocked comparator itself
shows.
"""

import json
import math
import re
import shutil
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np

from linkmodel.spectrum import RATES
from omera import comparator, detector, measure, spice

ROOT = Path(__file__).resolve().parent.parent
RTL_TOP = "detector_path"
RTL_FILE = "detector_path.vvp"
COSIM_TROUBLE = re.compile(r"unable to open|mismatched xspice/co-simulator|icarus shim failed|time reversal",
                           re.IGNORECASE)
RTL_SOURCES = [ROOT / "tb" / "detector_path.sv", ROOT / "rtl" / "detector_cal.sv", ROOT / "rtl" / "sync2.sv"]
NGSPICE_LIBRARIES = [Path("/usr/local/lib/ngspice"), Path("/usr/lib/ngspice"),
                     Path("/usr/lib/x86_64-linux-gnu/ngspice")]
SLOPES = ROOT / "tests" / "cases" / "detector_slopes_tt.json"

# At 100 ps the decisions on a slow ramp turned back and forth over 0.7 mV about the trip; at 50 and 25 ps
# they turned once, at the same points.
STEP = 50e-12
CLOCK_EDGE = 50e-12
CLOCK_DELAY = 0.5e-9
PIN_EDGE = 100e-12
LOGIC_DELAY = 100e-12
READ_LEAD = 0.2e-9

# clk_word cycles from the edge that takes start to done, as tb/test_detector_cal.py counts them; a run
# whose search is longer fails on done at the ramp's start
SEARCH_CYCLES = {0: 1406, 1: 1076, 2: 715, 3: 453}
RAMP_WAIT_WORDS = 4
RESET_WORDS = 4
START_WORD = 8

# pins in the order of trim_det[14:0], MSB first, as d_cosim maps a vector port
TRIM_ORDER = ["ts"] + [f"tc{bit}" for bit in reversed(range(6))] + [f"tf{bit}" for bit in reversed(range(8))]
PROBE_CURRENT = 10e-9
LINEAR_TOLERANCE = 0.01
MISS_CODES = 1 / 3
BALANCE_TOLERANCE = 5e-6
BALANCE_ROUNDS = 6


def clk_div_period(rate_code):
    return 8 / RATES[rate_code]


def least_slopes(path=SLOPES):
    """Least slope a boost code (V at the averaging nodes) per rate code, from the tt file of
    scripts/detector_slopes.py."""
    return comparator.least_slopes(path)


class Ramp(NamedTuple):
    """The extra injected current after the search: a step to one end, a hold, then two legs of equal speed.

    `first` is -1 for a ramp that starts at +span and runs down and back up, +1 for the reverse.
    """
    start: float
    settle: float
    span: float
    leg: float
    first: int = -1

    def corners(self):
        """(time, extra current) at the ends of the step, the hold and both legs."""
        high = -self.first * self.span
        low = -high
        begin = self.start + self.settle
        return [(self.start, 0.0), (self.start + 10e-9, high), (begin, high), (begin + self.leg, low),
                (begin + 2 * self.leg, high)]

    def legs(self):
        """(from time, to time, from current, to current) of the two legs."""
        points = self.corners()[2:]
        return [(t0, t1, i0, i1) for (t0, i0), (t1, i1) in zip(points, points[1:])]

    @property
    def end(self):
        return self.corners()[-1][0]

    def current(self, time):
        times, currents = zip(*self.corners())
        return np.interp(time, (0.0,) + times, (0.0,) + currents)

    def pwl(self, base):
        """An ngspice PWL list of the injected current, `base` throughout plus the ramp."""
        points = [(0.0, base)] + [(time, base + extra) for time, extra in self.corners()]
        return " ".join(f"{time:.6e} {current:.6e}" for time, current in points)


def _check_ramp(ramp):
    if ramp.first not in (-1, 1):
        raise ValueError(f"a ramp runs down first (-1) or up first (+1), not {ramp.first!r}")
    for name in ("start", "settle", "span", "leg"):
        value = getattr(ramp, name)
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"the ramp's {name} must be a positive number, not {value!r}")


class BeyondRamp(ValueError):
    """The decisions do not cross the trip inside the ramp."""


def decisions(time, clock, out, vdd, lead=READ_LEAD):
    """Each clk_div decision as (its rising edge, 0 or 1), with out read `lead` before the next edge.

    A reading between 20 % and 80 % of vdd is an undecided comparator and raises ValueError.
    """
    time, out = measure._waveform(time, out, "out")
    edges = measure.crossings(time, clock, vdd / 2, rising=True)
    if edges.size < 2:
        raise ValueError(f"{edges.size} rising clock edge(s) in the record, at least 2 needed")
    instants = edges[1:] - lead
    measure._inside(instants, time, "reading instants")
    levels = np.interp(instants, time, out)
    undecided = np.flatnonzero((levels > measure.UNDECIDED_LOW * vdd) & (levels < measure.UNDECIDED_HIGH * vdd))
    if undecided.size:
        first = undecided[0]
        raise ValueError(f"{undecided.size} undecided reading(s), the first {levels[first]:.4g} V "
                         f"at {instants[first]:.6g} s")
    return edges[:-1], (levels > vdd / 2).astype(np.int8)


def turn_points(edges, bits, ramp):
    """The extra current at the first decision of each leg that has left the leg's starting side.

    A leg that runs down starts among ones (avg_a - avg_b above the trip) and turns to zeros, and one that
    runs up the reverse. Returns the two currents in the legs' order. A leg that has no decision, starts on
    the wrong side or never turns raises BeyondRamp, because the trip then lies outside the ramp.
    """
    _check_ramp(ramp)
    edges = measure._vector(edges, "edges")
    bits = measure._bits(bits, "decisions")
    if edges.size != bits.size:
        raise ValueError(f"{edges.size} edges but {bits.size} decisions")
    if edges.size > 1 and not np.all(np.diff(edges) > 0):
        raise ValueError("edges must increase strictly")
    turns = []
    for begin, finish, current_from, current_to in ramp.legs():
        inside = (edges >= begin) & (edges <= finish)
        leg_edges, leg_bits = edges[inside], bits[inside]
        direction = "down" if current_to < current_from else "up"
        if leg_bits.size == 0:
            raise ValueError(f"no decision on the ramp's {direction} leg")
        starting = 1 if direction == "down" else 0
        if leg_bits[0] != starting:
            raise BeyondRamp(f"the {direction} leg starts on the far side of the trip, which lies beyond "
                             f"{ramp.span * 1e9:.2f} nA of extra current")
        left = np.flatnonzero(leg_bits != starting)
        if left.size == 0:
            raise BeyondRamp(f"the decisions never turn on the {direction} leg")
        turns.append(float(ramp.current(leg_edges[left[0]])))
    return turns


def trip_current(edges, bits, ramp):
    """The extra current at the clocked comparator's trip: the mean of the two legs' turn points, in which
    the averaging nodes' lag behind the ramp cancels."""
    first, second = turn_points(edges, bits, ramp)
    return (first + second) / 2


def read_record(path, vdd, ramp):
    """The trip's extra current from a wrdata file of v(clk) and v(out), or None where it lies beyond the ramp."""
    time, (clock, out) = spice.read_wrdata(path, 2)
    try:
        edges, bits = decisions(time, clock, out, vdd)
        return trip_current(edges, bits, ramp)
    except BeyondRamp:
        return None
    except ValueError as error:
        raise spice.SimulationError(f"{path}: {error}") from error


def find_libraries():
    """ngspice's ivlng shim and the libvvp that it loads."""
    for folder in NGSPICE_LIBRARIES:
        if (folder / "ivlng.so").is_file() and (folder / "libvvp.so").is_file():
            return folder
    raise spice.SimulationError("no ivlng.so and libvvp.so for d_cosim in "
                                f"{', '.join(str(folder) for folder in NGSPICE_LIBRARIES)}")


def compile_rtl(folder, top=RTL_TOP, sources=None):
    """`top` and its `sources` (detector_path's unless given), compiled for Icarus at 1 ns / 1 ps into
    `folder`/`top`.vvp."""
    sources = RTL_SOURCES if sources is None else sources
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    commands = folder / "commands.f"
    commands.write_text("+timescale+1ns/1ps\n")
    output = folder / f"{top}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-c", str(commands), "-s", top, "-o", str(output)]
                            + [str(source) for source in sources],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "iverilog.log").write_text(result.stdout)
    if result.returncode != 0 or not output.is_file():
        raise spice.SimulationError(f"iverilog failed on {top}: {result.stdout.strip()}")
    return output


def _cell(vdd, tune_code, rate_code, trim):
    return [detector.common(vdd, tune_code, rate_code=rate_code, trim=trim).rstrip("\n"),
            "Vin_p inp 0 1.2", "Vin_n inn 0 1.2", f"X1 {detector.BALANCE_PORTS} balance"]


def _clocks(vdd, rate_code):
    period = clk_div_period(rate_code)
    high = period / 2 - CLOCK_EDGE
    return [f"Vclk clk 0 pulse(0 {vdd:.3f} {CLOCK_DELAY:.4e} {CLOCK_EDGE:.2e} {CLOCK_EDGE:.2e} {high:.6e} "
            f"{period:.6e})",
            f"Vword word 0 pulse(0 {vdd:.3f} {CLOCK_DELAY:.4e} {CLOCK_EDGE:.2e} {CLOCK_EDGE:.2e} "
            f"{period - CLOCK_EDGE:.6e} {2 * period:.6e})"]


def search_start(rate_code):
    """The clk_word edge that takes start."""
    return CLOCK_DELAY + CLOCK_EDGE / 2 + START_WORD * 2 * clk_div_period(rate_code)


def search_ramp(rate_code, span, leg, settle=0.3e-6):
    """The ramp that follows a search at this rate, a few clk_word cycles after done."""
    words = SEARCH_CYCLES[rate_code] + RAMP_WAIT_WORDS
    return Ramp(search_start(rate_code) + words * 2 * clk_div_period(rate_code), settle, span, leg)


def _record(vdd, ramp, extra_saves=()):
    """Control lines: the transient, the code and flags at the ramp's start and the decision record."""
    saves = ["clk", "out"] + list(extra_saves)
    lines = [f"save {' '.join(saves)}",
             f"tran {STEP:.3e} {ramp.end:.6e} {ramp.start - 20e-9:.6e} {STEP:.3e}"]
    lines += [f"meas tran at_{name} find v({name}) at={ramp.start:.6e}" for name in extra_saves]
    lines += ["wrdata record.txt v(clk) v(out)"]
    return lines


def cosim_models(vdd, vvp, libraries):
    """The bridges to_logic and to_pins and the d_cosim model `search` that runs `vvp` in Icarus.

    The deck names the compiled RTL by its file name alone, to be copied into the run folder, because ngspice
    lower-cases the deck and with it any path to the file.
    """
    return [f".model to_logic adc_bridge in_low={vdd / 2:.3f} in_high={vdd / 2:.3f} rise_delay=1e-12 "
            "fall_delay=1e-12",
            f".model to_pins dac_bridge out_low=0 out_high={vdd:.3f} out_undef=0 t_rise={PIN_EDGE:.2e} "
            f"t_fall={PIN_EDGE:.2e}",
            f".model search d_cosim simulation=\"{libraries / 'ivlng.so'}\" sim_args=[\"{Path(vvp).name}\"] "
            f"lib_args=[\"{libraries / 'libvvp.so'}\"] delay={LOGIC_DELAY:.2e}"]


def search_deck(vdd, tune_code, rate_code, base, ramp, vvp, libraries):
    """The cell at zero input with `base` pushed from avg_b into avg_a, its pins driven by detector_path."""
    word = 2 * clk_div_period(rate_code)
    edge = CLOCK_DELAY + CLOCK_EDGE / 2
    release = edge + (RESET_WORDS + 0.5) * word
    taken = search_start(rate_code)
    rises, falls = taken - word / 2, taken + word / 2
    pins = " ".join(f"d_{name}" for name in TRIM_ORDER)
    lines = ["detector calibration in one transient with the search in Icarus"]
    lines += _cell(vdd, tune_code, rate_code, None)
    lines += _clocks(vdd, rate_code)
    lines += [f"Vrst rst 0 pwl(0 0 {release:.6e} 0 {release + CLOCK_EDGE:.6e} {vdd:.3f})",
              f"Vstart start 0 pwl(0 0 {rises:.6e} 0 {rises + CLOCK_EDGE:.6e} {vdd:.3f} {falls:.6e} {vdd:.3f} "
              f"{falls + CLOCK_EDGE:.6e} 0)",
              f"Iinject x1.avg_b x1.avg_a pwl({ramp.pwl(base)})",
              *cosim_models(vdd, vvp, libraries),
              "Alogic [word rst start r1 r0 out] [d_word d_rst d_start d_r1 d_r0 d_bal] to_logic",
              f"Asearch [d_word d_rst d_start d_r1 d_r0 d_bal] [{pins} d_done d_fail] search",
              f"Apins [{pins} d_done d_fail] [{' '.join(TRIM_ORDER)} done fail] to_pins",
              ".control"]
    lines += _record(vdd, ramp, TRIM_ORDER + ["done", "fail"])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def held_deck(vdd, tune_code, rate_code, trim, base, ramp):
    """The cell with its pins held at `trim` and the comparator clocked, for the trip at a fixed code."""
    lines = ["detector comparator's clocked trip at a held trim code"]
    lines += _cell(vdd, tune_code, rate_code, trim)
    lines += _clocks(vdd, rate_code)
    lines += [f"Iinject x1.avg_b x1.avg_a pwl({ramp.pwl(base)})", ".control"]
    lines += _record(vdd, ramp)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _level(value, vdd, name):
    if not math.isfinite(value) or 0.2 * vdd < value < 0.8 * vdd:
        raise spice.SimulationError(f"{name} reads {value:.4g} V at the ramp's start, neither low nor high")
    return int(value > vdd / 2)


def run_search(folder, vdd, tune_code, rate_code, base, ramp, vvp, libraries):
    """One search and its trip: {sign, coarse, fine, trim, done, fail, trip_current}, the last None where the
    trip lies beyond the ramp."""
    names = [f"at_{name}" for name in TRIM_ORDER + ["done", "fail"]]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(vvp, folder / RTL_FILE)
    text = search_deck(vdd, tune_code, rate_code, base, ramp, folder / RTL_FILE, libraries)
    values = spice.run(text, folder, "search", expect=names)
    for line in (folder / "search.log").read_text().splitlines():
        if COSIM_TROUBLE.search(line):
            raise spice.SimulationError(f"{folder / 'search.sp'}: {line.strip()}")
    levels = {name: _level(values[f"at_{name}"], vdd, name) for name in TRIM_ORDER + ["done", "fail"]}
    trim = 0
    for name in TRIM_ORDER:
        trim = trim << 1 | levels[name]
    result = {"trim": trim, "sign": trim >> 14, "coarse": trim >> 8 & 63, "fine": trim & 255,
              "done": levels["done"], "fail": levels["fail"]}
    if not result["done"]:
        raise spice.SimulationError(f"{folder}: the search had not ended {SEARCH_CYCLES[rate_code]} clk_word "
                                    "cycles after start")
    result["trip_current"] = read_record(Path(folder) / "record.txt", vdd, ramp)
    return result


def run_held(folder, vdd, tune_code, rate_code, trim, base, ramp):
    """The extra current at the clocked trip with the pins held at `trim`."""
    spice.run(held_deck(vdd, tune_code, rate_code, trim, base, ramp), folder, "held")
    current = read_record(Path(folder) / "record.txt", vdd, ramp)
    if current is None:
        raise spice.SimulationError(f"{folder}: no trip within +-{ramp.span * 1e9:.2f} nA at trim code {trim}")
    return current


def conversion(folder, vdd, tune_code, rate_codes, base=None):
    """avg_a - avg_b at zero trim and zero input with `base` (A, per rate, 0 where None) injected, and its
    slope against the injected current there.

    Operating points with the comparator's clock low at the base and +-PROBE_CURRENT about it. Returns {rate:
    (level V, slope V/A)}. A slope that differs by more than LINEAR_TOLERANCE between the two sides raises.
    """
    base = base or {}
    lines = ["detector averaging nodes against an injected current"]
    lines += _cell(vdd, tune_code, rate_codes[0], 0)
    lines += ["Vclk clk 0 0", "Iinject x1.avg_b x1.avg_a dc 0", ".control", "setplot const"]
    names = []
    for rate_code in rate_codes:
        for index, bit in enumerate(detector.bits_of(rate_code, 2)):
            lines.append(f"alter vr{index} dc = {vdd * bit:.3f}")
        for label, current in (("zero", 0.0), ("plus", PROBE_CURRENT), ("minus", -PROBE_CURRENT)):
            name = f"{label}_r{rate_code}"
            lines += [f"alter iinject dc = {base.get(rate_code, 0.0) + current:.6e}", "op",
                      "let probe = v(x1.avg_a) - v(x1.avg_b)", "set probe_text = \"$&probe\"", "destroy all",
                      f"let {name} = $probe_text"]
            names.append(name)
        lines.append("alter iinject dc = 0")
    lines += [f"print {name}" for name in names] + [".endc", ".end"]
    values = spice.run("\n".join(lines) + "\n", folder, "conversion", expect=names)
    result = {}
    for rate_code in rate_codes:
        zero, plus, minus = (values[f"{label}_r{rate_code}"] for label in ("zero", "plus", "minus"))
        upper, lower = (plus - zero) / PROBE_CURRENT, (zero - minus) / PROBE_CURRENT
        if not (upper > 0 and lower > 0) or abs(upper - lower) > LINEAR_TOLERANCE * (upper + lower) / 2:
            raise spice.SimulationError(f"rate code {rate_code}: avg_a - avg_b moves {upper:.4g} and {lower:.4g} "
                                        "V/A on the two sides of the injected current")
        result[rate_code] = (zero, (upper + lower) / 2)
    return result


def balanced(folder, vdd, tune_code, rate_codes, tolerance=BALANCE_TOLERANCE, rounds=BALANCE_ROUNDS):
    """The injected current that brings avg_a - avg_b to zero at zero trim and the slope there, per rate.

    Newton steps on operating points, since a mismatch sample needs hundreds of nA where the nodes are no
    longer linear. Returns {rate: (current A, slope V/A)} and the first round's levels at no injection.
    """
    base = {rate_code: 0.0 for rate_code in rate_codes}
    first = None
    for index in range(rounds):
        levels = conversion(Path(folder) / f"round{index}", vdd, tune_code, rate_codes, base)
        first = first or {rate_code: level for rate_code, (level, _) in levels.items()}
        if all(abs(level) < tolerance for level, _ in levels.values()):
            return {rate_code: (base[rate_code], levels[rate_code][1]) for rate_code in rate_codes}, first
        base = {rate_code: base[rate_code] - level / slope for rate_code, (level, slope) in levels.items()}
    raise spice.SimulationError(f"avg_a - avg_b still {max(abs(level) for level, _ in levels.values()) * 1e3:.3f} "
                                f"mV from zero after {rounds} rounds of injection")


def summarise(results, slopes):
    """Per rate code: points, flagged searches, unflagged misses and the worst unflagged residual in codes.

    `results` maps (rate code, injected mV) to a search's result, whose `residual` (V at the averaging nodes)
    is None where the trip lay beyond the ramp. An unflagged search misses when it ends more than MISS_CODES
    from the trip at its rate's least slope, and one whose trip lay beyond the ramp always misses.
    """
    summary = {}
    for (rate_code, _), result in results.items():
        if rate_code not in slopes:
            raise ValueError(f"no least slope for rate code {rate_code}")
        entry = summary.setdefault(rate_code, {"points": 0, "flagged": 0, "misses": 0, "worst": 0.0})
        entry["points"] += 1
        if result["fail"]:
            entry["flagged"] += 1
            continue
        residual = result["residual"]
        if residual is None:
            entry["misses"] += 1
            entry["worst"] = math.inf
            continue
        if not math.isfinite(residual):
            raise ValueError(f"rate code {rate_code}: the residual is not a number")
        codes = abs(residual) / slopes[rate_code]
        entry["worst"] = max(entry["worst"], codes)
        entry["misses"] += int(codes > MISS_CODES)
    return summary
