"""Conversion from the RF pins to the TIA outputs, from block figures.

Conventions, used by every function here:
- Differential impedances are v(p, n) over the loop current, the current that
  enters the p node and leaves the n node, in ohm.
- A differential current is the difference of the currents of the two nodes
  (i_p - i_n), twice the loop current, in ampere. The LNTA's pin Gm, the
  conversion transconductance Gc and the TIA's transimpedance are all taken
  per difference current, as Gc is defined with i_ip - i_in.
- RF quantities are phasors at their RF frequency. I + jQ is the complex
  baseband current, I = i_ip - i_in and Q = i_qp - i_qn; at the LO frequency
  both are DC and the j only joins the two channels.
- At LO + f the two channels are held as a vector of phasors at f, [I, Q].
  With the one-hot order I+, Q+, I-, Q- the Q phasor of a tone above the LO
  leads the I phasor by 90 degrees (QUADRATURE_SIGN = +1).
"""

import cmath
import math

import numpy as np

from nonquad import noise

IDEAL_CONVERSION = math.sqrt(2) / math.pi
QUADRATURE_SIGN = 1


class ModelError(ValueError):
    pass


def _finite(*values):
    for value in values:
        if not np.all(np.isfinite(np.asarray(value, dtype=complex))):
            raise ModelError(f"input is not a finite number: {value!r}")


def norton_current(gm_pin, v_rf):
    """Short-circuit differential current of the LNTA at its Cc outputs (A),
    for the differential pin voltage v_rf (V). gm_pin is the complex pin Gm
    in S, difference current over differential pin voltage, the convention
    of the lnta bench's gm_ms."""
    _finite(gm_pin, v_rf)
    return gm_pin * v_rf


def rf_division(z_out, z_network):
    """Share of the LNTA's Norton current that enters the switched network,
    z_out / (z_out + z_network), the reference paper's Eq. 5 with the tank
    and Cc taken together as the LNTA's output impedance z_out (ohm, at the
    Cc outputs). z_network is the network's RF input impedance (ohm)."""
    _finite(z_out, z_network)
    total = z_out + z_network
    if total == 0:
        raise ModelError("LNTA and network impedances cancel")
    return z_out / total


def network_impedance(r_switch, z_baseband):
    """RF input impedance of an ideal 25% network (ohm): 2 R_sw + (4/pi^2) Z_bb.

    r_switch is one switch's on resistance and z_baseband the differential
    baseband impedance. Both RF nodes pump each baseband node, so this is
    twice the reference paper's single-ended R_SW + (2/pi^2) Z_BB."""
    _finite(r_switch, z_baseband)
    return 2 * r_switch + 4 / math.pi**2 * z_baseband


def paper_conversion_gain(z_tank, z_coupling, r_switch, z_baseband):
    """The reference paper's Eq. 7: baseband current into the TIA over the
    LNTA's current at LO + f, for one side of an ideal 25% mixer.

    z_tank is Z_L (the tank with the parasitic capacitance), z_coupling
    Z_C = 1 / (s Cc), r_switch R_SW and z_baseband Z_BB, all single-ended
    in ohm."""
    total = z_tank + z_coupling + r_switch + 2 / math.pi**2 * z_baseband
    _finite(total)
    if total == 0:
        raise ModelError("impedances cancel")
    return IDEAL_CONVERSION * z_tank / total


def optimum_coupling_reactance(r_parallel, r_switch, r_baseband):
    """The reference paper's Eq. 9: the reactance 1 / (w_LO Cc) (ohm) that
    gives the largest conversion for a tank of parallel resistance
    r_parallel, with resistive R_SW and R_BB, single-ended.

    It takes the tank's resistive part as small against its reactance. The
    exact optimum lies lower (191 against 221 ohm for R_p 440 ohm, R_SW 10
    ohm and R_BB 500 ohm) and reaches the gain of Eq. 8."""
    _finite(r_parallel, r_switch, r_baseband)
    series = r_switch + 2 / math.pi**2 * r_baseband
    if r_parallel <= 0 or series <= 0:
        raise ModelError("resistances must be positive")
    return math.sqrt(r_parallel * series)


def maximum_conversion_gain(r_parallel, r_switch, r_baseband):
    """The reference paper's Eq. 8: the largest conversion gain,
    sqrt(R_p / (R_SW + (2/pi^2) R_BB)) / (sqrt(2) pi), reached when the tank
    is detuned so that Z_L + Z_C is real and Cc follows Eq. 9."""
    reactance = optimum_coupling_reactance(r_parallel, r_switch, r_baseband)
    return reactance / (r_switch + 2 / math.pi**2 * r_baseband) / (math.sqrt(2) * math.pi)


def converted_current(i_switch, conversion=IDEAL_CONVERSION):
    """Baseband current I + jQ (A, DC) of the differential RF current
    i_switch (A phasor at the LO frequency) that enters the network.

    conversion is sqrt(2)/pi for ideal 25% pulses (the reference paper's
    Eq. 7); a measured value is complex and keeps the rotation."""
    _finite(i_switch, conversion)
    return conversion * i_switch


def baseband_division(z_network, z_tia):
    """Share of the network's short-circuit baseband current that enters a
    TIA of input impedance z_tia, z_network / (z_network + z_tia); both
    differential, in ohm, at the same baseband frequency."""
    _finite(z_network, z_tia)
    total = z_network + z_tia
    if total == 0:
        raise ModelError("network and TIA impedances cancel")
    return z_network / total


def short_circuit_current(x_load, v_port, z_network):
    """Baseband current (A, difference) that the network would drive into
    shorted ports, from the current x_load out of it into a load and the
    differential port voltage v_port (V) across that load. z_network in ohm."""
    _finite(x_load, v_port, z_network)
    if z_network == 0:
        raise ModelError("network impedance is zero")
    return x_load + 2 * v_port / z_network


