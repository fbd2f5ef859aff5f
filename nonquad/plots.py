"""Plots for the documents, from the records of a sign-off run.

python -m nonquad.plots RUN_FOLDER OUTPUT_FOLDER, where RUN_FOLDER holds the
frontend bench's record at tt (frontend.txt).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from nonquad.edges import PHASES  # noqa: E402
from nonquad.records import read_record  # noqa: E402

LABELS = {"ip": "I+", "qp": "Q+", "in": "I-", "qn": "Q-"}


def lo_phases(record, output):
    names = [f"div_{name}" for name in PHASES] + [f"gate_{name}" for name in PHASES]
    time, columns = read_record(record, names)
    late = time >= time[-1] - 1.5e-9
    shown = (time[late] - time[late][0]) * 1e12

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    for name in PHASES:
        top.plot(shown, columns[f"div_{name}"][late], label=LABELS[name])
        bottom.plot(shown, columns[f"gate_{name}"][late], label=LABELS[name])
    top.set_ylabel("divider out (V)")
    bottom.set_ylabel("switch gate (V)")
    bottom.set_xlabel("time (ps)")
    top.legend(ncol=4, loc="upper right", fontsize="small")
    top.set_title("LO phases at tt, 2140 MHz (schematic, divider and switch quad extracted)", fontsize="medium")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python -m nonquad.plots RUN_FOLDER OUTPUT_FOLDER")
    folder, target = Path(sys.argv[1]), Path(sys.argv[2])
    target.mkdir(parents=True, exist_ok=True)
    lo_phases(folder / "frontend.txt", target / "lo_phases_tt.png")
