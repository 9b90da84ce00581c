#!/usr/bin/env python3
"""CPU seconds of a fixed loop of integer arithmetic: cpu_reference.py [ROUNDS]."""

import sys
import time

# about 3 CPU s on an idle core of the eight-core machine
ROUNDS = 30_000_000


def loop(rounds):
    total = 0
    for index in range(rounds):
        total = (total * 31 + index) % 1_000_003
    return total


def rounds_from(argv):
    if len(argv) == 1:
        return ROUNDS
    if len(argv) != 2:
        raise ValueError("usage: cpu_reference.py [ROUNDS]")
    try:
        rounds = int(argv[1])
    except ValueError:
        raise ValueError(f"rounds {argv[1]!r} is not a whole number") from None
    if rounds < 1:
        raise ValueError(f"rounds {rounds} is not a positive number")
    return rounds


def main(argv):
    try:
        rounds = rounds_from(argv)
    except ValueError as error:
        print(f"cpu_reference: {error}", file=sys.stderr)
        return 2
    start = time.process_time()
    loop(rounds)
    seconds = time.process_time() - start
    # a clock that did not move gives no reading, and a zero would pass for a fast host
    if seconds <= 0:
        print(f"cpu_reference: no CPU time measured over {rounds} rounds", file=sys.stderr)
        return 1
    print(f"{seconds:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
