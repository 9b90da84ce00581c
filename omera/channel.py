"""The board channel: one RLGC definition of a 100 ohm differential stripline, its ladders and its S21.

Each leg is a 50 ohm line over the reference planes. Skin loss is a chain of R-L parallel branches in series
with the line, dielectric loss a set of series R-C branches in shunt (a few Debye poles). The ngspice ladder
and the S21 that the model uses are computed from the same sections, so they agree by construction; the
sampled pulse of the ladder is checked against the FFT of this S21 in the tests.
"""

from dataclasses import dataclass, field

import numpy as np

Z_PORT = 50.0
F_REF = 1e9


@dataclass(frozen=True)
class Stripline:
    """Per-unit-length description of one leg (SI units, per metre)."""

    z0: float = 50.0
    velocity: float = 1.5e8           # FR4-class, effective permittivity 4.0
    r_dc: float = 5.0                 # ohm/m
    r_skin_ref: float = 110.0         # ohm/m at F_REF, growing as sqrt(f)
    loss_tangent: float = 0.02
    fit_band: tuple = (1e7, 2e10)
    skin_poles: tuple = (2.5e7, 2e8, 1.6e9, 1.28e10)
    dielectric_poles: tuple = (3e7, 3e8, 3e9, 3e10)
    section_length: float = 0.005     # m of L and C, 33 ps a section
    loss_every: int = 2               # sections sharing one lumped R, skin and dielectric group
    branches: dict = field(default=None, compare=False, hash=False, repr=False)

    def __post_init__(self):
        object.__setattr__(self, "branches", _fit_branches(self))


def _nonnegative_fit(basis, target):
    """Least squares with every coefficient >= 0 (drops a negative term and solves again)."""
    active = list(range(basis.shape[1]))
    while active:
        coefficients, *_ = np.linalg.lstsq(basis[:, active], target, rcond=None)
        if np.all(coefficients >= 0):
            result = np.zeros(basis.shape[1])
            result[active] = coefficients
            return result
        active.pop(int(np.argmin(coefficients)))
    raise ValueError("no non-negative fit")


def _fit_branches(line):
    frequency = np.logspace(np.log10(line.fit_band[0]), np.log10(line.fit_band[1]), 200)

    # skin: Re{R_k || jwL_k} = R_k x^2 / (1 + x^2), x = f / f_k, fitted in relative error to R_ref sqrt(f)
    target = line.r_skin_ref * np.sqrt(frequency / F_REF)
    ratio = frequency[:, None] / np.asarray(line.skin_poles)[None, :]
    skin_r = _nonnegative_fit(ratio**2 / (1 + ratio**2) / target[:, None], np.ones_like(frequency))
    skin_l = skin_r / (2 * np.pi * np.asarray(line.skin_poles))

    # dielectric: Re{1 / (R_k + 1/jwC_k)} = G_k x^2 / (1 + x^2), fitted to w C tan(delta)
    c_nominal = 1.0 / (line.z0 * line.velocity)
    target = 2 * np.pi * frequency * c_nominal * line.loss_tangent
    ratio = frequency[:, None] / np.asarray(line.dielectric_poles)[None, :]
    dielectric_g = _nonnegative_fit(ratio**2 / (1 + ratio**2) / target[:, None], np.ones_like(frequency))
    dielectric_c = dielectric_g / (2 * np.pi * np.asarray(line.dielectric_poles))

    # external L and high-frequency C chosen so that the line is z0 with the velocity at F_REF
    omega = 2 * np.pi * F_REF
    fitted = {"skin_r": skin_r, "skin_l": skin_l, "dielectric_g": dielectric_g, "dielectric_c": dielectric_c}
    skin_x = np.imag(_skin(fitted, omega))
    dielectric_b = np.imag(_dielectric(fitted, omega))
    l_external = line.z0 / line.velocity - skin_x / omega
    c_external = c_nominal - dielectric_b / omega
    if l_external <= 0 or c_external <= 0:
        raise ValueError("the loss branches leave no room for the line's L and C")
    return dict(fitted, l=l_external, c=c_external)


def _branch(kind, value, omega):
    """Immittance of one ladder element: R, L and the skin R||L in ohms; C and the dielectric R+C in siemens."""
    omega = np.asarray(omega, dtype=float)
    if kind == "R":
        return np.full(omega.shape, value, dtype=complex)
    if kind in ("L", "C"):
        return 1j * omega * value
    if kind == "RL":
        resistance, inductance = value
        return resistance * 1j * omega * inductance / (resistance + 1j * omega * inductance)
    resistance, capacitance = value
    return 1.0 / (resistance + 1.0 / (1j * omega * capacitance))


