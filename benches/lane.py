#!/usr/bin/env python3
"""Lane bench: PRBS through pads and channel into the transistor lane, bits compared at the demultiplexers."""

import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from omera import detector, eyemodel, measure, prbs, spice, tx  # noqa: E402
from omera.detector import bits_of  # noqa: E402

RATE = float(os.environ.get("OMERA_RATE", "2.0"))
CHANNEL = os.environ.get("OMERA_CHANNEL", "ch14db")
RATE_CODE = {2.0: 0, 1.5: 1, 1.0: 2, 0.625: 3}
UI = tx.UI_BY_RATE[RATE]
CLOCK = RATE / 2 * 1e9
EDGE = 40e-12

SETTLE_BITS = 40          # channel, CTLE and demux pipeline fill before the compared window
COMPARED_WORDS = 32       # 256 bits: two PRBS7 periods and two bits
RESET_RELEASE = 8e-9

LANE_PORTS = ("padp padn ck0 ck90 ck180 ck270 en rst cal b0 b1 b2 b3 b4 r0 r1 g0 g1 g2 g3 tune "
              "te0 te1 te2 te3 te4 to0 to1 to2 to3 to4 td0 td1 td2 td3 td4 "
              "de0 de1 de2 de3 do0 do1 do2 do3 clk_div bal_out tune_out vdd_ip 0")
OUTPUTS = ["de0", "do0", "de1", "do1", "de2", "do2", "de3", "do3"]


def static_pins(vdd, boost, rate_code, tune_code, cal=0, tune=0):
    """DC sources standing for the logic's register outputs."""
    levels = {"en": 1, "cal": cal, "tune": tune}
    levels.update({f"b{index}": bit for index, bit in enumerate(bits_of(boost, 5))})
    levels.update({f"r{index}": bit for index, bit in enumerate(bits_of(rate_code, 2))})
    levels.update({f"g{index}": bit for index, bit in enumerate(bits_of(tune_code, 4))})
    for prefix in ("te", "to", "td"):
        levels.update({f"{prefix}{index}": 0 for index in range(5)})
    return "\n".join(f"V{name} {name} 0 {vdd * level:.3f}" for name, level in levels.items()) + "\n"


def lane_instance():
    return (f".include {ROOT / 'spice' / 'rx_lane.spice'}\n"
            f".include {ROOT / 'benches' / 'channel' / (CHANNEL + '.spice')}\n"
            f"Xlane {LANE_PORTS} rx_lane\n"
            "Vip vdd_ip 0 {vdd}\n")


# ---- characterisation ----

def ac_per_code(folder, vdd, rate_code, tune_code):
    """Channel transfer to the pads (with pads and termination) times the CTLE's pad-to-output transfer per code.

    The CTLE's transfer from the pad voltage does not depend on what drives the pads, so its 32 sweeps run
    without the channel, which keeps them short.
    """
    frequency_step = 10e6
    points = 1000
    common = [spice.header(), lane_instance(),
              "Vck0 ck0 0 0", "Vck90 ck90 0 0", "Vck180 ck180 0 0", "Vck270 ck270 0 0", "Vrst rst 0 {vdd}",
              static_pins(vdd, 0, rate_code, tune_code)]

    deck = ["lane AC, transmitter to pads"] + common + [
        "Vsp tx_src_p 0 dc 1.2 ac 0.5", "Vsn tx_src_n 0 dc 1.2 ac 0.5 180",
        "Rsp tx_src_p txp 50", "Rsn tx_src_n txn 50", "Cpp txp 0 200f", "Cpn txn 0 200f",
        f"Xch txp txn padp padn {CHANNEL}", ".control",
        f"ac lin {points} {frequency_step:.6e} {frequency_step * points:.6e}",
        "let pad_re = real(v(padp) - v(padn))", "let pad_im = imag(v(padp) - v(padn))",
        "wrdata pads.txt pad_re pad_im", ".endc", ".end"]
    spice.run("\n".join(deck) + "\n", folder, "channel")

    deck = ["lane AC, pads to CTLE output per code"] + common + [
        "Vsp src_p 0 dc 1.2 ac 0.5", "Vsn src_n 0 dc 1.2 ac 0.5 180",
        "Rsp src_p padp 50", "Rsn src_n padn 50", ".control"]
    for code in range(32):
        for index, bit in enumerate(bits_of(code, 5)):
            deck.append(f"alter vb{index} dc = {vdd * bit:.3f}")
        deck += ["ac dec 10 1e6 2e10",
                 "let gain = (v(xlane.sp) - v(xlane.sn)) / (v(padp) - v(padn))",
                 "let gain_re = real(gain)", "let gain_im = imag(gain)",
                 f"wrdata ctle{code}.txt gain_re gain_im"]
    deck += [".endc", ".end"]
    spice.run("\n".join(deck) + "\n", folder, "ctle")

    frequency, pads = spice.read_wrdata(folder / "pads.txt", 2)
    channel = pads[0] + 1j * pads[1]
    responses = []
    for code in range(32):
        log_frequency, ctle = spice.read_wrdata(folder / f"ctle{code}.txt", 2)
        gain = ctle[0] + 1j * ctle[1]
        magnitude = np.interp(np.log(frequency), np.log(log_frequency), np.log(np.abs(gain)))
        phase = np.interp(np.log(frequency), np.log(log_frequency), np.unwrap(np.angle(gain)))
        responses.append(channel * np.exp(magnitude + 1j * phase))
    return frequency, responses


