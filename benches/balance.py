#!/usr/bin/env python3
"""Bench of the spectrum-balance detector."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from linkmodel import detector as detector_model  # noqa: E402
from linkmodel.link import symbol_response  # noqa: E402
from linkmodel.params import pad_grid  # noqa: E402
from omera import channel, characterise, lanesim, measure, prbs, spice, tune_cosim, tx  # noqa: E402
from omera.detector import BALANCE_PORTS, common  # noqa: E402
from omera.workers import workers  # noqa: E402

F1 = 50e6
F2 = {0: 640e6, 1: 480e6, 2: 320e6, 3: 200e6}
EDGE = 40e-12

BIT_RATE = 2e9
CHANNEL = "ch14db"
DECISION_CLOCK = 250e6
IDLE = 20e-9
# The decisions read the same from 0.15 us on, and the level at code 0 reaches its mean by 0.3 us. At
# code 31 the level keeps falling, from -22 mV at 0.3 us to -31 mV at 0.5 us, which moves no decision.
SETTLE = 0.3e-6
# Ten decisions 4 ns apart give the fraction to 0.1, against rows at 0.5.
DECISIONS = 10
# The all-ones start of PRBS31 runs long for its first ten thousand bits, where 1000-bit windows
# read c near 4, so the sent bits start 98304 bits in. A window of 0.64 us read 8.07 against the ideal
# 7.63 (logged with each run), since so short a stretch of PRBS31 is itself only a sample of the spectrum.
PATTERN_START = 3 * 2**15


def tuning(vdd):
    """The gm code that the logic's own search finds on the cell at 2 Gb/s (the tune bench has its filters)."""
    result = tune_cosim.search(spice.workdir("tuning"), vdd)
    trials = ", ".join(f"{trial} ({'late' if crossed is None else f'{crossed * 1e9:.1f} ns'})"
                       for _, trial, crossed, _, _ in result["trials"])
    print(f"gm search: trials {trials}; code {result['code']}, fail {result['fail']}")
    print(f"g_code = {result['code']}")
    return result["code"]


def slicer_inputs():
    """Transistor replica of the two slicers' input pairs, held in evaluation."""
    lines = []
    for name in ("even", "odd"):
        lines += [f"X{name}_p vdd outp {name}_tail 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                  f"X{name}_n vdd outn {name}_tail 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                  f"X{name}_t {name}_tail vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"]
    return "\n".join(lines) + "\n"


def pattern_ratio(bits, ui, oversample=16):
    """P2 / P1 of the sent bits through ideal first-order filters at f1 and the 2 Gb/s f2."""
    wave = np.repeat(2.0 * np.asarray(bits, dtype=float) - 1, oversample)
    power = np.abs(np.fft.rfft(wave)) ** 2
    frequency = np.fft.rfftfreq(wave.size, ui / oversample)
    power[0] = 0
    return np.sum(power / (1 + (frequency / F2[0]) ** 2)) / np.sum(power / (1 + (frequency / F1) ** 2))


def bench_sources(sent, vdd, stop):
    """Transmitter and decision clock as B sources, the transmitter at its common mode until IDLE.

    Held at the common mode, the operating point carries no differential, so the input high-pass does not
    start charged to the first bit. B sources set no breakpoints, which saves a fifth of the time points
    against PWL and pulse sources with the same corners.
    """
    points = lanesim.idle_start(tx.nrz_points(sent, 1 / BIT_RATE, EDGE, IDLE), IDLE, EDGE)
    clock = lanesim.clock_points(DECISION_CLOCK, 0.5 / DECISION_CLOCK, stop, EDGE)
    return "\n".join([
        "* bench transmitter and decision clock",
        f"Btx_p tx_src_p 0 V = {lanesim.behavioural_pwl(points, 1.2, 0.4)}",
        f"Btx_n tx_src_n 0 V = {lanesim.behavioural_pwl(points, 1.2, -0.4)}",
        "Rtx_p tx_src_p txp 50", "Rtx_n tx_src_n txn 50", "Ctx_p txp 0 200f", "Ctx_n txn 0 200f",
        f"Bclk clk_src 0 V = {lanesim.behavioural_pwl(clock, 0.0, vdd)}",
        "Rclk clk_src clk 50",
    ])


def sent_bits():
    ui = 1 / BIT_RATE
    stop = SETTLE + (DECISIONS + 1) / DECISION_CLOCK
    return prbs.prbs31(PATTERN_START + int(np.ceil((stop - IDLE) / ui)) + 8)[PATTERN_START:]


def balance_fraction(folder, vdd, tune_code, boost):
    """Fraction of the comparator's decisions asking for more boost, with PRBS31 over the channel, and the
    mean of avg_a - avg_b over the same decisions."""
    ui = 1 / BIT_RATE
    period = 1 / DECISION_CLOCK
    stop = SETTLE + (DECISIONS + 1) * period
    sent = sent_bits()
    print(f"code {boost}: sent bits read c {pattern_ratio(sent, ui):.2f} through ideal filters, sinc^2 gives 7.63")
    deck = ["balance decision on PRBS31", common(vdd, tune_code, boost=boost),
            f".include {ROOT / 'benches' / 'channel' / (CHANNEL + '.spice')}",
            bench_sources(sent, vdd, stop),
            f"Xch txp txn padp padn {CHANNEL}",
            "Xfront padp padn vcm vdd 0 frontend",
            "Xctle padp padn vcm outp outn b0 b1 b2 b3 b4 r0 r1 cal nb_ctle vdd 0 ctle",
            slicer_inputs(),
            "* est. wire, CTLE output to both slicers and the detector",
            "Cwire_p outp 0 25f", "Cwire_n outn 0 25f",
            f"X1 outp outn {BALANCE_PORTS.split(' ', 2)[2]} balance",
            ".control",
            # 30 ps at most: a fifth less CPU than 20 ps, the same decisions, levels within 0.3 mV
            f"tran 5p {stop:.6e} 0 30p",
            "wrdata decision.txt v(clk) v(out) v(x1.avg_a) v(x1.avg_b)",
            ".endc", ".end"]
    spice.run("\n".join(deck) + "\n", folder, f"boost{boost}")

    time, (clock, out, first, second) = spice.read_wrdata(folder / "decision.txt", 4)
    edges = measure.crossings(time, clock, vdd / 2, rising=True)
    edges = edges[edges > SETTLE][:DECISIONS + 1]
    if edges.size < DECISIONS + 1:
        raise spice.SimulationError(f"only {edges.size - 1} decisions after the settling time")

    # each decision read a quarter period before the next clock edge
    decided = measure.count_decisions(time, out, edges[1:], vdd, lead=0.25 * period)
    level = float(np.mean(np.interp(edges[:-1], time, first - second)))
    return decided.ones / DECISIONS, DECISIONS, level


