"""Error-rate estimate from the pulse cursors with Gaussian noise and jitter."""

import math

import numpy as np
from scipy.special import log_ndtr, logsumexp

BINS = 8192
JITTER_POINTS = 48


def _log_q(x):
    """Natural log of the Gaussian tail Q(x), finite far beyond where Q underflows."""
    return log_ndtr(-np.asarray(x, dtype=float))


def isi_distribution(cursors, bins=BINS):
    """Grid (V) and probabilities of the sum of +-c over `cursors` with equally likely signs."""
    cursors = np.asarray(cursors, dtype=float)
    span = float(np.sum(np.abs(cursors)))
    if span == 0:
        return np.zeros(1), np.ones(1)
    step = 2 * span / (bins - 1)
    grid = (np.arange(bins) - (bins - 1) / 2) * step
    probability = np.zeros(bins)
    probability[(bins - 1) // 2] = 1.0
    for cursor in cursors:
        shift = int(round(abs(cursor) / step))
        if shift == 0:
            continue
        moved = np.zeros(bins)
        moved[shift:] += 0.5 * probability[:-shift]
        moved[:-shift] += 0.5 * probability[shift:]
        probability = moved
    return grid, probability


def error_rate(cursors, main, noise_rms, threshold=0.0, jitter_rms=0.0, slopes=None):
    """Bit error rate; see log10_error_rate, which keeps rates far below 1e-300."""
    return 10.0 ** log10_error_rate(cursors, main, noise_rms, threshold, jitter_rms, slopes)


def log10_error_rate(cursors, main, noise_rms, threshold=0.0, jitter_rms=0.0, slopes=None):
    """Log10 of the bit error rate with `cursors[main]` the main cursor (V), rms noise (V) and rms jitter (s).

    Random bits make the interference a sum of independent +-c terms. A one is sampled at h0 + isi + noise
    and a zero at -h0 + isi + noise, so with a threshold t the rate is the mean of Q((h0 + isi - t) / sigma)
    and Q((h0 - isi + t) / sigma). Jitter moves every cursor by its slope times the time error, and the rate
    is averaged over that error by Gauss-Hermite quadrature.

    `slopes` are the cursors' time derivatives (V/s), needed when jitter_rms is not zero.
    """
    cursors = np.asarray(cursors, dtype=float)
    if cursors.ndim != 1 or not 0 <= main < cursors.size:
        raise ValueError("cursors must be a 1-D array with the main cursor inside it")
    if not np.all(np.isfinite(cursors)):
        raise ValueError("the cursors hold a non-finite value")
    if not noise_rms > 0:
        raise ValueError("the noise must be positive")
    if jitter_rms < 0:
        raise ValueError("the jitter must not be negative")
    if jitter_rms > 0:
        if slopes is None or np.shape(slopes) != cursors.shape:
            raise ValueError("jitter needs one slope per cursor")
        nodes, weights = np.polynomial.hermite_e.hermegauss(JITTER_POINTS)
        weights = weights / weights.sum()
    else:
        nodes, weights, slopes = np.zeros(1), np.ones(1), np.zeros_like(cursors)

    terms = []
    for node, weight in zip(nodes, weights):
        shifted = cursors + node * jitter_rms * np.asarray(slopes, dtype=float)
        height = shifted[main]
        grid, probability = isi_distribution(np.delete(shifted, main))
        used = probability > 0
        grid, log_weight = grid[used], np.log(0.5 * weight * probability[used])
        terms += [log_weight + _log_q((height + grid - threshold) / noise_rms),
                  log_weight + _log_q((height - grid + threshold) / noise_rms)]
    return float(logsumexp(np.concatenate(terms)) / math.log(10))
