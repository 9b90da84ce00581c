#!/usr/bin/env python3
"""Lane bench: PRBS through pads and channel into the transistor lane, bits compared at the demultiplexers."""

import json
import math
import os
import sys
import time as clock_time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from linkmodel import closedloop, params, train  # noqa: E402
from omera import lanesim, measure, spice, tx  # noqa: E402
from omera.workers import workers  # noqa: E402
from omera.lanedeck import OUTPUTS, RATE_CODE, lane_instance, static_pins  # noqa: E402

RATE = float(os.environ.get("OMERA_RATE", "2.0"))
CHANNEL = os.environ.get("OMERA_CHANNEL", "ch14db")
UI = tx.UI_BY_RATE[RATE]
CLOCK = RATE / 2 * 1e9
PERIOD = 1 / CLOCK
WORD = 8 * UI
EDGE = 40e-12

# 264 bits compared, two PRBS7 periods and ten bits. One segment by default: each further segment side by
# side shortens the wall time but simulates its own settling bits again.
COMPARED_WORDS = 33
SEGMENTS = int(os.environ.get("OMERA_LANE_SEGMENTS", "1"))
SETTLE_BITS = 40
SETTLE_TOLERANCE = 3e-3
LEAD = PERIOD             # transmitter at the pattern's mean before the first bit
RESET_RELEASE = 8e-9

# KLU in place of Sparse 1.3, which spent a third of the transient factoring and solving. Bypass skips
# re-evaluating devices whose terminals have not moved: 13 % less CPU, the slicer input within 4 mV.
OPTIONS = ".option klu bypass=1"
VECTORS = (["v(xlane.sp)", "v(xlane.sn)", "v(clk_div)", "i(vip)"] + [f"v({name})" for name in OUTPUTS]
           + ["v(padp)", "v(padn)"])


class Setting(NamedTuple):
    boost: int
    trims: dict
    gm_code: int
    phase: float


class SegmentFigures(NamedTuple):
    result: lanesim.SegmentResult
    eye: lanesim.EyeParts
    model_eye: lanesim.EyeParts
    energy: float
    window: tuple
    first_sample: float
    settled: int


def trained_setting(folder, corner):
    """Boost code, trims, detector gm code and the sampling instant of the first bit at the slicer input.

    The blocks are characterised at this corner and the control logic is trained on the link model from
    reset (PRBS31 from the all-ones state); its codes and the model's eye centre at the trained code set
    the lane. Returns the setting, the parameter set and the trained codes.
    """
    table = params.from_blocks(folder / "blocks", corner, timing=True, rate_codes=(RATE_CODE[RATE],))
    codes = train.train(table, RATE, CHANNEL, seed=0, folder=folder / "train")
    print(f"trained on the model: boost {codes.boost}, gm {codes.gm_code}, trims {codes.trim_even}/"
          f"{codes.trim_odd}/{codes.trim_det}, flags {codes.flags:#06x}, locked {int(codes.locked)}, "
          f"model eye {codes.height * 1e3:.1f} mV at {codes.instant * 1e12:.0f} ps")
    setting = Setting(codes.boost, {"te": codes.trim_even, "to": codes.trim_odd, "td": codes.trim_det},
                      codes.gm_code, codes.instant)
    return setting, table


def segment_words():
    if SEGMENTS < 1 or COMPARED_WORDS % SEGMENTS:
        raise ValueError(f"{COMPARED_WORDS} compared words do not split into {SEGMENTS} segments")
    return COMPARED_WORDS // SEGMENTS


def segment_timing(setting, clock_delay, settle_bits=SETTLE_BITS, words=None):
    """Bits a segment sends, its clock sources' delay, and where its compared window starts."""
    words = segment_words() if words is None else words
    first_instant = LEAD + setting.phase
    window_start = first_instant + settle_bits * UI
    length = math.ceil((window_start + 2 * PERIOD + (words + 1) * WORD - LEAD) / UI)
    source_edge = (first_instant - clock_delay) % PERIOD + PERIOD
    return length, source_edge - EDGE / 2, window_start


