"""Time of each bench in the last sign-off runs, from the ngspice logs.

Every deck ends with `rusage time`, which prints the analysis time of its
single-thread run, and a command bench prints the same line for each ngspice
run that it makes. Runs are summed over corners and samples.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

PATTERN = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")
COMMAND_CPU = re.compile(r"^cpu_\w+_s = ([0-9.eE+-]+)$", re.MULTILINE)


def run_seconds(folder):
    """Analysis time of one run folder: the deck's own log, else the times that
    a command bench printed, from ngspice's line or its own cpu_NAME_s figures."""
    deck = folder / "run.log"
    if deck.is_file():
        found = PATTERN.findall(deck.read_text(errors="replace"))
        if found:
            return float(found[-1])
    command = folder / "command.log"
    if command.is_file():
        text = command.read_text(errors="replace")
        found = PATTERN.findall(text) or COMMAND_CPU.findall(text)
        if found:
            return sum(float(value) for value in found)
    return None


def bench_times(root):
    totals = defaultdict(lambda: [0.0, 0, 0])
    folders = {log.parent for name in ("run.log", "command.log")
               for log in Path(root).glob(f"*/spec/*/*/{name}")}
    for folder in sorted(folders):
        configuration, bench = folder.parts[-4], folder.parts[-2]
        if ".sim." in configuration:
            continue
        entry = totals[(configuration, bench)]
        seconds = run_seconds(folder)
        entry[2] += 1
        if seconds is not None:
            entry[0] += seconds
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
