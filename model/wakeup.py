"""Wake-up time from the sequencer's slots and each block's start-up.

Times are in seconds from the release of pd. The sequencer raises en_bias
SYNC_STAGES clock cycles after the release at the latest (the release may
come just after an edge), then en_tia, en_lnta and en_lo after slots of
BIAS_CYCLES, TIA_CYCLES and LNTA_CYCLES cycles of the 26 MHz clock.
"""

import math
from pathlib import Path

import numpy as np
from scipy import signal

from nonquad.sequencer import SequencerError, read_slots

CLOCK_HZ = 26e6

# start-up of each block from its own enable, with what it needs already up
STARTUPS = ("bias", "tia", "lnta_dc", "lnta", "gate_bias", "gate_kick", "lo")


class WakeUpError(ValueError):
    pass


def sequencer_slots(path):
    """Synchroniser stages and slot lengths in cycles from the RTL's
    `localparam int NAME = N;` lines. A missing file or name fails."""
    path = Path(path)
    if not path.is_file():
        raise WakeUpError(f"{path}: no such file")
    try:
        return read_slots(path.read_text())
    except SequencerError as error:
        raise WakeUpError(f"{path}: {error}") from None


def enable_times(slots, clock_hz=CLOCK_HZ):
    """Latest rise of each enable after the release of pd (s)."""
    if clock_hz <= 0:
        raise WakeUpError("clock frequency must be positive")
    cycle = 1 / clock_hz
    en_bias = slots["SYNC_STAGES"] * cycle
    en_tia = en_bias + slots["BIAS_CYCLES"] * cycle
    en_lnta = en_tia + slots["TIA_CYCLES"] * cycle
    en_lo = en_lnta + slots["LNTA_CYCLES"] * cycle
    return {"en_bias": en_bias, "en_tia": en_tia, "en_lnta": en_lnta, "en_lo": en_lo,
            "ready": en_lo + slots["READY_CYCLES"] * cycle}


def ready_times(enables, startup):
    """Time at which each block is up (s). A block starts at its own enable
    or when the block that it needs is up, whichever is later, so a block
    that overruns its slot delays those that follow.

    startup (s): bias from en_bias; tia from en_tia with the bias up;
    lnta_dc, the LNTA's gate bias and DC blocks, from en_bias, whose
    replica runs with the bias; lnta from en_lnta with the DC blocks
    charged; gate_bias, the switch gate bias through Rb and Cg, from
    en_bias; gate_kick, the gate bias back within its bound after the LO
    chain starts; lo, the LO chain and network converting, from en_lo."""
    missing = [name for name in STARTUPS if name not in startup]
    if missing:
        raise WakeUpError(f"no start-up time for {', '.join(missing)}")
    negative = [name for name in STARTUPS if not startup[name] >= 0]
    if negative:
        raise WakeUpError(f"start-up time not a positive number: {', '.join(negative)}")
    bias = enables["en_bias"] + startup["bias"]
    tia = max(enables["en_tia"], bias) + startup["tia"]
    lnta = max(max(enables["en_lnta"], bias) + startup["lnta"],
               enables["en_bias"] + startup["lnta_dc"])
    gate = enables["en_bias"] + startup["gate_bias"]
    lo_start = max(enables["en_lo"], gate)
    lo = lo_start + max(startup["lo"], startup["gate_kick"])
    return {"bias": bias, "tia": tia, "lnta": lnta, "gate_bias": gate, "lo": lo,
            "signal": max(tia, lnta, lo)}


ORDERS = ((1, 0), (2, 0), (2, 1), (3, 0), (3, 1), (4, 1), (4, 2))