def clock_path_delay(folder):
    """Bench source to slicer clock pins, with the real loads (the clock path bench's own deck)."""
    text = (ROOT / "benches" / "clkpath.sp").read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    values = spice.run(f"{title}\n{spice.header()}{body}", folder, "clkpath", expect=["delay_ps", "delay180_ps"])
    return 0.5 * (values["delay_ps"] + values["delay180_ps"]) * 1e-12


def sampling_delay(folder, vdd):
    """Slicer clock pin 50 % to the instant at which a data crossing flips its decision (bisection)."""
    period = 1 / CLOCK
    edge_time = 2 * period
    slope = 0.2 / 100e-12

    def took_new_data(offset, name):
        cross = edge_time + offset
        deck = f"""slicer sampling instant
{spice.header()}
Vdd vdd 0 {{vdd}}
Vclk clk_src 0 pulse(0 {{vdd}} {period - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.6e} {period:.6e})
Rclk clk_src clk 50
Vinp inp 0 pwl(0 1.15 {cross - 0.05 / slope:.6e} 1.15 {cross + 0.05 / slope:.6e} 1.25)
Vinn inn 0 pwl(0 1.25 {cross - 0.05 / slope:.6e} 1.25 {cross + 0.05 / slope:.6e} 1.15)
Xs inp inn clk 0 0 0 0 0 q qb vdd 0 slicer
Xd q 0 0 d0 d1 d2 d3 vdd 0 demux
Xdb qb 0 0 e0 e1 e2 e3 vdd 0 demux
.control
set num_threads=1
tran 1p {edge_time + 0.8 * period:.6e} 0 5p
meas tran tclk when v(clk)={vdd / 2:.4f} rise=2
meas tran qlate find v(q) at={edge_time + 0.75 * period:.6e}
echo "clk_edge_s = $&tclk"
echo "q_late = $&qlate"
.endc
.end
"""
        values = spice.run(deck, folder / name, "aperture", expect=["clk_edge_s", "q_late"])
        return values["q_late"] > vdd / 2, values["clk_edge_s"]

    low, high = -150e-12, 250e-12
    if not took_new_data(low, "aperture_early")[0] or took_new_data(high, "aperture_late")[0]:
        raise spice.SimulationError("the slicer's sampling instant is outside -150 to 250 ps of its clock")
    for step in range(7):
        middle = 0.5 * (low + high)
        took_new, clock_edge = took_new_data(middle, f"aperture{step}")
        if took_new:
            low = middle
        else:
            high = middle
    return edge_time + 0.5 * (low + high) - clock_edge


def run_lane(folder, vdd, sent, boost, rate_code, tune_code, clock_delay):
    stop = sent.size * UI
    deck = ["lane transient", spice.header(), lane_instance(),
            tx.transmitter(sent, UI, pos="txp", neg="txn"),
            f"Xch txp txn padp padn {CHANNEL}",
            tx.clock_sources(CLOCK, delay=clock_delay),
            f"Vrst rst 0 pwl(0 {{vdd}} {RESET_RELEASE:.4e} {{vdd}} {RESET_RELEASE + EDGE:.4e} 0)",
            static_pins(vdd, boost, rate_code, tune_code),
            ".control", "set num_threads=1",
            # 10 ps steps at most: 5 ps cost 2.5 times the CPU for the same eye, 20 ps fails to converge
            f"tran 2p {stop:.6e} 0 10p",
            "wrdata lane.txt v(xlane.sp) v(xlane.sn) v(clk_div) v(bal_out) i(vip) "
            + " ".join(f"v({name})" for name in OUTPUTS),
            ".endc", ".end"]
    spice.run("\n".join(deck) + "\n", folder, "lane")
    time, waves = spice.read_wrdata(folder / "lane.txt", 5 + len(OUTPUTS))
    return time, waves


