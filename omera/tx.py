"""Bench transmitter: NRZ as piecewise-linear sources behind 2 x 50 ohm, with the pad capacitance."""

import numpy as np

UI_BY_RATE = {2.0: 500e-12, 1.5: 2e-9 / 3, 1.0: 1e-9, 0.625: 1.6e-9}


def nrz_points(bits, ui, edge=40e-12, delay=0.0):
    """Corner points of an NRZ waveform in units of the symbol (+1/-1), edges linear over `edge`."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bits must be a non-empty sequence")
    if not 0 < edge < ui:
        raise ValueError("the edge must be shorter than a UI")
    symbols = 2.0 * bits - 1.0
    points = [(0.0, symbols[0])]
    for index in range(1, symbols.size):
        if symbols[index] != symbols[index - 1]:
            start = delay + index * ui - edge / 2
            points.append((start, symbols[index - 1]))
            points.append((start + edge, symbols[index]))
    points.append((delay + symbols.size * ui, symbols[-1]))
    return points


def pwl(points, offset, scale):
    body = " ".join(f"{time:.6e} {offset + scale * value:.6f}" for time, value in points)
    return f"pwl({body})"


def transmitter(bits, ui, pos="txp", neg="txn", common=1.2, swing=1.6, edge=40e-12, pad=200e-15, delay=0.0):
    """SPICE lines of the bench transmitter: `swing` Vppd open circuit behind 50 ohm a leg, pads to ground.

    Into a matched 100 ohm load this gives swing / 2 (800 mVppd for the default).
    """
    points = nrz_points(bits, ui, edge, delay)
    half = swing / 4
    return "\n".join([
        "* bench transmitter",
        f"Vtx_p tx_src_p 0 {pwl(points, common, half)}",
        f"Vtx_n tx_src_n 0 {pwl(points, common, -half)}",
        f"Rtx_p tx_src_p {pos} 50",
        f"Rtx_n tx_src_n {neg} 50",
        f"Ctx_p {pos} 0 {pad:.4g}",
        f"Ctx_n {neg} 0 {pad:.4g}",
        "",
    ])


def clock_sources(frequency, phases=(0, 90, 180, 270), names=("ck0", "ck90", "ck180", "ck270"),
                  high="{vdd}", edge=40e-12, delay=0.0):
    """Bench quadrature clocks: CMOS pulses behind 50 ohm, rising edge of phase p at delay + p/360 periods."""
    period = 1.0 / frequency
    lines = ["* bench clocks"]
    for phase, name in zip(phases, names):
        start = delay + period * phase / 360.0
        width = period / 2 - edge
        lines.append(f"Vclk_{name} clk_src_{name} 0 pulse(0 {high} {start:.6e} {edge:.4g} {edge:.4g} "
                     f"{width:.6e} {period:.6e})")
        lines.append(f"Rclk_{name} clk_src_{name} {name} 50")
    return "\n".join(lines) + "\n"