def bench_sources(segment, vdd, clock_sources_delay):
    """Transmitter and clocks as B sources with the corners of tx.transmitter and tx.clock_sources (defaults)."""
    stop = LEAD + segment.sent.size * UI
    points = tx.nrz_points(segment.sent, UI, EDGE, LEAD)
    points = lanesim.idle_start(points, LEAD, EDGE, lanesim.mean_symbol())
    lines = ["* bench transmitter, at the pattern's mean until the first bit",
             f"Btx_p tx_src_p 0 V = {lanesim.behavioural_pwl(points, 1.2, 0.4)}",
             f"Btx_n tx_src_n 0 V = {lanesim.behavioural_pwl(points, 1.2, -0.4)}",
             "Rtx_p tx_src_p txp 50", "Rtx_n tx_src_n txn 50", "Ctx_p txp 0 200f", "Ctx_n txn 0 200f",
             "* bench clocks"]
    for phase, name in zip((0, 90, 180, 270), ("ck0", "ck90", "ck180", "ck270")):
        delay = clock_sources_delay + PERIOD * phase / 360
        lines += [f"Bclk_{name} clk_src_{name} 0 V = "
                  + lanesim.behavioural_pwl(lanesim.clock_points(CLOCK, delay, stop, EDGE), 0.0, vdd),
                  f"Rclk_{name} clk_src_{name} {name} 50"]
    return "\n".join(lines)


def segment_deck(segment, vdd, setting, rate_code, clock_sources_delay):
    stop = LEAD + segment.sent.size * UI
    return "\n".join([
        f"lane transient, segment {segment.index}", spice.header(), lane_instance(CHANNEL),
        bench_sources(segment, vdd, clock_sources_delay),
        f"Xch txp txn padp padn {CHANNEL}",
        f"Vrst rst 0 pwl(0 {{vdd}} {RESET_RELEASE:.4e} {{vdd}} {RESET_RELEASE + EDGE:.4e} 0)",
        static_pins(vdd, setting.boost, rate_code, setting.gm_code, trims=setting.trims),
        OPTIONS,
        ".control", "set num_threads=1",
        "save " + " ".join(VECTORS),
        # 10 ps steps at most: 15 ps moves the slicer input by up to 19 mV between samples
        f"tran 2p {stop:.6e} 0 10p",
        "wrdata lane.txt " + " ".join(VECTORS),
        ".endc", ".end", ""])


def run_segments(folder, decks):
    """Every segment's deck in its own folder, as many at a time as the bench has workers, one ngspice thread each."""
    def run(item):
        index, deck = item
        spice.run(deck, folder / f"segment{index}", "lane")
        return spice.read_wrdata(folder / f"segment{index}" / "lane.txt", len(VECTORS))

    with ThreadPoolExecutor(max_workers=min(len(decks), workers())) as pool:
        return list(pool.map(run, enumerate(decks)))


def segment_figures(segment, time, waves, vdd, setting, table, window_start):
    words = segment_words()
    slicer_input = waves[0] - waves[1]
    clock_div, supply, outputs = waves[2], waves[3], waves[4:4 + len(OUTPUTS)]

    # words read on clk_div after settling
    received, _ = lanesim.read_words(time, clock_div, outputs, vdd, window_start + 2 * PERIOD, words)
    result = lanesim.compare(segment, received)

    # slicer-input eye over the window
    window_stop = time[-1] - UI
    first = window_start + ((LEAD + setting.phase) - window_start) % UI
    samples = np.arange(first, window_stop, UI)
    signs = (np.interp(samples, time, slicer_input) > 0).astype(np.uint8)
    aligned = lanesim.compare(segment, signs)
    start = aligned.first - segment.first
    bits = segment.sent[start:start + samples.size]
    eye = lanesim.eye_parts(time, slicer_input, UI, first, bits)

    # the model's eye on the same bits at the same instants, from the same idle level
    model_time, model_wave = train.model_waveform(table, segment.sent, setting.boost, RATE, CHANNEL,
                                                  idle=lanesim.mean_symbol())
    model_eye = lanesim.eye_parts(model_time, model_wave, UI, setting.phase + start * UI, bits)

    # settling from the quiet start, against the same bit one pattern period later
    deviation = lanesim.settling(time, slicer_input, LEAD + setting.phase, UI)
    settled = lanesim.settled_after(deviation, SETTLE_TOLERANCE)

    energy = measure.energy_per_bit(time, supply, vdd, window_start, window_stop, RATE * 1e9)
    return SegmentFigures(result, eye, model_eye, energy, (window_start, window_stop), first, settled)