def model_levels(folder, vdd, tune_code, codes):
    """The link model's detector on the same bits: fraction asking for more and mean level per code.

    The CTLE is characterised at this corner with its real loads, the channel and pads come from the
    stripline definition, and the detector from its block characterisation at the trim code found here.
    The level is read without the comparator trim, which is at zero on the transistors too, so the
    model's trim is left at zero.
    """
    sweep = characterise.ctle_sweep(folder / "ctle", vdd, rate_codes=(0,), tune_code=tune_code, codes=codes,
                                    noise_codes=(), offset_codes=())
    gains = characterise.detector_gains(folder / "detector", vdd, tune_code, rate_codes=(0,))
    chain = detector_model.DetectorModel(
        highpass=gains["highpass_hz"], f1=gains["f1"][0], f2=gains["f2"][0], g1=gains["g1"][0],
        g2=gains["g2"][0], levels=tuple(gains["square_levels"]), square1=tuple(gains["square1"][0]),
        square2=tuple(gains["square2"][0]), averaging=gains["averaging_hz"][0], offset=gains["offset_v"][0],
        trim_coarse=gains["trim_coarse_v"], trim_fine=gains["trim_fine_v"])

    frequency = pad_grid()
    line = channel.Stripline()
    length = channel.length_for_loss(line, channel.CHANNELS[CHANNEL])
    impedance = characterise.on_grid(frequency, sweep["frequency"], sweep["input_impedance"])
    pads = characterise.pads_transfer(line, length, frequency, impedance)

    # the transmitter idles at its common mode until IDLE, then sends the bits
    ui = 1 / BIT_RATE
    per_ui = 16
    step = ui / per_ui
    idle = int(round(IDLE / step))
    symbols = 2.0 * sent_bits() - 1.0
    impulses = np.zeros(idle + symbols.size * per_ui)
    impulses[idle::per_ui] = symbols
    edges = SETTLE + np.arange(1, DECISIONS + 1) / DECISION_CLOCK
    ends = np.round(edges / step).astype(int)

    results = {}
    for index, code in enumerate(codes):
        transfer = pads * characterise.on_grid(frequency, sweep["frequency"], sweep["ctle"][0][index])
        pulse, lead = symbol_response(frequency, transfer, ui, step)
        wave = detector_model.convolve(impulses, pulse)[lead:lead + impulses.size]
        level, _ = detector_model.run(chain, wave, step, detector_model.rest_state(), ends)
        results[code] = (float(np.mean(level > 0)), float(np.mean(level)))
    return results


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    print(f"balance detector at {corner['name']}")
    code = tuning(vdd)

    if corner["name"] != "tt":
        print("the decision on real data runs at tt alone; at this corner the bench finds the gm code only")
        print(f"cpu_s = {spice.cpu_seconds():.0f}")
        return

    # the two codes side by side where the cores allow, one ngspice thread each
    start = spice.cpu_seconds()
    with ThreadPoolExecutor(max_workers=min(2, workers())) as pool:
        runs = {boost: pool.submit(balance_fraction, spice.workdir(f"boost{boost}"), vdd, code, boost)
                for boost in (0, 31)}
        measured = {boost: run.result() for boost, run in runs.items()}
    cpu = spice.cpu_seconds() - start
    print(f"decision runs took {cpu:.0f} s of CPU for {2 * (SETTLE + DECISIONS / DECISION_CLOCK) * 1e6:.1f} us simulated")
    print(f"more_code0 = {measured[0][0]:.3f}")
    print(f"more_code31 = {measured[31][0]:.3f}")
    print(f"level_code0_mv = {measured[0][2] * 1e3:.2f}")
    print(f"level_code31_mv = {measured[31][2] * 1e3:.2f}")
    print(f"decisions = {measured[0][1]}")

    # the link model's detector on the same bits
    modelled = model_levels(spice.workdir("model"), vdd, code, (0, 31))
    for boost in (0, 31):
        print(f"code {boost}: avg_a - avg_b {measured[boost][2] * 1e3:+.2f} mV on transistors, "
              f"{modelled[boost][1] * 1e3:+.2f} mV on the link model; asks for more "
              f"{measured[boost][0]:.3f} and {modelled[boost][0]:.3f}")
    print(f"model_more_code0 = {modelled[0][0]:.3f}")
    print(f"model_more_code31 = {modelled[31][0]:.3f}")
    print(f"model_level_code0_mv = {modelled[0][1] * 1e3:.2f}")
    print(f"model_level_code31_mv = {modelled[31][1] * 1e3:.2f}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")

if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"balance bench failed: {error}", file=sys.stderr)
        sys.exit(1)