def _skin(line_branches, omega):
    return sum(_branch("RL", (resistance, inductance), omega)
               for resistance, inductance in zip(line_branches["skin_r"], line_branches["skin_l"]) if resistance > 0)


def _dielectric(line_branches, omega):
    return sum(_branch("RC", (1.0 / conductance, capacitance), omega)
               for conductance, capacitance in zip(line_branches["dielectric_g"], line_branches["dielectric_c"])
               if conductance > 0)


def section_count(line, length):
    """Groups of `loss_every` L-C sections along `length`, and the length of one section."""
    groups = max(1, int(np.ceil(length / (line.section_length * line.loss_every) - 1e-9)))
    return groups, length / (groups * line.loss_every)


def group_elements(line, dz):
    """One group of the ladder, in order: ('series', kind, values) and ('shunt', kind, values).

    The loss of the whole group (R, skin branches, dielectric branches) is lumped once, the line's own L and
    C are split over `loss_every` sections. The ladder netlist and S21 both walk this list.
    """
    branches = line.branches
    span = dz * line.loss_every
    elements = [("series", "R", line.r_dc * span)]
    elements += [("series", "RL", (resistance * span, inductance * span))
                 for resistance, inductance in zip(branches["skin_r"], branches["skin_l"]) if resistance > 0]
    for section in range(line.loss_every):
        elements.append(("series", "L", branches["l"] * dz))
        elements.append(("shunt", "C", branches["c"] * dz))
    elements += [("shunt", "RC", (1.0 / (conductance * span), capacitance * span))
                 for conductance, capacitance in zip(branches["dielectric_g"], branches["dielectric_c"])
                 if conductance > 0]
    return elements


def _element_abcd(element, omega):
    side, kind, value = element
    immittance = _branch(kind, value, omega)
    one, zero = np.ones_like(immittance), np.zeros_like(immittance)
    if side == "series":
        return one, immittance, zero, one
    return one, zero, immittance, one


def series_impedance(line, frequency):
    """Per-unit-length series impedance Z(f) of one leg."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return line.r_dc + 1j * omega * line.branches["l"] + _skin(line.branches, omega)


def shunt_admittance(line, frequency):
    """Per-unit-length shunt admittance Y(f) of one leg."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return 1j * omega * line.branches["c"] + _dielectric(line.branches, omega)


def s21(line, length, frequency):
    """S21 of one leg between 50 ohm ports, equal to Sdd21 of the pair between 100 ohm ports.

    The line is exactly the ladder that ladder_netlist() writes.
    """
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    omega = 2 * np.pi * frequency
    groups, dz = section_count(line, length)

    # one group's ABCD, then raised to the number of groups
    a_grp, b_grp, c_grp, d_grp = (np.ones(omega.shape, dtype=complex), np.zeros(omega.shape, dtype=complex),
                                  np.zeros(omega.shape, dtype=complex), np.ones(omega.shape, dtype=complex))
    for element in group_elements(line, dz):
        a_el, b_el, c_el, d_el = _element_abcd(element, omega)
        a_grp, b_grp, c_grp, d_grp = (a_grp * a_el + b_grp * c_el, a_grp * b_el + b_grp * d_el,
                                      c_grp * a_el + d_grp * c_el, c_grp * b_el + d_grp * d_el)

    a, b, c, d = (np.ones_like(a_grp), np.zeros_like(a_grp), np.zeros_like(a_grp), np.ones_like(a_grp))
    log_scale = np.zeros(omega.shape)
    for _ in range(groups):
        a, b, c, d = a * a_grp + b * c_grp, a * b_grp + b * d_grp, c * a_grp + d * c_grp, c * b_grp + d * d_grp

        # rescale so that a very lossy line far above its band does not overflow
        norm = np.maximum.reduce([np.abs(a), np.abs(b) / Z_PORT, np.abs(c) * Z_PORT, np.abs(d)])
        a, b, c, d = a / norm, b / norm, c / norm, d / norm
        log_scale += np.log(norm)
    return 2.0 / (a + b / Z_PORT + c * Z_PORT + d) * np.exp(-log_scale)


