"""How many simulations a bench may run at once, and how CI shares its cores between jobs and workers."""

import os
import sys

VARIABLE = "OMERA_WORKERS"

# A lane deck ran 1.3 times as slowly with eight runs beside it as with three, so more jobs than this
# cost CPU minutes and buy little wall time.
MOST_JOBS = 4


def workers():
    """OMERA_WORKERS, or the cores this process may use when it is unset or empty."""
    text = os.environ.get(VARIABLE, "").strip()
    if not text:
        return len(os.sched_getaffinity(0))
    try:
        count = int(text)
    except ValueError:
        raise ValueError(f"{VARIABLE}={text!r} is not a whole number") from None
    if count < 1:
        raise ValueError(f"{VARIABLE}={count}: a bench needs at least one worker")
    return count


def plan(cores):
    """signoff's jobs and each bench's workers on `cores`, their product within it."""
    if isinstance(cores, bool) or not isinstance(cores, int) or cores < 1:
        raise ValueError(f"{cores!r} is not a number of cores")
    jobs = min(cores, MOST_JOBS)
    return jobs, cores // jobs


def main(argv):
    try:
        if len(argv) != 2:
            raise ValueError("usage: python3 -m omera.workers CORES")
        try:
            cores = int(argv[1])
        except ValueError:
            raise ValueError(f"{argv[1]!r} is not a number of cores") from None
        jobs, count = plan(cores)
    except ValueError as error:
        print(f"omera.workers: {error}", file=sys.stderr)
        return 2
    print(jobs, count)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
