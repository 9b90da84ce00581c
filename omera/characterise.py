"""Block characterisation at the corner that signoff gives a command bench.

Each function simulates the real cells through $SIGNOFF_HEADER and $SIGNOFF_NETLIST and returns what the link
model and the lane bench take from them.
"""

from pathlib import Path

import numpy as np

from omera import channel, detector, measure, spice
from omera.lanedeck import ROOT, bits_of

EDGE = 40e-12


def on_grid(frequency, log_frequency, transfer):
    """A transfer taken on a log grid, interpolated in log magnitude and unwrapped phase onto `frequency`."""
    magnitude = np.interp(np.log(frequency), np.log(log_frequency), np.log(np.abs(transfer)))
    phase = np.interp(np.log(frequency), np.log(log_frequency), np.unwrap(np.angle(transfer)))
    return np.exp(magnitude + 1j * phase)


def clock_path_delay(folder):
    """Bench source to the slicer clock pins with the real loads (the clock path bench's own deck)."""
    text = (ROOT / "benches" / "clkpath.sp").read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    values = spice.run(f"{title}\n{spice.header()}{body}", folder, "clkpath", expect=["delay_ps", "delay180_ps"])
    return 0.5 * (values["delay_ps"] + values["delay180_ps"]) * 1e-12


def sampling_delay(folder, vdd, clock):
    """Slicer clock pin 50 % to the instant at which a data crossing flips its decision (bisection)."""
    period = 1 / clock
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
        values = spice.run(deck, Path(folder) / name, "aperture", expect=["clk_edge_s", "q_late"])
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


# ---- the link model's parameter set ----

AC_SWEEP = "dec 20 1e6 2e10"
NOISE_CODES = (0, 16, 31)
OFFSET_CODES = (0, 31)


def _ctle_bench(vdd, rate_code, tune_code):
    """Frontend, CTLE and the CTLE's own loads (wire, both slicers, the detector), driven behind 50 ohm a leg.

    These are exactly the loads that the lane puts on the CTLE. The lane's clock and word path is left out
    because it does not touch these nodes and makes every operating point several times slower.
    """
    pins = {f"b{index}": 0 for index in range(5)}
    pins.update({f"r{index}": bit for index, bit in enumerate(bits_of(rate_code, 2))})
    pins.update({f"g{index}": bit for index, bit in enumerate(bits_of(tune_code, detector.GM_BITS))})
    pins["cal"] = 0
    return "\n".join([
        spice.header().rstrip(),
        "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}",
        "Xbias vdd 0 en nb_ctle nb_det nb_clk bias",
        "Vsp src_p 0 dc 1.2 ac 0.5", "Vsn src_n 0 dc 1.2 ac 0.5 180",
        "Rsp src_p padp 50", "Rsn src_n padn 50",
        "Xfront padp padn vcm vdd 0 frontend",
        *(f"V{name} {name} 0 {vdd * level:.3f}" for name, level in pins.items()),
        "Xctle padp padn vcm sp sn b0 b1 b2 b3 b4 r0 r1 cal nb_ctle vdd 0 ctle",
        "* est. wire, CTLE output to both slicers and the detector",
        "Csp sp 0 25f", "Csn sn 0 25f",
        "Vclk clk 0 0",
        "Xslice_even sp sn clk 0 0 0 0 0 qe qe_b vdd 0 slicer",
        "Xslice_odd sp sn clk 0 0 0 0 0 qo qo_b vdd 0 slicer",
        f"Xbal sp sn r0 r1 g0 g1 g2 g3 g4 0 clk {' '.join(['0'] * len(detector.TRIM_PINS))} bal_out tune_out nb_det "
        "vdd 0 balance",
    ]) + "\n"


