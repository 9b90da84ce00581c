"""Trim search of the balance detector's transconductors by timing its replica integrator.

This stands in for the logic's tune state: tune rises, and tune_out must rise TUNE_WINDOW later at the right
code (16, 12, 8 and 5 clk_div periods at the four rates).
"""

from pathlib import Path

from omera import measure, spice

TUNE_WINDOW = 64e-9
TUNE_START = 10e-9
TUNE_STOP = 110e-9
EDGE = 40e-12

BALANCE_PORTS = "inp inn r0 r1 g0 g1 g2 g3 tune clk t0 t1 t2 t3 t4 out tune_out nb_det vdd 0"


def bits_of(value, count):
    return [(value >> index) & 1 for index in range(count)]


def pins(vdd, tune_code, rate_code=0, tune=0, trim=0, boost=None):
    """DC sources standing for the logic's register outputs."""
    levels = {"tune": tune}
    levels.update({f"g{index}": bit for index, bit in enumerate(bits_of(tune_code, 4))})
    levels.update({f"r{index}": bit for index, bit in enumerate(bits_of(rate_code, 2))})
    levels.update({f"t{index}": bit for index, bit in enumerate(bits_of(trim, 5))})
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


def replica_time(folder, vdd, code):
    """Time from tune rising to tune_out rising at one trim code; None when it stays low."""
    deck = ["balance replica timing", common(vdd, code).replace("Vtune tune 0 0.000\n", ""),
            f"Vtune tune 0 pwl(0 0 {TUNE_START:.4e} 0 {TUNE_START + EDGE:.4e} {{vdd}})",
            "Vin_p inp 0 1.2", "Vin_n inn 0 1.2", "Vclk clk 0 0",
            f"X1 {BALANCE_PORTS} balance", ".control",
            f"tran 50p {TUNE_STOP:.4e}", "wrdata tune.txt v(tune_out)", ".endc", ".end"]
    spice.run("\n".join(deck) + "\n", folder, f"replica{code}")
    time, (wave,) = spice.read_wrdata(Path(folder) / "tune.txt", 1)
    if wave[time < TUNE_START].max() > vdd / 2:
        raise spice.SimulationError(f"tune_out is high before tune rises at code {code}")
    rising = measure.crossings(time, wave, vdd / 2, rising=True)
    rising = rising[rising > TUNE_START]
    return None if rising.size == 0 else rising[0] - TUNE_START - EDGE / 2


def search(folder, vdd):
    """The logic's binary search from the MSB, then the nearer of the last code and the next one up."""
    times = {}

    def timed(code):
        if code not in times:
            times[code] = replica_time(folder, vdd, code)
        return times[code]

    code = 0
    for bit in (8, 4, 2, 1):
        crossed = timed(code | bit)
        if crossed is None or crossed > TUNE_WINDOW:
            code |= bit
    candidates = [code] + ([code + 1] if code < 15 else [])
    known = {candidate: timed(candidate) for candidate in candidates}
    known = {candidate: value for candidate, value in known.items() if value is not None}
    if not known:
        raise spice.SimulationError(f"the replica does not cross within {TUNE_STOP * 1e9:.0f} ns at code {code}")
    best = min(known, key=lambda candidate: abs(known[candidate] - TUNE_WINDOW))
    return best, known[best]