def run_lane(folder, vdd, setting, table, rate_code, clock_delay):
    """The transistor lane in segments side by side; the figures over all of them and the transient's cost."""
    length, sources_delay, window_start = segment_timing(setting, clock_delay)
    segments = lanesim.plan(SEGMENTS, length, segment_words() * 8)
    decks = [segment_deck(segment, vdd, setting, rate_code, sources_delay) for segment in segments]

    before = spice.cpu_seconds()
    started = clock_time.monotonic()
    runs = run_segments(folder, decks)
    wall = clock_time.monotonic() - started
    cpu = spice.cpu_seconds() - before
    simulated = sum((LEAD + segment.sent.size * UI) / UI for segment in segments)

    figures = [segment_figures(segment, time, waves, vdd, setting, table, window_start)
               for segment, (time, waves) in zip(segments, runs)]
    return segments, figures, {"cpu_s_per_bit": cpu / simulated, "transient_wall_s": wall,
                               "bits_simulated": simulated}


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    rate_code = RATE_CODE[RATE]
    folder = spice.workdir()
    print(f"lane at {corner['name']}, {RATE} Gb/s over {CHANNEL}; {spice.provenance()}")

    setting, table = trained_setting(folder, corner)
    clock_path, aperture = table.clock_path_delay, table.sampling_delay
    print(f"clock path {clock_path * 1e12:.1f} ps, slicer sampling delay {aperture * 1e12:.1f} ps")

    segments, figures, cost = run_lane(folder / "tran", vdd, setting, table, rate_code, clock_path + aperture)
    bits = lanesim.combine(segments, [figure.result for figure in figures])
    eye = lanesim.combined_eye(figure.eye for figure in figures)
    model_eye = lanesim.combined_eye(figure.model_eye for figure in figures)
    model_error = 100 * abs(model_eye.height - eye.height) / eye.height
    energy = lanesim.combined_energy([figure.energy for figure in figures],
                                     [figure.window[1] - figure.window[0] for figure in figures])

    summary = {"corner": corner["name"], "rate_gbps": RATE, "channel": CHANNEL, "ui_s": UI,
               "errors": bits.errors, "bits": bits.bits, "eye_height_mv": eye.height * 1e3,
               "eye_width_ui": eye.width, "boost_code": setting.boost, "vectors": VECTORS,
               "segments": [{"folder": f"tran/segment{segment.index}", "first_sample_s": figure.first_sample,
                             "window_start_s": figure.window[0], "window_stop_s": figure.window[1],
                             "errors": figure.result.errors, "bits": figure.result.bits,
                             "first_bit": figure.result.first}
                            for segment, figure in zip(segments, figures)]}
    (folder / "summary.json").write_text(json.dumps(summary, indent=1))

    settled = [figure.settled for figure in figures]
    if None in settled:
        print(f"the slicer input is still more than {SETTLE_TOLERANCE * 1e3:g} mV from its level one pattern period "
              f"later at the end of the run ({SETTLE_BITS} settling bits sent)")
    else:
        print(f"the slicer input stays within {SETTLE_TOLERANCE * 1e3:g} mV of its level one pattern period later "
              f"from bit {max(settled)} ({SETTLE_BITS} settling bits sent)")
        print(f"settled_bits = {max(settled)}")
    print(f"errors = {bits.errors}")
    print(f"bits = {bits.bits}")
    print(f"eye_height_mv = {eye.height * 1e3:.2f}")
    print(f"eye_width_ui = {eye.width:.4f}")
    print(f"energy_pj_per_bit = {energy * 1e12:.3f}")
    print(f"model_eye_height_mv = {model_eye.height * 1e3:.2f}")
    print(f"model_eye_error_pct = {model_error:.2f}")
    print(f"boost_code = {setting.boost}")
    print(f"g_code = {setting.gm_code}")
    print(f"clock_path_ps = {clock_path * 1e12:.2f}")
    print(f"sampling_delay_ps = {aperture * 1e12:.2f}")
    print(f"bits_simulated = {cost['bits_simulated']:.0f}")
    print(f"cpu_s_per_bit = {cost['cpu_s_per_bit']:.3f}")
    print(f"transient_wall_s = {cost['transient_wall_s']:.0f}")
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, params.ParameterError, closedloop.LoopError, ValueError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