def _nodesets(folder, bench, name):
    """Operating point of `bench` written back as .nodeset lines.

    Each code change needs a new operating point, and from scratch ngspice reaches it only by gmin stepping
    (about 350 iterations). Starting every one from this solution takes about 7.
    """
    deck = f"{name} operating point\n{bench}.control\nop\nwrnodev {name}.ic\n.endc\n.end\n"
    spice.run(deck, folder, name)
    lines = (Path(folder) / f"{name}.ic").read_text().splitlines()
    return "\n".join(line.replace(".ic ", ".nodeset ", 1) for line in lines if line.startswith(".ic ")) + "\n"


def ctle_sweep(folder, vdd, rate_codes=range(4), tune_code=16, codes=range(32),
               noise_codes=NOISE_CODES, offset_codes=OFFSET_CODES):
    """The CTLE per rate setting and code: transfer from the pad voltage to the slicer inputs, output noise
    and output offset with the CTLE isolated.

    Returns a dict: "frequency" (log grid), "ctle" {rate: [transfer per code]}, "noise_rms" {rate: {code: V}}
    (integrated output noise at the slicer inputs, 1 MHz to 20 GHz), "offset" {rate: {code: V}} and
    "input_impedance" (differential, at the pads, code 0 of the first rate).
    """
    folder = Path(folder)
    rate_codes, codes = list(rate_codes), list(codes)
    bench = _ctle_bench(vdd, rate_codes[0], tune_code)
    nodesets = _nodesets(folder, bench, "ctle_op")

    # KLU solves the AC sweeps in about half Sparse's time, but it breaks .noise, so the noise and the
    # offsets take a second deck on Sparse.
    sweeps, figures = [], []
    for rate_code in rate_codes:
        rate = [f"alter vr{index} dc = {vdd * bit:.3f}" for index, bit in enumerate(bits_of(rate_code, 2))]
        sweeps += rate
        figures += rate
        for code in codes:
            boost = [f"alter vb{index} dc = {vdd * bit:.3f}" for index, bit in enumerate(bits_of(code, 5))]
            sweeps += boost + [f"ac {AC_SWEEP}",
                               "let gain = (v(sp) - v(sn)) / (v(padp) - v(padn))",
                               "let gain_re = real(gain)", "let gain_im = imag(gain)",
                               f"wrdata ctle_r{rate_code}_{code}.txt gain_re gain_im"]
            if rate_code == rate_codes[0] and code == codes[0]:
                sweeps += ["let zin = (v(padp) - v(padn)) / ((v(src_p) - v(padp)) / 50)",
                           "let zin_re = real(zin)", "let zin_im = imag(zin)",
                           "wrdata zin.txt zin_re zin_im"]
            # Every analysis keeps all node vectors in its own plot, and 128 of them took 2.4 GB.
            sweeps.append("destroy all")
            if code in noise_codes or code in offset_codes:
                figures += boost
            if code in noise_codes:
                figures += [f"noise v(sp, sn) vsp {AC_SWEEP}",
                            f"echo \"noise_r{rate_code}_{code} = $&onoise_total\"", "destroy all"]
            if code in offset_codes:
                figures += [f"alter vcal dc = {vdd:.3f}", "op",
                            "let offset = v(sp) - v(sn)",
                            f"echo \"offset_r{rate_code}_{code} = $&offset\"", "alter vcal dc = 0", "destroy all"]

    spice.run(f"CTLE per code\n{bench}{nodesets}.option klu\n.control\n" + "\n".join(sweeps) + "\n.endc\n.end\n",
              folder, "ctle_sweep")
    expected = [f"noise_r{rate}_{code}" for rate in rate_codes for code in codes if code in noise_codes]
    expected += [f"offset_r{rate}_{code}" for rate in rate_codes for code in codes if code in offset_codes]
    values = {}
    if expected:
        values = spice.run(f"CTLE noise and offset\n{bench}{nodesets}.control\n" + "\n".join(figures)
                           + "\n.endc\n.end\n", folder, "ctle_noise", expect=expected)

    result = {"ctle": {}, "noise_rms": {}, "offset": {}}
    for rate_code in rate_codes:
        transfers = []
        for code in codes:
            frequency, gain = spice.read_wrdata(folder / f"ctle_r{rate_code}_{code}.txt", 2)
            transfers.append(gain[0] + 1j * gain[1])
        result["ctle"][rate_code] = transfers
        result["noise_rms"][rate_code] = {code: values[f"noise_r{rate_code}_{code}"]
                                          for code in codes if code in noise_codes}
        result["offset"][rate_code] = {code: values[f"offset_r{rate_code}_{code}"]
                                       for code in codes if code in offset_codes}
    result["frequency"] = frequency
    _, zin = spice.read_wrdata(folder / "zin.txt", 2)
    result["input_impedance"] = zin[0] + 1j * zin[1]
    return result