def main():
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    corner = spice.corner()
    vdd = corner["vdd"]
    rate_code = RATE_CODE[RATE]
    folder = spice.workdir()
    print(f"lane at {corner['name']}, {RATE} Gb/s over {CHANNEL}")

    # characterise the blocks at this corner
    tune_code, crossed = detector.search(folder / "tune", vdd)
    print(f"detector trim code {tune_code}, replica crossing {crossed * 1e9:.2f} ns")
    frequency, responses = ac_per_code(folder / "ac", vdd, rate_code, tune_code)
    clock_delay = clock_path_delay(folder / "clkpath")
    aperture = sampling_delay(folder, vdd)
    print(f"clock path {clock_delay * 1e12:.1f} ps, slicer sampling delay {aperture * 1e12:.1f} ps")

    # boost code and phase from the first-cut eye search
    pattern = prbs.prbs7(127)
    results = []
    for code, response in enumerate(responses):
        time, pulse = eyemodel.pulse_response(frequency, response, UI, EDGE, 0.8, 2e-12)
        instant, height, _, _ = eyemodel.pattern_eye(time, pulse, UI, pattern)
        results.append((height, -code, instant))
    model_height, negative_code, instant = max(results)
    boost = -negative_code
    period = 1 / CLOCK
    source_edge = (instant - clock_delay - aperture) % period + period
    print(f"first-cut eye search: code {boost}, {model_height * 1e3:.1f} mV, sampling at {instant * 1e12:.0f} ps")

    # the transistor lane, long enough for the settling and the compared words
    window_start = instant + SETTLE_BITS * UI
    word = 8 * UI
    sent = prbs.prbs7(int(np.ceil((window_start + 2 * period + (COMPARED_WORDS + 1) * word) / UI)))
    time, waves = run_lane(folder / "tran", vdd, sent, boost, rate_code, tune_code, source_edge - EDGE / 2)
    slicer_input = waves[0] - waves[1]
    clock_div, balance_out, supply = waves[2], waves[3], waves[4]
    outputs = waves[5:]

    # words read on clk_div, after settling
    edges = measure.crossings(time, clock_div, vdd / 2, rising=True)
    edges = edges[edges > window_start + 2 * period][:COMPARED_WORDS]
    if edges.size < COMPARED_WORDS:
        raise spice.SimulationError(f"only {edges.size} clk_div edges after settling")
    words = np.array([[np.interp(edge, time, wave) > vdd / 2 for wave in outputs] for edge in edges])
    received = words.astype(np.uint8).reshape(-1)
    result = measure.compare_bits(received, sent, max_latency=sent.size - received.size - 1)

    # slicer-input eye over the same window
    window_stop = time[-1] - UI
    first = window_start + ((source_edge + clock_delay + aperture) - window_start) % UI
    samples = np.arange(first, window_stop, UI)
    signs = (np.interp(samples, time, slicer_input) > 0).astype(np.uint8)
    aligned = measure.compare_bits(signs, sent, max_latency=sent.size - signs.size - 1)
    expected = sent[aligned.offset:aligned.offset + samples.size]
    height, width = measure.eye(time, slicer_input, UI, first, expected)

    energy = measure.energy_per_bit(time, supply, vdd, window_start, window_stop, RATE * 1e9)
    more, less = measure.count_decisions(time, balance_out, edges, vdd)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start_cpu

    summary = {"corner": corner["name"], "rate_gbps": RATE, "channel": CHANNEL, "ui_s": UI,
               "first_sample_s": first, "window_start_s": window_start, "window_stop_s": window_stop,
               "errors": result.errors, "bits": result.bits, "eye_height_mv": height * 1e3,
               "eye_width_ui": width, "boost_code": boost}
    (folder / "summary.json").write_text(json.dumps(summary, indent=1))

    print(f"errors = {result.errors}")
    print(f"bits = {result.bits}")
    print(f"eye_height_mv = {height * 1e3:.2f}")
    print(f"eye_width_ui = {width:.4f}")
    print(f"energy_pj_per_bit = {energy * 1e12:.3f}")
    print(f"detector_more = {more}")
    print(f"detector_less = {less}")
    print(f"boost_code = {boost}")
    print(f"g_code = {tune_code}")
    print(f"clock_path_ps = {clock_delay * 1e12:.2f}")
    print(f"sampling_delay_ps = {aperture * 1e12:.2f}")
    print(f"cpu_s_per_bit = {cpu / sent.size:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
