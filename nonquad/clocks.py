"""CK and CKB of the LO input buffer after en_lo is released.

Run by the sign-off tool after the lo_release deck, from the project root,
with the run folder in SIGNOFF_DIR:  python -m nonquad.clocks
"""

import sys

import numpy as np

from nonquad.post import run_folder
from nonquad.records import read_record

RELEASE = 3e-9
STEADY = 2e-9


class ClockError(ValueError):
    pass


def low_intervals(time, ck, ckb, level):
    """Start and end of every interval in which ck and ckb are both below
    level, with the crossings interpolated."""
    time, ck, ckb = (np.asarray(x, dtype=float) for x in (time, ck, ckb))
    if not (time.shape == ck.shape == ckb.shape) or time.size < 2:
        raise ClockError("ck, ckb and time differ in length")
    if not np.all(np.isfinite(ck)) or not np.all(np.isfinite(ckb)):
        raise ClockError("ck or ckb is garbled")
    higher = np.maximum(ck, ckb) - level
    low = higher < 0
    edges = np.nonzero(low[1:] != low[:-1])[0]

    def crossing(index):
        v0, v1 = higher[index], higher[index + 1]
        return time[index] + (time[index + 1] - time[index]) * v0 / (v0 - v1)

    starts = [time[0]] if low[0] else []
    ends = []
    for index in edges:
        (starts if low[index + 1] else ends).append(crossing(index))
    if low[-1]:
        ends.append(time[-1])
    return list(zip(starts, ends))


def longest_low(time, ck, ckb, level, begin, end):
    """Longest interval of both clocks low that overlaps begin to end."""
    lengths = [min(stop, end) - max(start, begin)
               for start, stop in low_intervals(time, ck, ckb, level)
               if stop > begin and start < end]
    return max(lengths, default=0.0)


def main():
    time, columns = read_record(run_folder() / "lo_release.txt", ("vdda", "ck", "ckb"))
    level = float(columns["vdda"][0]) / 2
    if time[0] > RELEASE or time[-1] < RELEASE + 2 * STEADY:
        raise ClockError("record does not cover the release and a steady stretch")
    steady = longest_low(time, columns["ck"], columns["ckb"], level,
                         time[-1] - STEADY, time[-1])
    release = longest_low(time, columns["ck"], columns["ckb"], level,
                          RELEASE, time[-1] - STEADY)
    print(f"both_low_release_ps = {1e12 * release:.6g}")
    print(f"both_low_steady_ps = {1e12 * steady:.6g}")
    print(f"half_supply_v = {level:.6g}")


if __name__ == "__main__":
    if len(sys.argv) != 1:
        raise SystemExit("usage: python -m nonquad.clocks")
    main()
