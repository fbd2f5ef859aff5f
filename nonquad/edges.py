"""Edge timing of the four LO phases: crossings, one-hot order, I/Q error,
dead time and overlap."""

import numpy as np

PHASES = ("ip", "qp", "in", "qn")


class EdgeError(ValueError):
    pass


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, by linear interpolation."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _check(time, phases):
    missing = [name for name in PHASES if name not in phases]
    if missing:
        raise EdgeError(f"missing phase(s) {', '.join(missing)}")
    for name in PHASES:
        wave = np.asarray(phases[name])
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise EdgeError(f"phase {name} is garbled")


def onehot_errors(time, phases, level, period, count=16):
    """Number of the last `count` LO periods that are not one-hot in the
    order I+, Q+, I-, Q-.

    The window is the last count + 1 LO periods of the record, and a period
    runs from one rising edge of I+ to the next. It is one-hot when it
    lasts 0.75 to 1.25 LO periods, each phase rises in it exactly once and in
    order, and at the middle of each quarter exactly the right phase is high.
    The overlap of two phases at a hand-over is a transition, measured by
    dead_time_overlap. Periods missing from the window (no I+ edge) count as
    errors.
    """
    time = np.asarray(time)
    _check(time, phases)
    start = time[-1] - (count + 1) * period
    if start < time[0]:
        raise EdgeError("record shorter than the one-hot window")

    # the last `count` whole periods between I+ edges in the window
    anchors = crossings(time, phases["ip"], level)
    anchors = anchors[anchors >= start]
    periods = list(zip(anchors[:-1], anchors[1:]))[-count:]

    rises = {name: crossings(time, phases[name], level) for name in PHASES}

    good = 0
    for begin, end in periods:
        length = end - begin
        if not 0.75 * period <= length <= 1.25 * period:
            continue
        order = []
        for name in PHASES:
            inside = rises[name][(rises[name] >= begin - 1e-15) & (rises[name] < end - 1e-15)]
            if len(inside) != 1:
                break
            order.append(inside[0])
        if len(order) != 4 or np.any(np.diff(order) <= 0):
            continue
        middles = begin + (np.arange(4) + 0.5) * length / 4
        states = np.array([np.interp(middles, time, phases[name]) >= level for name in PHASES])
        if not np.array_equal(states, np.eye(4, dtype=bool)):
            continue
        good += 1
    return max(count - good, 0)


def _edge_table(time, phases, level, start):
    """Rising edges of the four phases, one row a period anchored on I+."""
    ip = crossings(time, phases["ip"], level)
    ip = ip[ip >= start]
    if len(ip) < 3:
        raise EdgeError("fewer than three I+ edges in the window")
    period = float(np.mean(np.diff(ip)))
    edges = {name: crossings(time, phases[name], level) for name in PHASES[1:]}
    rows = []
    for anchor in ip[:-1]:
        row = [anchor]
        for name in PHASES[1:]:
            after = edges[name][(edges[name] > anchor) & (edges[name] <= anchor + period)]
            if len(after) != 1:
                raise EdgeError(f"phase {name} has {len(after)} rising edges in a period")
            row.append(after[0])
        rows.append(row)
    return np.array(rows), period


def iq_error_deg(time, phases, level, start=0.0):
    """Signed I/Q phase error of the rising edges, in degrees of the LO.

    The I phase is the mean of the I+ edge and the I- edge less half a period,
    the Q phase likewise; the error is Q less I less 90 degrees. A record whose
    edges do not follow the order I+, Q+, I-, Q- is refused.
    """
    time = np.asarray(time)
    _check(time, phases)
    table, period = _edge_table(time, phases, level, start)
    delays = table - table[:, :1]
    expected = np.array([0.0, 0.25, 0.5, 0.75]) * period
    if np.any(np.abs(delays - expected) > period / 8):
        raise EdgeError("edges are not in the order I+, Q+, I-, Q-")
    i_phase = (table[:, 0] + table[:, 2] - period / 2) / 2
    q_phase = (table[:, 1] + table[:, 3] - period / 2) / 2
    return float(np.mean(q_phase - i_phase) / period * 360.0 - 90.0)


def dead_time_overlap(time, phases, level, start=0.0):
    """Worst dead time and worst overlap at a hand-over, in seconds.

    At each rising crossing of a phase after start, the gap back to the last
    falling crossing of the phase before it in the order I+, Q+, I-, Q- is a
    dead time when positive (no gate above level) and an overlap when
    negative (two gates above level).
    """
    time = np.asarray(time)
    _check(time, phases)
    dead, overlap, seen = 0.0, 0.0, 0
    for index, name in enumerate(PHASES):
        before = PHASES[index - 1]
        falls = crossings(time, phases[before], level, rising=False)
        rises = crossings(time, phases[name], level)
        if len(rises) < 2 or not len(falls):
            raise EdgeError(f"phases {before} and {name} do not toggle")
        half = float(np.median(np.diff(rises))) / 2
        for rise in rises:
            # a hand-over whose fall may lie outside the record is not judged
            if rise < max(start, time[0]) + half or rise > time[-1] - half:
                continue
            gap = rise - falls[np.argmin(np.abs(falls - rise))]
            dead, overlap = max(dead, gap), max(overlap, -gap)
            seen += 1
    if seen == 0:
        raise EdgeError("no hand-over in the window")
    return dead, overlap


def on_time(time, value, level, start=0.0):
    """Mean time from a rising crossing of level to the next falling one,
    over the pulses that begin after start, in seconds."""
    time, value = np.asarray(time), np.asarray(value)
    if value.shape != time.shape or not np.all(np.isfinite(value)):
        raise EdgeError("waveform is garbled")
    rises = crossings(time, value, level)
    falls = crossings(time, value, level, rising=False)
    widths = []
    for rise in rises[rises >= start]:
        after = falls[falls > rise]
        if len(after):
            widths.append(after[0] - rise)
    if not widths:
        raise EdgeError("no whole pulse above level in the window")
    return float(np.mean(widths))