def loss_db(line, length, frequency=F_REF):
    return float(-20 * np.log10(np.abs(s21(line, length, frequency))[0]))


def length_for_loss(line, target_db, frequency=F_REF):
    """Length of line whose loss at `frequency` is `target_db`, sections included (bisection)."""
    low, high = 0.0, 0.2
    while loss_db(line, high, frequency) < target_db:
        high *= 2
        if high > 100:
            raise ValueError(f"no length gives {target_db} dB")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if loss_db(line, middle, frequency) < target_db:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def ladder_netlist(line, length, name, header_lines=()):
    """ngspice subcircuit `name inp inn outp outn` of both legs, every group written out."""
    groups, dz = section_count(line, length)
    elements = group_elements(line, dz)
    series_count = sum(1 for side, _, _ in elements if side == "series")
    lines = [f"* {text}" for text in header_lines]
    lines.append(f".subckt {name} inp inn outp outn")
    for leg, start, end in (("p", "inp", "outp"), ("n", "inn", "outn")):
        node = start
        for group in range(groups):
            seen = 0
            for index, (side, kind, value) in enumerate(elements):
                tag = f"{leg}{group}_{index}"
                if side == "series":
                    seen += 1
                    last = group == groups - 1 and seen == series_count
                    after = end if last else f"n{tag}"
                    if kind == "RL":
                        lines.append(f"R{tag} {node} {after} {value[0]:.6e}")
                        lines.append(f"L{tag} {node} {after} {value[1]:.6e}")
                    else:
                        lines.append(f"{kind}{tag} {node} {after} {value:.6e}")
                    node = after
                elif kind == "C":
                    lines.append(f"C{tag} {node} 0 {value:.6e}")
                else:
                    lines.append(f"R{tag} {node} m{tag} {value[0]:.6e}")
                    lines.append(f"C{tag} m{tag} 0 {value[1]:.6e}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def trapezoid_pulse(time, width, edge, amplitude=1.0, delay=0.0):
    """A single pulse of `width` (50 % to 50 %) with linear edges of `edge`, sampled at `time`."""
    rise = np.clip((time - delay) / edge, 0.0, 1.0)
    fall = np.clip((time - delay - width) / edge, 0.0, 1.0)
    return amplitude * (rise - fall)


def pulse_response(line, length, time, width, edge, amplitude=1.0, delay=0.0):
    """Load voltage for a source pulse of `amplitude` behind 50 ohm into the line and a 50 ohm load, by FFT."""
    step = time[1] - time[0]
    if not np.allclose(np.diff(time), step):
        raise ValueError("the time grid must be uniform")
    source = trapezoid_pulse(time, width, edge, amplitude, delay)
    spectrum = np.fft.rfft(source)
    frequency = np.fft.rfftfreq(time.size, step)
    transfer = np.ones_like(spectrum)
    transfer[1:] = s21(line, length, frequency[1:]) / 2
    transfer[0] = s21(line, length, frequency[1] * 1e-3)[0].real / 2
    return np.fft.irfft(spectrum * transfer, n=time.size)


CHANNELS = {"ch4db": 4.0, "ch9db": 9.0, "ch14db": 14.15, "ch24db": 24.0}


def pulse_mismatch(time, simulated, predicted):
    """Compare a simulated pulse response with the predicted one on the same uniform grid.

    Returns the peak error and the RMS error as fractions of the predicted peak, and the peak time error (s).
    """
    time = np.asarray(time, dtype=float)
    simulated = np.asarray(simulated, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if time.ndim != 1 or time.size < 16 or simulated.shape != time.shape or predicted.shape != time.shape:
        raise ValueError("time, simulated and predicted must be equal 1-D arrays of 16 points or more")
    if not np.all(np.isfinite(simulated)) or not np.all(np.isfinite(predicted)):
        raise ValueError("the pulse holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    peak_index = int(np.argmax(np.abs(predicted)))
    peak = predicted[peak_index]
    if peak == 0:
        raise ValueError("the predicted pulse is zero")
    simulated_index = int(np.argmax(np.abs(simulated)))
    return {
        "peak_error": float((simulated[simulated_index] - peak) / peak),
        "rms_error": float(np.sqrt(np.mean((simulated - predicted) ** 2)) / abs(peak)),
        "peak_time_error": float(time[simulated_index] - time[peak_index]),
    }
