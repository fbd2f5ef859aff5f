"""Split of the I/Q edge error along the LO chain, by stage.

Each rising edge at a switch gate is traced back through the chain to the edge
that launched it at every tap before: the driver stages, the divider output
and the CK or CKB edge. The I/Q error of the CK and CKB edges is the share of
lo_input, and the share of each later stage is the I/Q error of its own
delays, so the shares add up to the error at the gates exactly.

    python -m nonquad.stages FOLDER                  variance split of the samples
    python -m nonquad.stages --summary FOLDER COUNT LIMIT_DEG
                                                     mean, sigma and 3 sigma of error_deg
"""

import re
import sys
from pathlib import Path

import numpy as np

from nonquad.edges import PHASES, EdgeError, _check, _edge_table, crossings

# stages in chain order, each named by the block that decides its delay
STAGES = ("lo_input", "divider", "driver_1", "driver_2", "driver_3", "driver_4", "gate_coupling")


class StageError(ValueError):
    pass


def trace_edges(time, taps, start):
    """Edge times at every tap for each period and phase.

    taps is a list in chain order of (waves, level, rising), where waves maps
    each phase to its waveform at that tap; the last tap is the switch gate.
    Returns an array of shape (periods, phases, taps) and the period.
    """
    time = np.asarray(time)
    waves, level, rising = taps[-1]
    if not rising:
        raise StageError("the last tap must be judged on rising edges")
    for index, (tap_waves, _, _) in enumerate(taps):
        try:
            _check(time, tap_waves)
        except EdgeError as error:
            raise StageError(f"tap {index}: {error}") from None

    try:
        table, period = _edge_table(time, waves, level, start)
    except EdgeError as error:
        raise StageError(str(error)) from None

    edges = [{name: crossings(time, tap_waves[name], tap_level, tap_rising) for name in PHASES}
             for tap_waves, tap_level, tap_rising in taps[:-1]]
    result = np.empty((len(table), len(PHASES), len(taps)))
    result[:, :, -1] = table
    for row in range(len(table)):
        for column, name in enumerate(PHASES):
            later = table[row, column]
            for tap in range(len(taps) - 2, -1, -1):
                # A gate level above the driver's mid-level can cross first, so a
                # small lead is allowed. A delay over half a period is a lost edge.
                before = edges[tap][name][edges[tap][name] < later + period / 8]
                if not len(before) or later - before[-1] > period / 2:
                    raise StageError(f"no edge of phase {name} at tap {tap} within half a period "
                                     f"before {later:.4e} s")
                later = before[-1]
                result[row, column, tap] = later
    return result, period


def stage_shares(edges, period):
    """I/Q error in degrees that each stage adds, from trace_edges.

    The first entry is the error of the first tap's own edges, and entry k
    the error of the delays from tap k - 1 to tap k. They add up to the
    error of the last tap as iq_error_deg defines it.
    """
    ip, qp, i_n, qn = (PHASES.index(name) for name in ("ip", "qp", "in", "qn"))

    def error(times):
        return np.mean(times[:, qp] + times[:, qn] - times[:, ip] - times[:, i_n]) / 2 / period * 360

    shares = [error(edges[:, :, 0]) - 90.0]
    for tap in range(1, edges.shape[2]):
        shares.append(error(edges[:, :, tap] - edges[:, :, tap - 1]))
    return [float(share) for share in shares]


def variance_split(samples):
    """Sigma of each stage's share and its part of the total variance.

    samples is a list of dicts from stage name to degrees. The part of stage k
    is cov(share_k, total) / var(total), so the parts add up to 1 and a stage
    that cancels another gets a negative part.
    """
    if len(samples) < 3:
        raise StageError(f"{len(samples)} samples, at least 3 are needed")
    names = list(samples[0])
    for sample in samples:
        if list(sample) != names:
            raise StageError("samples do not name the same stages")
    values = np.array([[sample[name] for name in names] for sample in samples])
    if not np.all(np.isfinite(values)):
        raise StageError("a share is not finite")
    total = values.sum(axis=1)
    variance = np.var(total, ddof=1)
    if variance <= 0:
        raise StageError("every sample has the same total")
    rows = []
    for index, name in enumerate(names):
        covariance = np.cov(values[:, index], total, ddof=1)[0, 1]
        rows.append((name, float(np.mean(values[:, index])), float(np.std(values[:, index], ddof=1)),
                     float(covariance / variance)))
    return rows, float(np.mean(total)), float(np.sqrt(variance))


