"""First-cut linear eye: pulse response from a measured transfer function, and the eye of a periodic pattern."""

import numpy as np


def pulse_response(frequency, transfer, ui, edge, amplitude, step):
    """Response to one NRZ symbol of `amplitude` (mid-edges at 0 and ui, linear edges of `edge`).

    `frequency` is a uniform grid df, 2df, ... (no DC point); the DC value is taken from the lowest point.
    Returns a uniform time grid of `step` over 1/df and the response on it.
    """
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 8 or transfer.shape != frequency.shape:
        raise ValueError("frequency and transfer must be equal 1-D arrays of 8 points or more")
    df = frequency[0]
    if df <= 0 or not np.allclose(np.diff(frequency), df, rtol=1e-6):
        raise ValueError("frequency must be the uniform grid df, 2 df, ...")
    if not np.all(np.isfinite(transfer)):
        raise ValueError("the transfer function holds a non-finite value")

    count = int(round(1.0 / (df * step)))
    spectrum_size = count // 2 + 1
    full = np.zeros(spectrum_size, dtype=complex)
    full[0] = transfer[0].real
    used = min(frequency.size, spectrum_size - 1)
    full[1:used + 1] = transfer[:used]

    # symbol built one edge late so that it starts inside the window, then rolled back
    time = np.arange(count) * step
    lead = int(round(edge / step))
    symbol = amplitude * (np.clip((time - lead * step + edge / 2) / edge, 0, 1)
                          - np.clip((time - lead * step - ui + edge / 2) / edge, 0, 1))
    response = np.roll(np.fft.irfft(np.fft.rfft(symbol) * full, n=count), -lead)
    return time, response


def pattern_eye(time, pulse, ui, pattern):
    """Inner eye of a periodic pattern of bits through a channel with the given symbol response.

    Returns (sampling instant of bit 0 in s, height there, phases within a UI, best height at each phase).
    The instant is the middle of the open window (inner height above zero) around the highest opening, and
    includes the whole latency in UIs. Bit n is sampled at instant + n * ui. The response is linear, so each
    sample is a sum of shifted pulses.
    """
    pattern = np.asarray(pattern)
    if pattern.ndim != 1 or pattern.size < 2 or not np.isin(pattern, (0, 1)).all():
        raise ValueError("the pattern must be a 1-D array of 0 and 1")
    if not (pattern == 0).any() or not (pattern == 1).any():
        raise ValueError("the pattern needs both ones and zeros")
    step = time[1] - time[0]
    per_ui = int(round(ui / step))
    if abs(per_ui * step - ui) > 1e-3 * step:
        raise ValueError("the time step must divide the UI")
    length = pattern.size
    period = per_ui * length
    folded = np.zeros(period)
    for start in range(0, pulse.size, period):
        chunk = pulse[start:start + period]
        folded[:chunk.size] += chunk

    # samples[phase, n]: the waveform at phase + n * ui, a circular convolution of symbols and pulse taps
    taps = folded.reshape(length, per_ui).T
    symbols = 2.0 * pattern - 1.0
    samples = np.real(np.fft.ifft(np.fft.fft(taps, axis=1) * np.fft.fft(symbols)[None, :], axis=1))

    heights = np.empty((per_ui, length))
    for latency in range(length):
        ones = np.roll(pattern, latency) == 1
        heights[:, latency] = samples[:, ones].min(axis=1) - samples[:, ~ones].max(axis=1)

    # inner height against the sampling instant of bit 0, over one period of the pattern
    series = heights.T.ravel()
    best = int(np.argmax(series))
    centre = best
    if series[best] > 0:
        # the middle of the open window around the best instant (circular over the period)
        start = end = best
        while series[(start - 1) % period] > 0 and (best - start) < period:
            start -= 1
        while series[(end + 1) % period] > 0 and (end - best) < period:
            end += 1
        centre = ((start + end) // 2) % period
    phases = np.arange(per_ui) * step
    return centre * step, series[centre], phases, heights.max(axis=1)