def conversion_transconductance(gm_pin, z_out, z_network, conversion, z_baseband, z_load, z_tia):
    """Gc (S, complex), RF pins to the TIA inputs with the tone at the LO.

    The LNTA's Norton current divides into the network (rf_division), is
    converted with the measured conversion (I + jQ over the RF difference
    current, taken with the network's baseband ports in z_load), and
    divides at baseband between the network's baseband impedance
    z_baseband and the TIA's input impedance z_tia. z_baseband holds the
    I/Q rotation of the network as an imaginary part (DC)."""
    into_load = converted_current(rf_division(z_out, z_network) * gm_pin, conversion)
    short = into_load * (z_baseband + z_load) / z_baseband
    return short * baseband_division(z_baseband, z_tia)


def network_matrix(z_baseband, z_cross):
    """2x2 baseband impedance of the network at one frequency, on [I, Q].

    z_baseband is a channel's own impedance with no current in the other
    channel, z_cross the voltage that a loop current in I raises across Q
    (ohm); the four phases make Q to I the negative of I to Q."""
    _finite(z_baseband, z_cross)
    return np.array([[z_baseband, -z_cross], [z_cross, z_baseband]], dtype=complex)


def tone_current(magnitude, phase_error_deg=0.0, q_gain=1.0, sign=QUADRATURE_SIGN):
    """Short-circuit baseband currents [I, Q] (phasors at f) of a tone at
    LO + f, for a converted magnitude (A), with the Q edges late by
    phase_error_deg degrees of the LO and Q's conversion scaled by q_gain."""
    _finite(magnitude, phase_error_deg, q_gain)
    if sign not in (1, -1):
        raise ModelError("quadrature sign must be +1 or -1")
    late = math.radians(phase_error_deg)
    return np.array([magnitude, magnitude * q_gain * sign * 1j * cmath.exp(1j * sign * late)])


def tia_currents(short, z_baseband, z_cross, z_tia_i, z_tia_q):
    """Currents [I, Q] (A, difference) into the two TIAs, the network's
    short-circuit currents divided between the network and each TIA's own
    input impedance (ohm) at the same baseband frequency."""
    short = np.asarray(short, dtype=complex)
    _finite(short, z_tia_i, z_tia_q)
    if short.shape != (2,):
        raise ModelError("short-circuit currents must be [I, Q]")
    network = network_matrix(z_baseband, z_cross)
    total = network + np.diag([z_tia_i, z_tia_q])
    if abs(np.linalg.det(total)) == 0:
        raise ModelError("network and TIAs are singular")
    return np.linalg.solve(total, network @ short)


def output_voltages(currents, zt_i, zt_q):
    """Differential output voltages [v_I, v_Q] (V) of the TIAs for their
    difference input currents and transimpedances (ohm, output over
    difference current)."""
    currents = np.asarray(currents, dtype=complex)
    _finite(currents, zt_i, zt_q)
    return np.array([zt_i * currents[0], zt_q * currents[1]])


def gain_db(v_out, v_rf):
    """Voltage gain in dB from the differential RF pin amplitude to one
    differential output amplitude."""
    _finite(v_out, v_rf)
    if abs(v_rf) == 0 or abs(v_out) == 0:
        raise ModelError("zero amplitude")
    return 20 * math.log10(abs(v_out) / abs(v_rf))


def imbalance(v_i, v_q, sign=QUADRATURE_SIGN):
    """Gain imbalance (dB, Q over I) and phase imbalance (degrees, Q's lead
    beyond 90 degrees) of the two outputs of a tone above the LO."""
    _finite(v_i, v_q)
    if abs(v_i) == 0 or abs(v_q) == 0:
        raise ModelError("a channel carries no tone")
    ratio = v_q / (sign * 1j * v_i)
    return 20 * math.log10(abs(ratio)), math.degrees(cmath.phase(ratio))


def image_rejection_db(v_i, v_q, sign=QUADRATURE_SIGN):
    """Image rejection (dB) of the I and Q outputs of a tone above the LO:
    the wanted sideband of I + jQ over the image sideband. Infinite for a
    perfect quadrature."""
    _finite(v_i, v_q)
    wanted = abs(v_i - sign * 1j * v_q)
    image = abs(v_i + sign * 1j * v_q)
    if wanted == 0:
        raise ModelError("no wanted sideband")
    if image == 0:
        return math.inf
    return 20 * math.log10(wanted / image)


def image_rejection_from_imbalance(gain_imbalance_db, phase_imbalance_deg):
    """Image rejection (dB) from the gain and phase imbalance,
    (1 + 2 g cos p + g^2) / (1 - 2 g cos p + g^2)."""
    _finite(gain_imbalance_db, phase_imbalance_deg)
    g = 10 ** (gain_imbalance_db / 20)
    cosine = math.cos(math.radians(phase_imbalance_deg))
    below = 1 - 2 * g * cosine + g * g
    if below <= 0:
        return math.inf
    return 10 * math.log10((1 + 2 * g * cosine + g * g) / below)


def noise_figure_db(tia_rows, lnta_total_psd, lnta_source_psd, transimpedance, temperature,
                    duty=noise.DUTY):
    """DSB noise figure (dB) combined as the noise bench does: the LNTA's
    carrier noise through the 25%-duty factor from both sidebands, switch
    channel noise weighted by its duty, and the feedback resistor, op-amp
    and common-mode feedback noise unweighted (nonquad.noise)."""
    return noise.noise_figure_db(tia_rows, lnta_total_psd, lnta_source_psd, transimpedance,
                                 temperature, duty)