def channel_abcd(line, length, frequency):
    """ABCD parameters of one leg of the ladder that omera.channel writes, element by element."""
    omega = 2 * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    groups, dz = channel.section_count(line, length)
    one, zero = np.ones(omega.shape, dtype=complex), np.zeros(omega.shape, dtype=complex)
    group = np.array([[one, zero], [zero, one]])
    for side, kind, value in channel.group_elements(line, dz):
        immittance = _immittance(kind, value, omega)
        element = (np.array([[one, immittance], [zero, one]]) if side == "series"
                   else np.array([[one, zero], [immittance, one]]))
        group = np.einsum("ijn,jkn->ikn", group, element)

    # one group after another, rescaled so that the 24 dB line stays finite far above its band
    total = np.array([[one, zero], [zero, one]])
    log_scale = np.zeros(omega.shape)
    for _ in range(groups):
        total = np.einsum("ijn,jkn->ikn", total, group)
        norm = np.abs(total).max(axis=(0, 1))
        total, log_scale = total / norm, log_scale + np.log(norm)
    return total, log_scale


def pads_transfer(line, length, frequency, input_impedance, source=50.0, pad=200e-15):
    """Differential pad voltage per volt of transmitter source, through the ladder into the lane's input.

    The transmitter is `source` ohm a leg with `pad` to ground at each pin, and the lane's differential input
    impedance loads each leg with half of it.
    """
    frequency = np.asarray(frequency, dtype=float)
    ((a, b), (c, d)), log_scale = channel_abcd(line, length, frequency)
    load = np.asarray(input_impedance) / 2
    pad_admittance = 2j * np.pi * frequency * pad
    return np.exp(-log_scale) / ((a + b / load) * (1 + source * pad_admittance) + source * (c + d / load))


def _immittance(kind, value, omega):
    if kind == "R":
        return np.full(omega.shape, value, dtype=complex)
    if kind in ("L", "C"):
        return 1j * omega * value
    if kind == "RL":
        resistance, inductance = value
        return resistance * 1j * omega * inductance / (resistance + 1j * omega * inductance)
    resistance, capacitance = value
    return 1.0 / (resistance + 1.0 / (1j * omega * capacitance))

def replica_times(folder, vdd, codes=range(detector.GM_CODES)):
    """Time from the clk edge that takes tune to tune_out rising at each trim code (None where it stays low),
    one deck.

    The same replica timing as omera.detector.replica_time, with the codes looped inside one ngspice run and
    a 0.5 ns step, which the slow replica ramp allows.
    """
    codes = list(codes)
    deck = ["balance replica timing per code",
            detector.common(vdd, 0).replace("Vtune tune 0 0.000\n", ""), *detector.tune_lines(),
            "Vin_p inp 0 1.2", "Vin_n inn 0 1.2",
            f"X1 {detector.BALANCE_PORTS} balance", ".control"]
    for code in codes:
        deck += [f"alter vg{index} dc = {vdd * bit:.3f}"
                 for index, bit in enumerate(bits_of(code, detector.GM_BITS))]
        deck += [f"tran 0.5n {detector.TUNE_STOP:.4e}", f"wrdata tune{code}.txt v(tune_out)"]
    deck += [".endc", ".end"]
    spice.run("\n".join(deck) + "\n", folder, "replica_times")

    times = {}
    for code in codes:
        time, (wave,) = spice.read_wrdata(Path(folder) / f"tune{code}.txt", 1)
        if wave[time < detector.TUNE_START].max() > vdd / 2:
            raise spice.SimulationError(f"tune_out is high before tune rises at code {code}")
        rising = measure.crossings(time, wave, vdd / 2, rising=True)
        rising = rising[rising > detector.RACE_START]
        times[code] = None if rising.size == 0 else float(rising[0] - detector.RACE_START)
    return times


