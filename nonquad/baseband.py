"""Conversion transconductance from the RF pin voltage and the four TIA input
currents.

Gc is the magnitude of (i_Ip - i_In) + j (i_Qp - i_Qn) at the baseband
frequency over the amplitude of v(rf_p) - v(rf_n) at the RF frequency. With
the tone at the LO frequency both currents are DC, so Gc does not depend on
the RF-to-LO phase.
"""

import numpy as np

CHANNELS = ("i_ip", "i_in", "i_qp", "i_qn")


class FitError(ValueError):
    pass


def _uniform(time, begin, end, columns, cycles_of):
    """Resample onto a uniform grid covering a whole number of periods of
    the frequency cycles_of, ending at end."""
    if begin < time[0] or end > time[-1] or end <= begin:
        raise FitError("window outside the record")
    span = end - begin
    if cycles_of > 0:
        cycles = np.floor(span * cycles_of)
        if cycles < 1:
            raise FitError("window shorter than one period")
        span = cycles / cycles_of
    step = min(np.min(np.diff(time)), span / 2000)
    count = int(round(span / step))
    grid = end - span + np.arange(count) * span / count
    return grid, {name: np.interp(grid, time, wave) for name, wave in columns.items()}


def _amplitude(grid, wave, frequency):
    """Amplitude of the tone at frequency, by a least-squares fit with an
    offset, so the window need not hold whole periods of it."""
    angle = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(grid)])
    (a, b, _), *_ = np.linalg.lstsq(basis, wave, rcond=None)
    return float(np.hypot(a, b))


def conversion_gm(time, v_rf_p, v_rf_n, currents, f_rf, f_bb, begin, end):
    """Gc in siemens over [begin, end], and the image ratio.

    currents holds i_ip, i_in, i_qp, i_qn, each the current into a TIA input.
    For f_bb above zero the wanted sideband must carry more than the image,
    otherwise I and Q are swapped and the fit is refused. With the LO order
    I+, Q+, I-, Q-, a tone above the LO turns I + jQ backwards (Q leads I).
    """
    time = np.asarray(time)
    missing = [name for name in CHANNELS if name not in currents]
    if missing:
        raise FitError(f"missing channel(s) {', '.join(missing)}")
    columns = {"rf": np.asarray(v_rf_p) - np.asarray(v_rf_n)}
    columns.update({name: np.asarray(currents[name]) for name in CHANNELS})
    for name, wave in columns.items():
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise FitError(f"channel {name} is garbled")

    # whole periods of the slower of the two tones
    slow = f_bb if f_bb > 0 else f_rf
    grid, waves = _uniform(time, begin, end, columns, slow)
    amplitude = _amplitude(grid, waves["rf"], f_rf)
    if amplitude == 0:
        raise FitError("no RF tone at the pins")

    in_phase = waves["i_ip"] - waves["i_in"]
    quadrature = waves["i_qp"] - waves["i_qn"]
    complex_bb = in_phase + 1j * quadrature
    if f_bb == 0:
        wanted, image = complex(np.mean(complex_bb)), 0.0
    else:
        wanted = complex(np.mean(complex_bb * np.exp(2j * np.pi * f_bb * grid)))
        image = complex(np.mean(complex_bb * np.exp(-2j * np.pi * f_bb * grid)))
        if abs(image) >= abs(wanted):
            raise FitError("image sideband dominates: I and Q swapped")
    return abs(wanted) / amplitude, abs(image) / max(abs(wanted), 1e-30)


def mean_power(time, current, volts, begin, end):
    """Mean supply power over [begin, end] in watts, current drawn from the
    supply taken as positive."""
    grid, waves = _uniform(np.asarray(time), begin, end, {"i": np.asarray(current)}, 0)
    return float(volts * np.mean(waves["i"]))


def window_disagreement(first, second):
    """Largest relative gap between matching figures of two windows."""
    gaps = [abs(a - b) / max(abs(a), abs(b), 1e-30) for a, b in zip(first, second)]
    return max(gaps)


def phasor(time, wave, frequency, begin, end):
    """Complex amplitude P of the tone at frequency over [begin, end], so that
    the wave is Re{P exp(j 2 pi f t)} plus an offset, fitted over whole periods."""
    time = np.asarray(time)
    wave = np.asarray(wave)
    if wave.shape != time.shape or not np.all(np.isfinite(wave)):
        raise FitError("wave is garbled")
    grid, waves = _uniform(time, begin, end, {"wave": wave}, frequency)
    angle = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(grid)])
    (a, b, _), *_ = np.linalg.lstsq(basis, waves["wave"], rcond=None)
    return complex(a, -b)


def iq_balance(in_phase, quadrature):
    """Gain imbalance in dB (Q over I), phase error in degrees and image
    rejection in dB of a wanted tone above the LO, from the complex amplitudes
    of the I and Q outputs. With the LO order I+, Q+, I-, Q-, Q leads I by 90
    degrees above the LO; Q lagging I means the channels are swapped, and is
    refused."""
    if in_phase == 0 or quadrature == 0:
        raise FitError("no tone on I or on Q")
    ratio = quadrature / (1j * in_phase)
    if ratio.real <= 0:
        raise FitError("Q lags I: I and Q swapped")
    wanted = abs(in_phase - 1j * quadrature)
    image = abs(in_phase + 1j * quadrature)
    return (float(20 * np.log10(abs(ratio))), float(np.degrees(np.angle(ratio))),
            float(20 * np.log10(wanted / max(image, 1e-300))))