def read_figures(path):
    """The `name = number` figures of a post log."""
    path = Path(path)
    if not path.is_file():
        raise StageError(f"{path}: no such log")
    figures = {}
    for line in path.read_text().splitlines():
        name, separator, value = line.partition(" = ")
        # a traceback of a failed run holds other lines with " = "
        if not separator or not re.fullmatch(r"[a-z_][a-z0-9_]*", name):
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise StageError(f"{path}: unreadable figure {line!r}") from None
    return figures


def read_samples(folder, check_total=True):
    """Stage shares of every sample run folder (NAME_sample_SEED) in folder.

    A folder whose log lacks a share fails, and so does one whose shares do
    not add up to its error_deg within the printed precision.
    """
    folders = sorted(Path(folder).glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise StageError(f"{folder}: no sample folders")
    samples = []
    for run in folders:
        figures = read_figures(run / "post.log")
        missing = [name for name in STAGES if f"stage_{name}_deg" not in figures]
        if missing or "error_deg" not in figures:
            raise StageError(f"{run}: no figure for {', '.join(missing) or 'error_deg'}")
        sample = {name: figures[f"stage_{name}_deg"] for name in STAGES}
        if check_total and abs(sum(sample.values()) - figures["error_deg"]) > 1e-3:
            raise StageError(f"{run}: shares add up to {sum(sample.values()):.5f}, "
                             f"error_deg is {figures['error_deg']:.5f}")
        samples.append(sample)
    return samples


def error_summary(folder, count):
    """Mean, sigma and count of error_deg over the sample folders in folder.

    A sample whose run printed no error_deg is a failure, and so is each of
    the count samples that has no folder at all.
    """
    values, failed = [], 0
    for run in Path(folder).glob("*_sample_*"):
        figures = read_figures(run / "post.log") if (run / "post.log").is_file() else {}
        if "error_deg" in figures:
            values.append(figures["error_deg"])
        else:
            failed += 1
    failed += max(count - len(values) - failed, 0)
    if len(values) < 3:
        raise StageError(f"{folder}: {len(values)} samples with a figure, {failed} failed")
    return len(values), failed, float(np.mean(values)), float(np.std(values, ddof=1))


def main(arguments):
    if len(arguments) == 4 and arguments[0] == "--summary":
        done, failed, mean, sigma = error_summary(arguments[1], int(arguments[2]))
        limit = float(arguments[3])
        met = failed == 0 and abs(mean) + 3 * sigma <= limit
        print(f"samples={done} failed={failed} mean_deg={mean:.4f} sigma_deg={sigma:.4f} "
              f"low_3sigma_deg={mean - 3 * sigma:.4f} high_3sigma_deg={mean + 3 * sigma:.4f} "
              f"limit_deg={limit:g} verdict={'met' if met else 'missed'}")
        return
    if len(arguments) != 1:
        raise SystemExit("usage: python -m nonquad.stages FOLDER | --summary FOLDER COUNT LIMIT_DEG")
    samples = read_samples(arguments[0])
    rows, mean, sigma = variance_split(samples)
    print(f"{'stage':14s} {'mean deg':>9s} {'sigma deg':>10s} {'share':>7s}")
    for name, stage_mean, stage_sigma, share in rows:
        print(f"{name:14s} {stage_mean:9.3f} {stage_sigma:10.3f} {100 * share:6.1f}%")
    print(f"{'total':14s} {mean:9.3f} {sigma:10.3f}  3 sigma {mean - 3 * sigma:+.3f} to "
          f"{mean + 3 * sigma:+.3f} deg, {len(samples)} samples")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except StageError as error:
        raise SystemExit(f"error: {error}") from None