def fit_order(frequency, response, poles, zeros, iterations=12):
    """Rational fit b(s) / a(s) of one order to a response against
    frequency (Hz), by linearised least squares reweighted as Sanathanan
    and Koerner. Returns (b, a) in descending powers of s with a[0] = 1 and
    the worst error over the points relative to the largest response, the
    measure that bounds the error of a step response."""
    scale = 2 * np.pi * float(np.max(frequency))
    s = 2j * np.pi * frequency / scale
    weight = np.ones_like(s)
    for _ in range(iterations):
        # response * (1 + a1 s + ... ) = b0 + b1 s + ..., in ascending powers
        columns = [-(response * s**k) for k in range(1, poles + 1)] + [s**k for k in range(zeros + 1)]
        matrix = np.column_stack(columns) / weight[:, None]
        rows = np.vstack([matrix.real, matrix.imag])
        target = np.concatenate([(response / weight).real, (response / weight).imag])
        solution, *_ = np.linalg.lstsq(rows, target, rcond=None)
        a = np.concatenate([[1.0], solution[:poles]])
        b = solution[poles:]
        weight = np.polyval(a[::-1], s)
    fitted = np.polyval(b[::-1], s) / np.polyval(a[::-1], s)
    error = float(np.max(np.abs(fitted - response)) / np.max(np.abs(response)))
    a_s = np.array([a[k] / scale**k for k in range(poles + 1)])[::-1]
    b_s = np.array([b[k] / scale**k for k in range(zeros + 1)])[::-1]
    return b_s / a_s[0], a_s / a_s[0], error


def fit_response(frequency, response, tolerance=0.01):
    """The lowest-order stable rational fit of a measured response against
    frequency (Hz) within tolerance (of the largest response), else the
    closest stable one. Returns (b, a, worst error)."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or len(frequency) < 8:
        raise WakeUpError("too few points to fit the response")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise WakeUpError("response holds a value that is not a number")
    best = None
    for poles, zeros in ORDERS:
        b, a, error = fit_order(frequency, response, poles, zeros)
        if not np.all(np.isfinite(a)) or np.any(np.roots(a).real >= 0):
            continue
        if best is None or error < best[2]:
            best = (b, a, error)
        if error <= tolerance:
            return b, a, error
    if best is None:
        raise WakeUpError("no stable fit of the response")
    return best


def envelope(b, a, tone_hz, times):
    """Envelope of a tone of tone_hz switched on at time zero at the input
    of b(s) / a(s), as the I/Q envelope of two equal channels driven in
    quadrature: |y_cos + j y_sin| at each of times (s, from zero)."""
    times = np.asarray(times, dtype=float)
    if len(times) < 2 or times[0] != 0 or np.any(np.diff(times) <= 0):
        raise WakeUpError("times must start at zero and increase")
    system = signal.lti(b, a)
    angle = 2 * np.pi * tone_hz * times
    _, cosine, _ = signal.lsim(system, np.cos(angle), times)
    _, sine, _ = signal.lsim(system, np.sin(angle), times)
    return np.abs(cosine + 1j * sine)


def settling_time(times, values, settled, db=1.0):
    """Last time (s) at which values lie outside settled +- db, or 0 if they
    never do. A record that ends outside the band fails."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if settled <= 0 or not np.all(np.isfinite(values)):
        raise WakeUpError("settled level must be positive and the record finite")
    low, high = settled * 10 ** (-db / 20), settled * 10 ** (db / 20)
    outside = np.nonzero((values < low) | (values > high))[0]
    if not len(outside):
        return 0.0
    if outside[-1] == len(values) - 1:
        raise WakeUpError("the record ends before the envelope settles")
    last = outside[-1]
    # crossing into the band between the last sample outside and the next one
    edge = low if values[last] < low else high
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]))


def envelope_settling(frequency, response, tone_hz, db=1.0, span=3e-6, points=30001):
    """Time (s) for the I/Q envelope of a tone of tone_hz, switched on at the
    input of the measured baseband response, to stay within db of its
    settled level, and the fit's worst error against the largest response."""
    b, a, error = fit_response(frequency, response)
    times = np.linspace(0, span, points)
    level = envelope(b, a, tone_hz, times)
    settled = abs(np.polyval(b, 2j * np.pi * tone_hz) / np.polyval(a, 2j * np.pi * tone_hz))
    return settling_time(times, level, settled, db), error


def wake_up(slots, startup, frequency, response, tone_hz, clock_hz=CLOCK_HZ, db=1.0):
    """Wake-up time (s) from the release of pd until the I/Q envelope of a
    tone at LO + tone_hz is within db of settled, with its parts."""
    enables = enable_times(slots, clock_hz)
    ready = ready_times(enables, startup)
    settle, error = envelope_settling(frequency, response, tone_hz, db)
    if not math.isfinite(settle):
        raise WakeUpError("envelope settling is not a number")
    return ready["signal"] + settle, {**enables, **{f"ready_{k}": v for k, v in ready.items()},
                                       "envelope": settle, "fit_error": error}
