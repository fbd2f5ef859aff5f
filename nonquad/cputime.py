"""Time of each bench in the last sign-off runs, from the ngspice logs.

Every deck ends with `rusage time`, which prints the analysis time of its
single-thread run. Runs are summed over corners and samples.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

PATTERN = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def bench_times(root):
    totals = defaultdict(lambda: [0.0, 0, 0])
    for log in sorted(Path(root).glob("*/spec/*/*/run.log")):
        configuration, bench = log.parts[-5], log.parts[-3]
        if ".sim." in configuration:
            continue
        entry = totals[(configuration, bench)]
        found = PATTERN.findall(log.read_text(errors="replace"))
        entry[2] += 1
        if found:
            entry[0] += float(found[-1])
            entry[1] += 1
    return totals


def main(root):
    totals = bench_times(root)
    if not totals:
        print(f"no sign-off runs under {root}")
        return 1
    print(f"{'configuration':<16}{'bench':<16}{'runs':>6}{'seconds':>10}")
    grand = 0.0
    for (configuration, bench), (seconds, timed, runs) in sorted(totals.items()):
        note = "" if timed == runs else f"  ({runs - timed} runs without a time)"
        print(f"{configuration:<16}{bench:<16}{runs:>6}{seconds:>10.0f}{note}")
        grand += seconds
    print(f"{'total':<32}{'':>6}{grand:>10.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