SQUARER_LEVELS = (0.02, 0.04, 0.07, 0.1, 0.14, 0.2, 0.3)
# Two coarse units keep avg_a - avg_b within about 70 mV, where the load is still linear
TRIM_POINTS = (("coarse_plus", 1, 2, 0), ("coarse_minus", 0, 2, 0), ("fine_plus", 1, 0, 255), ("fine_minus", 0, 0, 255))
# the level of SQUARER_LEVELS at which the trim is read under signal, near the balance levels
SHARE_LEVEL = 1


def _trim_lines(vdd, name):
    """Lines that set the trim pins to the TRIM_POINTS entry `name`, or to zero for None."""
    code = 0
    if name is not None:
        _, sign, coarse, fine = next(point for point in TRIM_POINTS if point[0] == name)
        code = (sign << 14) | (coarse << 8) | fine
    return [f"alter v{pin} dc = {vdd * level:.3f}" for pin, level in detector.trim_levels(code).items()]


def _trim_under(vdd, label):
    """Lines that read avg_a - avg_b with two coarse units of either sign into trim_<label>_plus and _minus."""
    lines = []
    for side in ("plus", "minus"):
        lines += _trim_lines(vdd, f"coarse_{side}")
        lines += ["op", "let shift = v(x1.avg_a) - v(x1.avg_b)", f"echo \"trim_{label}_{side} = $&shift\""]
    return lines + _trim_lines(vdd, None)


def trim_share(zero, signal, squarer):
    """The trim's relative change a V of LPF1's squarer output: the half difference of its two signs under
    the signal against that at zero input, over the squarer's shift (V)."""
    values = {"zero": zero, "signal": signal}
    for name, pair in values.items():
        if len(pair) != 2 or not all(np.isfinite(pair)):
            raise ValueError(f"the trim at {name} needs two finite readings, not {pair!r}")
    if not (np.isfinite(squarer) and squarer > 0):
        raise ValueError(f"the squarer's shift must be a positive number, not {squarer!r}")
    at_zero = (zero[0] - zero[1]) / 2
    if not at_zero > 0:
        raise ValueError(f"the trim moves avg_a - avg_b the wrong way at zero input ({at_zero!r} V)")
    return float(((signal[0] - signal[1]) / 2 / at_zero - 1) / squarer)


