"""PRBS7 and PRBS31 generators (Fibonacci LFSR, first output bit is the oldest register bit)."""

import numpy as np

POLYNOMIALS = {7: (7, 6), 31: (31, 28)}


def prbs(order, count, seed=None):
    """Return `count` bits of PRBS`order` (x^7+x^6+1 or x^31+x^28+1) as a uint8 array."""
    if order not in POLYNOMIALS:
        raise ValueError(f"no PRBS of order {order}")
    if count < 0:
        raise ValueError("count must not be negative")
    tap_a, tap_b = POLYNOMIALS[order]
    state = (1 << order) - 1 if seed is None else int(seed)
    if not 0 < state < (1 << order):
        raise ValueError("the seed must be a non-zero state of the register")

    # Bit n is bit n - tap_a xor bit n - tap_b, the register's own bits (oldest first) coming before bit 0,
    # so tap_b bits at a time follow from those already known.
    bits = np.empty(order + count, dtype=np.uint8)
    bits[:order] = [(state >> shift) & 1 for shift in range(order - 1, -1, -1)]
    for start in range(order, order + count, tap_b):
        stop = min(start + tap_b, order + count)
        bits[start:stop] = bits[start - tap_a:stop - tap_a] ^ bits[start - tap_b:stop - tap_b]
    return bits[order:]


def prbs7(count, seed=None):
    return prbs(7, count, seed)


def prbs31(count, seed=None):
    return prbs(31, count, seed)
