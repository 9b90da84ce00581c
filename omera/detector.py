"""The balance detector on the bench: its pins, its replica's timing at a held code, and its filters.

tune_out must rise TUNE_WINDOW after the clk_div edge that takes tune at the right gm code (16, 12, 8 and 5
clk_div periods at the four rates); omera.tune_cosim runs the logic's own search for it.
"""

import math
from pathlib import Path

import numpy as np

from linkmodel import spectrum
from omera import measure, spice
from omera.lanedeck import GM_BITS, bits_of

TUNE_WINDOW = 64e-9
TUNE_START = 10e-9
TUNE_STOP = 110e-9
EDGE = 40e-12
# In the timing decks one clk edge takes tune this long after it rises, and the replica's race starts there
TUNE_TAKEN = 1e-9
TUNE_CLOCK = TUNE_START + TUNE_TAKEN
RACE_START = TUNE_CLOCK + EDGE / 2

GM_CODES = 1 << GM_BITS
TRIM_PINS = ["ts"] + [f"tc{bit}" for bit in range(6)] + [f"tf{bit}" for bit in range(8)]
BALANCE_PORTS = f"inp inn r0 r1 g0 g1 g2 g3 g4 tune clk {' '.join(TRIM_PINS)} out tune_out nb_det vdd 0"

RESIDUAL_GRID = np.logspace(5, 11, 3000)
FILTER_KEYS = ("f1", "f2", "g1", "g2", "highpass")


def trim_levels(trim):
    """Pin levels of a comparator trim code {ts, tc5..tc0, tf7..tf0}, as the logic drives trim_det."""
    if not 0 <= trim < 1 << len(TRIM_PINS):
        raise ValueError(f"trim code {trim} is not a {len(TRIM_PINS)}-bit code")
    order = [f"tf{bit}" for bit in range(8)] + [f"tc{bit}" for bit in range(6)] + ["ts"]
    return dict(zip(order, bits_of(trim, len(order))))


def pins(vdd, tune_code, rate_code=0, tune=0, trim=0, boost=None):
    """DC sources standing for the logic's register outputs. With trim None the trim pins are left to the deck."""
    levels = {"tune": tune}
    levels.update({f"g{index}": bit for index, bit in enumerate(bits_of(tune_code, GM_BITS))})
    levels.update({f"r{index}": bit for index, bit in enumerate(bits_of(rate_code, 2))})
    if trim is not None:
        levels.update(trim_levels(trim))
    if boost is not None:
        levels.update({f"b{index}": bit for index, bit in enumerate(bits_of(boost, 5))})
        levels["cal"] = 0
    return "\n".join(f"V{name} {name} 0 {vdd * level:.3f}" for name, level in levels.items()) + "\n"


def common(vdd, tune_code, **options):
    """Models, cells, supply, the real bias cell and the register pins."""
    return (f"{spice.header()}"
            "Vdd vdd 0 {vdd}\n"
            "Xbias vdd 0 vdd nb_ctle nb_det nb_clk bias\n"
            f"{pins(vdd, tune_code, **options)}")


def tune_lines():
    """tune rising at TUNE_START and the single clk edge that takes it at TUNE_CLOCK."""
    return [f"Vtune tune 0 pwl(0 0 {TUNE_START:.4e} 0 {TUNE_START + EDGE:.4e} {{vdd}})",
            f"Vclk clk 0 pwl(0 0 {TUNE_CLOCK:.4e} 0 {TUNE_CLOCK + EDGE:.4e} {{vdd}})"]


def replica_time(folder, vdd, code):
    """Time from the clk edge that takes tune to tune_out rising at one trim code; None when it stays low."""
    deck = ["balance replica timing", common(vdd, code).replace("Vtune tune 0 0.000\n", ""), *tune_lines(),
            "Vin_p inp 0 1.2", "Vin_n inn 0 1.2",
            f"X1 {BALANCE_PORTS} balance", ".control",
            f"tran 50p {TUNE_STOP:.4e}", "wrdata tune.txt v(tune_out)", ".endc", ".end"]
    spice.run("\n".join(deck) + "\n", folder, f"replica{code}")
    time, (wave,) = spice.read_wrdata(Path(folder) / "tune.txt", 1)
    if wave[time < TUNE_START].max() > vdd / 2:
        raise spice.SimulationError(f"tune_out is high before tune rises at code {code}")
    rising = measure.crossings(time, wave, vdd / 2, rising=True)
    rising = rising[rising > RACE_START]
    return None if rising.size == 0 else rising[0] - RACE_START


def margin(code):
    """Codes between a trim code and the nearer end of the range."""
    return min(code, GM_CODES - 1 - code)


