"""How many simulations a bench may run at once."""

import os

VARIABLE = "OMERA_WORKERS"


def workers():
    """OMERA_WORKERS, or the cores this process may use when it is unset or empty.

    .ci/run sets it so that signoff's jobs times each bench's workers stays within the cores it was given.
    """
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
