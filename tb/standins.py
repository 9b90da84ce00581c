"""Python stand-ins for the analog lane around the control logic."""

import math

import cocotb
from cocotb.triggers import Edge, FallingEdge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

F1 = 50e6
STEP = 0.07
TUNE_TARGET_NS = 64.0

# 5.334 ns stands for 16/3 ns, which the simulator's 1 ps step cannot hold
CLK_DIV_NS = {0: 4.0, 1: 5.334, 2: 8.0, 3: 12.8}
TUNE_WINDOWS = {0: 16, 1: 12, 2: 8, 3: 5}


def normal_cdf(x):
    return 0.5 * math.erfc(-x / math.sqrt(2.0))


def sign_magnitude(trim):
    return (1 if trim >> 4 else -1) * (trim & 15)


class Replica:
    """The detector's replica integrator: crosses 64 ns after the clk edge that takes tune at `right_code`,
    earlier with more gm.

    With `droop`, the shared bias falls at every code change and recovers over `recovery_ns`, so a trial timed
    `age` ns after the change crosses 1 + droop exp(-age / recovery_ns) times later.
    """

    def __init__(self, right_code, slope=0.04, stuck_high=False, never=False, droop=0.0, recovery_ns=60.0):
        self.right_code = right_code
        self.slope = slope
        self.stuck_high = stuck_high
        self.never = never
        self.droop = droop
        self.recovery_ns = recovery_ns
        self.changed_ns = -math.inf

    def crossing_ns(self, code):
        if self.never:
            return None
        # The crossing goes as 1/gm and gm grows by a fixed fraction a code, so it stays positive over all
        # 32 codes. Whole picoseconds, the simulator's step.
        return round(TUNE_TARGET_NS * (1.0 + self.slope) ** (self.right_code - code), 3)

    def slowed(self, delay, now_ns):
        """A crossing of `delay` ns as the bias, `now_ns - changed_ns` after the last code change, gives it."""
        if delay is None or not self.droop:
            return delay
        return round(delay * (1.0 + self.droop * math.exp(-(now_ns - self.changed_ns) / self.recovery_ns)), 3)

    async def watch(self, gm):
        while True:
            await Edge(gm)
            self.changed_ns = get_sim_time("ns")

    async def drive(self, clk, tune, tune_out, gm):
        """As the cell: each crossing is timed from the first clk rising edge after tune rises."""
        tune_out.value = int(self.stuck_high)
        if self.stuck_high:
            return
        watcher = cocotb.start_soon(self.watch(gm))
        try:
            while True:
                await RisingEdge(tune)
                await RisingEdge(clk)
                delay = self.slowed(self.crossing_ns(int(gm.value)), get_sim_time("ns"))
                fell = FallingEdge(tune)
                if delay is None or delay <= 0:
                    await fell
                    continue
                if await First(Timer(round(delay * 1000), "ps"), fell) is fell:
                    continue
                tune_out.value = 1
                await FallingEdge(tune)
                await Timer(1, "ns")
                tune_out.value = 0
        finally:
            watcher.cancel()


def expected_tune(replica, rate):
    """(code, fail) of the logic's search, which counts whole clk_div periods."""
    period, window = CLK_DIV_NS[rate], TUNE_WINDOWS[rate]
    limit = 2 * window + 4

    def periods(code):
        crossing = replica.crossing_ns(code)
        if crossing is None:
            return limit
        ratio = crossing / period
        if abs(ratio - round(ratio)) * period < 0.002:
            raise ValueError(f"the crossing at code {code} falls on a clock edge; move the right code")
        edges = math.ceil(ratio)
        return edges if edges + 2 <= limit else limit

    base, late, early = 0, None, None
    for bit in (16, 8, 4, 2, 1):
        measured = periods(base | bit)
        if measured > window:
            base |= bit
            late = measured
        else:
            early = measured
    if early is None:
        return 31, True
    if late is None:
        late = periods(0)
        if late <= window:
            return 0, True
    return (base + 1 if window - early <= late - window else base), False


class Slicer:
    """A slicer with its CTLE isolated: ones from noise against its threshold; t4 = 1 raises it."""

    def __init__(self, offset_mv, step_mv=1.5, noise_mv=1.0):
        self.offset_mv = offset_mv
        self.step_mv = step_mv
        self.noise_mv = noise_mv

    def ones_fraction(self, trim):
        threshold = self.offset_mv + sign_magnitude(trim) * self.step_mv
        return normal_cdf(-threshold / self.noise_mv)

    def best_trim(self, ones_sign=1):
        """The trim that the search must find: the largest magnitude that keeps the side it had at zero."""
        return expected_trim(self.offset_mv, self.step_mv, ones_sign=ones_sign)


class Comparator:
    """The detector comparator with its CTLE isolated, on the trim {sign, coarse[5:0], fine[7:0]}.

    Sign 0 sinks current from the c.P1 side (fewer ones). Noise 0 gives a decision that only the trim sets.
    """

    def __init__(self, offset_mv, coarse_mv=14.0, fine_mv=0.1, noise_mv=0.005):
        self.offset_mv = offset_mv
        self.coarse_mv = coarse_mv
        self.fine_mv = fine_mv
        self.noise_mv = noise_mv

    def trim_mv(self, trim):
        size = ((trim >> 8) & 63) * self.coarse_mv + (trim & 255) * self.fine_mv
        return size if trim >> 14 else -size

    def level_mv(self, trim):
        return self.offset_mv + self.trim_mv(trim)

    def ones_fraction(self, trim):
        if self.noise_mv == 0:
            return float(self.level_mv(trim) > 0)
        return normal_cdf(self.level_mv(trim) / self.noise_mv)

    def best_trim(self):
        return expected_detector_trim(lambda trim: self.level_mv(trim) > 0)


def expected_detector_trim(mostly_ones, ones_sign=0):
    """(trim, fail) of a noiseless coarse and fine search; `mostly_ones(trim)` is the comparator's majority."""
    reference = mostly_ones(0)
    sign = ones_sign if reference else 1 - ones_sign
    kept = 0
    for bit in reversed(range(14)):
        if mostly_ones(sign << 14 | kept | 1 << bit) == reference:
            kept |= 1 << bit
    return sign << 14 | kept, kept >> 8 == 63 or kept & 255 == 255


def expected_trim(threshold_mv, step_mv, ones_sign):
    """Trim of a noiseless slicer search whose ones rise as `threshold_mv` falls; t4 = 1 raises the threshold."""
    mostly_ones = threshold_mv < 0
    sign = ones_sign if mostly_ones else 1 - ones_sign
    direction = 1 if sign else -1
    magnitude = 0
    for bit in (8, 4, 2, 1):
        trial = threshold_mv + direction * (magnitude | bit) * step_mv
        if (trial < 0) == mostly_ones:
            magnitude |= bit
    return (sign << 4) | magnitude, magnitude == 15


class Detector:
    """Balance decisions, one a clk_word: more boost below `balance_code`, with the budget's noise.

    Each decision carries independent noise sized so that ones minus zeros over a window T has the
    fluctuation 1/sqrt(pi f1 T) of the detector's power estimate, against a step of STEP a code.
    """

    def __init__(self, balance_code, word_period_s, generator):
        self.balance_code = balance_code
        self.generator = generator
        self.sigma = math.sqrt(2.0 / (math.pi ** 2 * F1 * word_period_s))

    def more_fraction(self, code):
        return normal_cdf((self.balance_code - code) * STEP / self.sigma)

    def decide(self, code):
        return int(self.generator.random() < self.more_fraction(code))