def filters(folder, vdd, tune_code):
    """The detector's filters at one trim code, per rate setting, from an AC run of the cell alone.

    Returns {rate_code: dict(f1, f2, g1, g2, highpass)}: the -3 dB points and DC gains of both filters,
    taken from the high-pass output, and the input high-pass corner.
    """
    deck = ["balance filters", common(vdd, tune_code),
            "Vin_p inp 0 dc 1.2 ac 0.5", "Vin_n inn 0 dc 1.2 ac -0.5", "Vclk clk 0 0",
            f"X1 {BALANCE_PORTS} balance", ".control",
            # An operating point ahead of the first AC run, because the first one alone settled the array's
            # common source a few tenths of a per cent off and LPF1 then read differently at rate code 0.
            "op"]
    for rate in range(4):
        for index, bit in enumerate(bits_of(rate, 2)):
            deck.append(f"alter vr{index} dc = {vdd * bit:.3f}")
        deck += ["ac dec 200 1e5 1e10",
                 "let highpass = v(x1.hpp) - v(x1.hpn)",
                 "let source = v(inp) - v(inn)",
                 "let coupling = mag(highpass) / mag(source)",
                 "let lpf1 = mag((v(x1.o1p) - v(x1.o1n)) / highpass)",
                 "let lpf2 = mag((v(x1.o2p) - v(x1.o2n)) / highpass)",
                 "meas ac pass find coupling at=1e8",
                 "meas ac low1 find lpf1 at=1e6",
                 "meas ac low2 find lpf2 at=1e6",
                 "let edge = coupling / pass",
                 "let drop1 = lpf1 / low1",
                 "let drop2 = lpf2 / low2",
                 f"meas ac hp_r{rate} when edge=0.70711 rise=1",
                 f"meas ac f1_r{rate} when drop1=0.70711 fall=1",
                 f"meas ac f2_r{rate} when drop2=0.70711 fall=1",
                 f"let g1_r{rate} = low1",
                 f"let g2_r{rate} = low2",
                 f"print g1_r{rate} g2_r{rate}"]
    deck += [".endc", ".end"]
    names = [f"{name}_r{rate}" for name in ("hp", "f1", "f2", "g1", "g2") for rate in range(4)]
    values = spice.run("\n".join(deck) + "\n", folder, "filters", expect=names)
    return {rate: {"f1": values[f"f1_r{rate}"], "f2": values[f"f2_r{rate}"], "g1": values[f"g1_r{rate}"],
                   "g2": values[f"g2_r{rate}"], "highpass": values[f"hp_r{rate}"]} for rate in range(4)}


def balance_shift(rate_code, values):
    """Shift of (c P1 - P2) / P2 on the rate's target response, from the design to the measured filters.

    The design takes the measured input high-pass, because the model's design holds 1.0 MHz at every rate
    where the cell has 0.63 MHz at the two slow rates, and that alone reads 0.2 steps at tt.
    """
    bit_rate = spectrum.RATES[rate_code]
    target = spectrum.target_response(RESIDUAL_GRID, bit_rate, *spectrum.TARGET[rate_code])
    design = spectrum.designed(rate_code, highpass=values["highpass"])
    sample = spectrum.designed(rate_code, **values)
    return (spectrum.metric(RESIDUAL_GRID, target, bit_rate, sample)
            - spectrum.metric(RESIDUAL_GRID, target, bit_rate, design))


def residual(measured):
    """Balance error of measured filters in boost steps, per rate code.

    `measured` is what `filters` returns. Each rate gives the whole error (`steps`) and the part that a
    common scale of both cutoffs explains (`trim`, scaled by LPF1 as the replica is), so `steps - trim`
    is what the filters' own mismatch adds. `gain` is the error of the measured gains alone at the designed
    cutoffs, and `cutoff` that of the measured cutoffs alone at the designed gains.
    """
    missing = [rate for rate in spectrum.RATES if rate not in measured]
    if missing:
        raise ValueError(f"no filter values for rate code {', '.join(map(str, missing))}")
    result = {}
    for rate_code in spectrum.RATES:
        values = measured[rate_code]
        absent = [key for key in FILTER_KEYS if key not in values]
        if absent:
            raise ValueError(f"rate code {rate_code}: no {', '.join(absent)} among the filter values")
        for key in FILTER_KEYS:
            if not (isinstance(values[key], (int, float)) and math.isfinite(values[key]) and values[key] > 0):
                raise ValueError(f"rate code {rate_code}: {key} must be a positive number, not {values[key]!r}")
        values = {key: float(values[key]) for key in FILTER_KEYS}

        scale = values["f1"] / spectrum.F1
        common = dict(f1=values["f1"], f2=spectrum.F2[rate_code] * scale, highpass=values["highpass"])
        gains = dict(f1=spectrum.F1, f2=spectrum.F2[rate_code], g1=values["g1"], g2=values["g2"],
                     highpass=values["highpass"])
        cutoffs = dict(f1=values["f1"], f2=values["f2"], g1=spectrum.GAINS[0], g2=spectrum.GAINS[1],
                       highpass=values["highpass"])
        slope = spectrum.SLOPE[rate_code]
        result[rate_code] = {"steps": balance_shift(rate_code, values) / slope,
                             "trim": balance_shift(rate_code, common) / slope,
                             "gain": balance_shift(rate_code, gains) / slope,
                             "cutoff": balance_shift(rate_code, cutoffs) / slope}
    return result


def worst(steps):
    """The rate code and value of the largest magnitude among per-rate errors."""
    if not steps:
        raise ValueError("no per-rate errors to compare")
    rate_code = max(steps, key=lambda code: abs(steps[code]))
    return rate_code, steps[rate_code]