def detector_gains(folder, vdd, tune_code, rate_codes=range(4), levels=SQUARER_LEVELS):
    """The balance detector's filters, squarer gains, averaging and comparator offset and trim at one code.

    The filters come from an AC sweep from the detector's input pins. The squarer gains are the change of the
    comparator's differential input (avg_a - avg_b) for a DC differential forced across each filter's output,
    at each of `levels`, so they hold the squarer, the copy units of the weight and the load resistors. The
    averaging bandwidth is the pole of that path seen with a small AC on top of the middle level. Offset and
    trim steps are read at zero input with the trim at 0 and at two coarse units and 255 fine units of either sign.

    Returns a dict of per-rate lists: f1, f2, g1, g2 (gain from the input pins to each filter's output below
    its cutoff, the high-pass in its passband), square1 and square2 (the shift at each of `square_levels`,
    the second counted positive although it lowers avg_a - avg_b), k1 and k2 (their small-signal V per V^2),
    averaging_hz and offset_v (avg_a - avg_b at zero input), trim_share (the trim's relative change a V of
    LPF1's squarer shift, from two coarse units read at zero input and with the level SHARE_LEVEL across LPF1
    and LPF2's level that balances it); and highpass_hz, trim_coarse_v and trim_fine_v (the shift a unit of each
    trim, positive, the mean of its two signs).
    """
    rate_codes = list(rate_codes)
    base = detector.common(vdd, tune_code)
    deck = ["balance detector gains", base,
            "Vin_p inp 0 dc 1.2 ac 0.5", "Vin_n inn 0 dc 1.2 ac -0.5", "Vclk clk 0 0",
            f"X1 {detector.BALANCE_PORTS} balance",
            # forced across the filter outputs by the flattened node names, open until used
            "Rforce1 x1.o1p force1 1e12", "Vforce1 force1 x1.o1n dc 0 ac 0",
            "Rforce2 x1.o2p force2 1e12", "Vforce2 force2 x1.o2n dc 0 ac 0",
            ".control"]
    for rate_code in rate_codes:
        deck += [f"alter vr{index} dc = {vdd * bit:.3f}" for index, bit in enumerate(bits_of(rate_code, 2))]
        deck += [f"ac dec 100 1e5 1e10",
                 "let highpass = mag(v(x1.hpp) - v(x1.hpn))",
                 "let ratio1 = mag((v(x1.o1p) - v(x1.o1n)) / (v(x1.hpp) - v(x1.hpn)))",
                 "let ratio2 = mag((v(x1.o2p) - v(x1.o2n)) / (v(x1.hpp) - v(x1.hpn)))",
                 f"meas ac pass_r{rate_code} find highpass at=1e8",
                 f"let rise = highpass / pass_r{rate_code}",
                 f"meas ac hp_r{rate_code} when rise=0.70711 rise=1",
                 f"meas ac low1_r{rate_code} find ratio1 at=1e5",
                 f"meas ac low2_r{rate_code} find ratio2 at=1e5",
                 f"let drop1 = ratio1 / low1_r{rate_code}", f"let drop2 = ratio2 / low2_r{rate_code}",
                 f"meas ac f1_r{rate_code} when drop1=0.70711 fall=1",
                 f"meas ac f2_r{rate_code} when drop2=0.70711 fall=1",
                 "op", f"let zero = v(x1.avg_a) - v(x1.avg_b)", "set zero_text = \"$&zero\"",
                 f"echo \"zero_r{rate_code} = $&zero\""]
        deck += _trim_under(vdd, f"zero_r{rate_code}")
        for stage in (1, 2):
            deck += ["alter rforce{0} = 1e-3".format(stage)]
            for number, level in enumerate(levels):
                deck += [f"alter vforce{stage} dc = {level}", "op",
                         "let shift = v(x1.avg_a) - v(x1.avg_b)",
                         f"echo \"shift{stage}_r{rate_code}_{number} = $&shift\""]
                if number == SHARE_LEVEL:
                    deck += [f"set level{stage}_text = \"$&shift\""]
            deck += [f"alter vforce{stage} dc = {levels[len(levels) // 2]}", f"alter vforce{stage} ac = 1",
                     "ac dec 50 1e4 1e9", "let path = mag(v(x1.avg_a) - v(x1.avg_b))",
                     f"meas ac path{stage}_r{rate_code} find path at=1e4",
                     f"let drop = path / path{stage}_r{rate_code}",
                     f"meas ac avg{stage}_r{rate_code} when drop=0.70711 fall=1",
                     f"alter vforce{stage} ac = 0", f"alter vforce{stage} dc = 0",
                     f"alter rforce{stage} = 1e12"]
        # The trim under signal is read with both filters driven so that their squarers nearly cancel, as at a
        # balance, because the load's curvature far from it would read as a change of the trim.
        share_level = levels[SHARE_LEVEL]
        deck += [f"let lpf2_level = {share_level} * sqrt((($level1_text) - ($zero_text)) / (($zero_text) - ($level2_text)))",
                 "alter rforce1 = 1e-3", "alter rforce2 = 1e-3",
                 f"alter vforce1 dc = {share_level}", "alter vforce2 dc = $&lpf2_level",
                 "op", "let shift = v(x1.avg_a) - v(x1.avg_b)", f"echo \"balanced_r{rate_code} = $&shift\""]
        deck += _trim_under(vdd, f"signal_r{rate_code}")
        deck += ["alter vforce1 dc = 0", "alter vforce2 dc = 0", "alter rforce1 = 1e12", "alter rforce2 = 1e12"]
    deck += [f"alter vr{index} dc = 0" for index in range(2)]
    for name, sign, coarse, fine in TRIM_POINTS:
        trim = detector.trim_levels((sign << 14) | (coarse << 8) | fine)
        deck += [f"alter v{pin} dc = {vdd * level:.3f}" for pin, level in trim.items()]
        deck += ["op", "let shift = v(x1.avg_a) - v(x1.avg_b)", f"echo \"trim_{name} = $&shift\""]
    deck += [".endc", ".end"]
    names = [f"{kind}_r{rate}" for rate in rate_codes
             for kind in ("hp", "pass", "low1", "low2", "f1", "f2", "zero", "avg1", "avg2")]
    names += [f"shift{stage}_r{rate}_{number}" for rate in rate_codes for stage in (1, 2)
              for number in range(len(levels))]
    trims = [f"trim_{name}" for name, *_ in TRIM_POINTS]
    trims += [f"trim_{label}_r{rate}_{side}" for rate in rate_codes for label in ("zero", "signal")
              for side in ("plus", "minus")]
    trims += [f"balanced_r{rate}" for rate in rate_codes]
    values = spice.run("\n".join(deck) + "\n", folder, "detector_gains", expect=names + trims)

    result = {key: [] for key in ("f1", "f2", "g1", "g2", "k1", "k2", "square1", "square2", "averaging_hz",
                                  "offset_v", "trim_share")}
    highpass = values[f"hp_r{rate_codes[0]}"]
    for rate in rate_codes:
        zero = values[f"zero_r{rate}"]
        for stage, sign in ((1, 1), (2, -1)):
            shifts = sign * (np.array([values[f"shift{stage}_r{rate}_{number}"]
                                       for number in range(len(levels))]) - zero)
            result[f"square{stage}"].append([float(shift) for shift in shifts])
            # small-signal gain from the two lowest levels, V per V^2
            squares = np.asarray(levels[:2]) ** 2
            result[f"k{stage}"].append(float(np.dot(shifts[:2], squares) / np.dot(squares, squares)))
        for stage in (1, 2):
            result[f"f{stage}"].append(values[f"f{stage}_r{rate}"])
            result[f"g{stage}"].append(values[f"low{stage}_r{rate}"] * values[f"pass_r{rate}"])
        result["averaging_hz"].append(0.5 * (values[f"avg1_r{rate}"] + values[f"avg2_r{rate}"]))
        result["offset_v"].append(zero)
        at_zero, under = ([values[f"trim_{label}_r{rate}_{side}"] for side in ("plus", "minus")]
                          for label in ("zero", "signal"))
        result["trim_share"].append(trim_share(at_zero, under, result["square1"][-1][SHARE_LEVEL]))
    print(f"detector trim with {levels[SHARE_LEVEL] * 1e3:.0f} mV across LPF1 and LPF2 at the level that balances "
          "it, by rate: " + ", ".join(
              f"{100 * share * square[SHARE_LEVEL]:+.4f} % (avg_a - avg_b {values[f'balanced_r{rate}'] * 1e3:+.1f} mV)"
              for rate, share, square in zip(rate_codes, result["trim_share"], result["square1"])))
    result["highpass_hz"] = highpass
    result["square_levels"] = [float(level) for level in levels]
    reference = values[f"zero_r{rate_codes[0]}"]
    for kind, units in (("coarse", TRIM_POINTS[0][2]), ("fine", TRIM_POINTS[2][3])):
        plus = (values[f"trim_{kind}_plus"] - reference) / units
        minus = (reference - values[f"trim_{kind}_minus"]) / units
        result[f"trim_{kind}_v"] = (plus + minus) / 2
        print(f"detector trim, {kind}: {plus * 1e3:.4f} mV a unit with ts = 1, {minus * 1e3:.4f} mV with ts = 0, "
              f"asymmetry {(plus - minus) / (plus + minus) * 200:+.2f} %")
    return result


