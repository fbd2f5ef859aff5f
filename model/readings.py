"""Block figures read from the logs and records of the model's benches.

Every reader fails on a missing figure, a missing column or a value that is
not a finite number, so that the model never runs on a partial input.
"""

import math
import re
from pathlib import Path

import numpy as np

from nonquad.noise import NoiseError, phasor

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
F_LO = 2.14e9


class ReadingError(ValueError):
    pass


def read_figures(text, names):
    """Figures printed as `name = number`, each exactly once, by name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ReadingError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ReadingError(f"{name} = {value!r} is not a number") from None
        if not math.isfinite(number):
            raise ReadingError(f"{name} = {value} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ReadingError(f"missing figure(s) {', '.join(missing)}")
    return found


def read_table(path, scale, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames,
    whose first column is the scale (time or frequency)."""
    path = Path(path)
    if not path.is_file():
        raise ReadingError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ReadingError(f"{path}: too short to be a record")
    header = [name.lower() for name in lines[0].split()]
    if not header or header[0] != scale:
        raise ReadingError(f"{path}: first column is not {scale}")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise ReadingError(f"{path}: missing column(s) {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ReadingError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ReadingError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ReadingError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ReadingError(f"{path}: {scale} does not increase")
    return data[:, 0], {name: data[:, header.index(name.lower())] for name in names}


def level(time, wave, begin, end):
    """DC level of a wave over [begin, end], fitted with a linear drift and
    taken at the middle of the window."""
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 16:
        raise ReadingError(f"too few samples between {begin:.4g} and {end:.4g} s")
    span = time[inside] - (begin + end) / 2
    basis = np.column_stack([np.ones_like(span), span])
    (offset, _), *_ = np.linalg.lstsq(basis, wave[inside], rcond=None)
    return float(offset)


def tone(time, wave, begin, end, frequency=F_LO):
    """Phasor of a tone of known frequency over [begin, end]."""
    try:
        return phasor(time, wave, frequency, begin, end)
    except NoiseError as error:
        raise ReadingError(str(error)) from None


def network_window(time, columns, begin, end, frequency=F_LO):
    """RF phasors and baseband DC levels of the network bench over a window.

    v_pin, v_net: differential voltage at the RF pins and at the network's
    RF input (phasors); i_switch: difference current into the network's RF
    input (phasor); x_load, v_port: I + jQ of the difference currents out of
    the network into its loads and of the differential port voltages (DC)."""
    pins = tone(time, columns["v_pin"], begin, end, frequency)
    network = tone(time, columns["v_net"], begin, end, frequency)
    current = tone(time, columns["i_net_p"] - columns["i_net_n"], begin, end, frequency)
    dc = {name: level(time, columns[name], begin, end)
          for name in ("i_ip", "i_in", "i_qp", "i_qn", "v_ip", "v_in", "v_qp", "v_qn")}
    x_load = complex(dc["i_ip"] - dc["i_in"], dc["i_qp"] - dc["i_qn"])
    v_port = complex(dc["v_ip"] - dc["v_in"], dc["v_qp"] - dc["v_qn"])
    return {"v_pin": pins, "v_net": network, "i_switch": current, "x_load": x_load, "v_port": v_port}


def baseband_impedance(before, after):
    """The network's own and cross baseband impedance (ohm, DC) from the
    change between two windows in which a differential current is injected
    into the I ports only in the second.

    With loop currents i = -x_load / 2 into the network and port voltages v,
    v_I = z i_I - c i_Q and v_Q = c i_I + z i_Q."""
    into = -(after["x_load"] - before["x_load"]) / 2
    volts = after["v_port"] - before["v_port"]
    i_i, i_q = into.real, into.imag
    v_i, v_q = volts.real, volts.imag
    norm = i_i * i_i + i_q * i_q
    if norm == 0:
        raise ReadingError("no injected current reaches the network")
    z = (v_i * i_i + v_q * i_q) / norm
    c = (v_q * i_i - v_i * i_q) / norm
    return z, c, abs(i_q) / abs(i_i)


def settled_after(time, magnitude, reference, start, db):
    """Time after start (s) from which magnitude stays within db of reference."""
    inside = time >= start
    low, high = reference * 10 ** (-db / 20), reference * 10 ** (db / 20)
    outside = np.nonzero(inside & ((magnitude < low) | (magnitude > high)))[0]
    if not len(outside):
        return 0.0
    if outside[-1] == len(time) - 1:
        raise ReadingError("never settles within the record")
    return float(time[outside[-1] + 1] - start)


def period_means(time, wave, period, begin, end):
    """Mean of a wave over each whole period from begin, and the end time of each."""
    count = int(np.floor((end - begin) / period + 1e-9))
    if count < 1:
        raise ReadingError("window shorter than a period")
    ends = begin + period * np.arange(1, count + 1)
    grid = np.linspace(begin, ends[-1], 64 * count + 1)
    values = np.interp(grid, time, wave)
    blocks = values[:-1].reshape(count, 64)
    return ends, blocks.mean(axis=1)


def settle_time(time, wave, start, band=None, share=None, final=None):
    """Time after start (s) from which wave stays within band of its final
    value, or within share of it. The final value is the mean of the last
    5% of the record unless given; a record whose last 20% is not within
    half the band of it has not settled and fails."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if len(time) < 20 or time.shape != wave.shape or not np.all(np.isfinite(wave)):
        raise ReadingError("record too short or garbled")
    if start < time[0] or start >= time[-1]:
        raise ReadingError("start outside the record")
    tail = time >= time[-1] - 0.05 * (time[-1] - time[0])
    if final is None:
        final = float(np.mean(wave[tail]))
    if (band is None) == (share is None):
        raise ReadingError("give a band or a share")
    if share is not None:
        band = share * abs(final)
    if band <= 0:
        raise ReadingError("band must be positive")
    late = time >= time[-1] - 0.2 * (time[-1] - time[0])
    if np.max(np.abs(wave[late] - final)) > band / 2:
        raise ReadingError("the record ends before it settles")
    outside = np.nonzero((time >= start) & (np.abs(wave - final) > band))[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    return float(time[last + 1] - start)


def driver_release(time, drives, vdd, period, window):
    """How long every driver output stays high from the start of the record until the
    end of window (0 when the input buffer gives no such interval), and the I+
    output's mean over window as a share of vdd, which must be that of a pulse."""
    ends, total = period_means(time, sum(drives.values()), period, 0.0, window[1])
    high = np.nonzero(total > 2.5 * vdd)[0]
    release = float(ends[high[-1]] - ends[high[0]] + period) if len(high) else 0.0
    duty = level(time, drives["ip"], *window) / vdd
    if not 0.1 < duty < 0.6:
        raise ReadingError(f"the I+ driver output sits at {duty:.2f} of vdd on average, so it does not pulse")
    return release, duty