def slicer_thresholds(folder, vdd, codes=(15, 0, 31), span=0.12, steps=11):
    """Input threshold of the slicer (V, differential) at each 5-bit trim code, by bisection at 1 GHz.

    The slicer is driven as in its trim bench (500 ohm CTLE stand-in with its wire and the detector's input)
    and loaded with a replica of the demultiplexer's input. Each bisection step reads two decisions after a settling one.
    Returns {code: threshold}; the resolution is 2 * span / 2**steps.
    """
    lines = ["slicer thresholds per trim code", spice.header().rstrip(),
             "Vdd vdd 0 {vdd}",
             *(f"Vt{index} t{index} 0 0" for index in range(5)),
             "Vclk clk_src 0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)", "Rclk clk_src clk 50",
             "Vcm_p src_p 0 1.2", "Vcm_n src_n 0 1.2",
             "Rsrc_p src_p inp 500", "Rsrc_n src_n inn 500",
             "Cwire_p inp 0 25f", "Cwire_n inn 0 25f", "Cdet_p inp 0 15f", "Cdet_n inn 0 15f",
             "Xdut inp inn clk t0 t1 t2 t3 t4 q qb vdd 0 slicer",
             # The demultiplexer's input stage stands for the whole cell on each output, as in the trim
             # bench, because the whole cell makes every transient thirty times slower.
             "Vdd_load vdd_load 0 {vdd}",
             *(line for side in ("q", "qb") for line in (
                 f"Xload_{side}n {side}_load {side} 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 "
                 "pd=2.26 ps=2.26",
                 f"Xload_{side}p {side}_load {side} vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 "
                 "ad=0.4872 as=0.4872 pd=3.94 ps=3.94",
                 f"Cload_{side} {side} 0 10f")),
             ".control", "op", "let half = v(vdd) / 2", "set half = \"$&half\"",
             "destroy all"]
    for code in codes:
        lines += [f"alter vt{index} dc = {vdd * bit:.3f}" for index, bit in enumerate(bits_of(code, 5))]
        lines += [f"set low = {-span}", f"set high = {span}", f"repeat {steps}",
                  "let middle = ($low + $high) / 2", "set middle = \"$&middle\"",
                  "let level = 1.2 + middle / 2", "alter vcm_p dc = $&level",
                  "let level = 1.2 - middle / 2", "alter vcm_n dc = $&level",
                  "tran 10p 4n",
                  "meas tran first find v(q) at=2.9n > /dev/null",
                  "meas tran second find v(q) at=3.9n > /dev/null",
                  "let ones = (first gt $half) + (second gt $half)",
                  # a one means the input is above the threshold
                  "if ones ge 1", "set high = $middle", "else", "set low = $middle", "end",
                  "destroy all", "end",
                  "let threshold = ($low + $high) / 2",
                  f"echo \"threshold_{code} = $&threshold\""]
    lines += [".endc", ".end"]
    values = spice.run("\n".join(lines) + "\n", folder, "slicer_thresholds",
                       expect=[f"threshold_{code}" for code in codes])
    return {code: values[f"threshold_{code}"] for code in codes}
