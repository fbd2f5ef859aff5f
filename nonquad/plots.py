"""Plots for the documents, from the records of a sign-off run.

python -m nonquad.plots RUN_FOLDER OUTPUT_FOLDER [--records runs] [--only NAME ...]

RUN_FOLDER is a sign-off run's output folder (build/signoff/nonquad for a
whole run), and --records the folder of the make targets' records.
"""

import argparse
import math
import re
import sys
import textwrap
from pathlib import Path

import matplotlib
import matplotlib.ticker
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from nonquad.datasheet import (ROOT, DatasheetError, corner_folders, log_figures,  # noqa: E402
                               read_config, spice_source)
from nonquad.edges import PHASES  # noqa: E402
from nonquad.records import RecordError, read_record  # noqa: E402

CONFIG = "signoff/nonquad.toml"
SIZE = (8.0, 5.25)
DPI = 80
LABELS = {"ip": "I+", "qp": "Q+", "in": "I-", "qn": "Q-"}
F_LO_MHZ = 2140
F_TONE = 2e6
# the model's curve stops where the TIA record still holds several points a decade
F_HIGHEST = 40e6

SUMMARY = re.compile(r"^(\w+) ([^:]+): (.+)$")
SOURCE = re.compile(r", ((?:schematic|extracted|model)[^,]*), written by ")
NOISE_PARTS = (("LNTA", ("f_lnta",)), ("switches", ("f_switch",)), ("feedback resistors", ("f_resistor",)),
               ("op-amps", ("f_opamp1", "f_opamp2")), ("CMFB and bias", ("f_cmfb", "f_bias")))


class PlotError(ValueError):
    pass


# readers

def read_summary(path):
    """Source and figures of a make target's record, whose lines are the
    summaries that `signoff sim` prints ("BENCH POINT: name=value, ...").

    The source is the header's clause that names the schematic, the
    extraction or the model. Comments, blank lines, row verdicts and the
    closing line of `signoff sim` are allowed; any other line fails, and so
    does a record with no summary line or no source. Values stay text until
    a plot asks for them (number)."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such record")
    source, summaries = None, {}
    for index, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("#"):
            match = SOURCE.search(line)
            if match and source is None:
                source = match.group(1)
            continue
        if not line.strip() or line.startswith("row ") or line.startswith("Not a sign-off."):
            continue
        match = SUMMARY.match(line)
        if not match:
            raise PlotError(f"{path}:{index}: unreadable line")
        bench, point, body = match.groups()
        figures = {}
        for item in re.split(r",?\s+", body.strip()):
            name, separator, value = item.partition("=")
            if not separator or not re.fullmatch(r"[a-z_][a-z0-9_]*", name) or not value:
                raise PlotError(f"{path}:{index}: unreadable figure {item!r}")
            figures[name] = value
        if (bench, point) in summaries:
            raise PlotError(f"{path}:{index}: {bench} {point} appears twice")
        summaries[(bench, point)] = figures
    if not summaries:
        raise PlotError(f"{path}: no summary line")
    if source is None:
        raise PlotError(f"{path}: the header names no schematic, extraction or model")
    return source, summaries


def number(figures, name, where):
    """A figure of a summary as a finite float."""
    if name not in figures:
        raise PlotError(f"{where}: no figure {name}")
    try:
        value = float(figures[name])
    except ValueError:
        raise PlotError(f"{where}: {name}={figures[name]} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {name} is not finite")
    return value


def point_conditions(point):
    """Corner and conditions of a point such as "tt vgate=0.45"."""
    corner, *rest = point.split()
    conditions = {}
    for item in rest:
        name, separator, value = item.partition("=")
        if not separator:
            raise PlotError(f"unreadable point {point!r}")
        try:
            conditions[name] = float(value)
        except ValueError:
            raise PlotError(f"point {point!r}: {name} is not a number") from None
    return corner, conditions


def lo_plus_2mhz_points(records):
    """Gain at LO + 2 MHz on transistors by corner, from the records
    lo_plus_2mhz_CORNER.txt, with their source."""
    paths = sorted(Path(records).glob("lo_plus_2mhz_*.txt"))
    if not paths:
        raise PlotError(f"{records}: no record lo_plus_2mhz_*.txt")
    points, sources = {}, set()
    for path in paths:
        corner = path.stem[len("lo_plus_2mhz_"):]
        source, summaries = read_summary(path)
        found = [figures for (bench, point), figures in summaries.items()
                 if bench == "lo_plus_2mhz" and point == corner]
        if len(found) != 1:
            raise PlotError(f"{path}: no line lo_plus_2mhz {corner}")
        points[corner] = number(found[0], "gain_db", path)
        sources.add(source)
    if len(sources) != 1:
        raise PlotError(f"{records}: the lo_plus_2mhz records name different sources")
    return points, sources.pop()


def model_curve(folder, frequencies=None):
    """The model's gain from the RF pins to the differential I output
    against baseband frequency at one corner, from the figures that the
    model bench printed and its TIA record in that run folder.

    The baseband part is the model's own (model.bench.baseband_response on
    the TIA's impedances and the network's baseband impedance), and its
    level is set by the printed gain_db at 2 MHz, so the RF part is held at
    its LO + 2 MHz value. The printed gain at 20 MHz must fall on the curve."""
    try:
        from model.bench import F_BASEBAND, F_WIDE, baseband_response, tia_figures
    except ImportError as error:
        raise PlotError(f"the model package can't be read: {error}") from None

    folder = Path(folder)
    figures = log_figures(folder / "command.log", ("gain_db", "gain_20mhz_db", "zbb_ohm", "zbb_cross_ohm"))
    gain, gain_wide, z_baseband, z_cross = figures.values()
    tia_log = folder / "tia" / "run.log"
    if not tia_log.is_file():
        raise PlotError(f"{tia_log}: no such log")
    try:
        table = tia_figures(folder / "tia", tia_log.read_text())
        grid = table["frequency"]
        if frequencies is None:
            frequencies = grid[grid <= F_HIGHEST]
        network = {"z_baseband": z_baseband, "z_cross": z_cross}
        response = np.abs(baseband_response(table, network, 1.0, [F_BASEBAND, F_WIDE, *frequencies]))
    except (ValueError, RuntimeError) as error:
        raise PlotError(f"{folder / 'tia'}: {error}") from None
    curve = gain + 20 * np.log10(response / response[0])
    if abs(curve[1] - gain_wide) > 0.01:
        raise PlotError(f"{folder}: the curve reads {curve[1]:.3f} dB at 20 MHz against "
                        f"gain_20mhz_db = {gain_wide:.3f}")
    return np.asarray(frequencies), curve[2:]


def sample_errors(run, bench="iq_phase", figure="error_deg"):
    """The figure of every mismatch sample of a bench, by corner."""
    base = Path(run) / "spec" / bench
    folders = sorted(base.glob("*_sample_*")) if base.is_dir() else []
    if not folders:
        raise PlotError(f"{base}: no sample folders")
    samples = {}
    for folder in folders:
        corner, _, seed = folder.name.rpartition("_sample_")
        if not seed.isdigit():
            raise PlotError(f"{folder}: not a sample folder")
        samples.setdefault(corner, []).append(log_figures(folder / "post.log", (figure,))[figure])
    return samples


def summary_200(path):
    """Corner, count, mean and 3 sigma bounds of a record of make iq-phase-200."""
    source, summaries = read_summary(path)
    if len(summaries) != 1:
        raise PlotError(f"{path}: {len(summaries)} summary lines, expected one")
    (bench, corner), figures = next(iter(summaries.items()))
    if bench != "iq_phase_200":
        raise PlotError(f"{path}: the summary is of {bench}, not iq_phase_200")
    count, failed, mean, sigma, low, high = [
        number(figures, name, path)
        for name in ("samples", "failed", "mean_deg", "sigma_deg", "low_3sigma_deg", "high_3sigma_deg")]
    if abs(low - (mean - 3 * sigma)) > 2e-3 or abs(high - (mean + 3 * sigma)) > 2e-3:
        raise PlotError(f"{path}: the 3 sigma bounds do not follow from the mean and sigma")
    return {"corner": corner, "samples": int(count), "failed": int(failed), "mean": mean,
            "low": low, "high": high, "source": source}


def row(config, name):
    _, rows = read_config(ROOT / config)
    if name not in rows:
        raise PlotError(f"{config}: no row {name}")
    return rows[name]


def corners_of(config):
    corners, _ = read_config(ROOT / config)
    return corners


# plots

def new_figure(*arguments, **options):
    return plt.subplots(*arguments, figsize=SIZE, **options)


def title(axes, text, width=80):
    lines = [textwrap.fill(line, width) for line in text.split("\n")]
    axes.set_title("\n".join(lines), fontsize="medium")


def save(figure_handle, output):
    figure_handle.tight_layout()
    figure_handle.savefig(output, dpi=DPI)
    plt.close(figure_handle)


def gain_corners(run, records, config, output):
    corners = corners_of(config)
    curves = []
    for corner, folder in corner_folders(run, "model", corners):
        frequency, gain = model_curve(folder)
        curves.append((corner, frequency, gain, spice_source(folder)))
    points, point_source = lo_plus_2mhz_points(records)
    unknown = [corner for corner in points if corner not in corners]
    if unknown:
        raise PlotError(f"{records}: lo_plus_2mhz_{unknown[0]}.txt names no corner of {config}")
    sources = {source for *_, source in curves}
    if len(sources) != 1:
        raise PlotError(f"{run}: the model's block testbenches ran on different netlists")
    limit = row(config, "conversion_gain")["min"]

    handle, axes = new_figure()
    colours = {}
    for corner, frequency, gain, _ in curves:
        line, = axes.semilogx(frequency / 1e6, gain, label=f"{corner}, model")
        colours[corner] = line.get_color()
    for corner, gain in points.items():
        axes.semilogx([F_TONE / 1e6], [gain], "o", color=colours.get(corner, "black"),
                      markerfacecolor="none", markersize=9, label=f"{corner}, whole circuit")
    if limit is not None:
        axes.axhline(limit, color="grey", linestyle="--", linewidth=1, label="specification's minimum")
    axes.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.set_xlabel("baseband frequency (MHz)")
    axes.set_ylabel("gain, RF pins to I output (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize="small", ncol=2)
    title(axes, f"Conversion gain, LO {F_LO_MHZ} MHz: model from block testbenches "
                f"({sources.pop()}), points at LO + 2 MHz from the whole circuit ({point_source})")
    save(handle, output)


def noise_corners(run, records, config, output):
    bars = []
    for corner, folder in corner_folders(run, "noise", corners_of(config)):
        log = folder / "post.log"
        names = [name for _, group in NOISE_PARTS for name in group]
        figures = log_figures(log, ("nf_db", "noise_factor", *names))
        nf_db, factor = figures["nf_db"], figures["noise_factor"]
        parts = [sum(figures[name] for name in group) for _, group in NOISE_PARTS]
        if abs(1 + sum(parts) - factor) > 2e-3 * factor or abs(10 * math.log10(factor) - nf_db) > 0.01:
            raise PlotError(f"{log}: the noise factor's parts do not add up to nf_db")
        bars.append((corner, nf_db, parts, spice_source(folder)))
    sources = {source for *_, source in bars}
    if len(sources) != 1:
        raise PlotError(f"{run}: the noise testbench ran on different netlists")
    limit = row(config, "noise_figure")["max"]

    handle, axes = new_figure()
    positions = np.arange(len(bars))
    bottom = np.ones(len(bars))
    axes.bar(positions, bottom, width=0.6, color="lightgrey", label="source")
    for index, (label, _) in enumerate(NOISE_PARTS):
        heights = np.array([parts[index] for _, _, parts, _ in bars])
        axes.bar(positions, heights, width=0.6, bottom=bottom, label=label)
        bottom += heights
    for position, (_, nf_db, _, _), top in zip(positions, bars, bottom):
        axes.annotate(f"{nf_db:.2f} dB", (position, top), textcoords="offset points", xytext=(0, 4),
                      ha="center", fontsize="small")
    if limit is not None:
        axes.axhline(10 ** (limit / 10), color="grey", linestyle="--", linewidth=1,
                     label=f"{limit:g} dB, specification's maximum")
    axes.set_xticks(positions, [corner for corner, *_ in bars])
    axes.set_ylabel("noise factor")
    axes.legend(fontsize="small", loc="upper left", ncol=2)
    title(axes, f"DSB noise figure at 2 MHz by corner, LO {F_LO_MHZ} MHz, .noise estimate\n"
                f"({sources.pop()})")
    save(handle, output)


def iq_phase_samples(run, records, config, output):
    samples = sample_errors(run)
    folder = sorted((Path(run) / "spec" / "iq_phase").glob("*_sample_*"))[0]
    source = spice_source(folder)
    spec = row(config, "iq_phase_error")
    summaries = [summary_200(path) for path in sorted(Path(records).glob("iq_phase_200_*.txt"))]
    for summary, path in zip(summaries, sorted(Path(records).glob("iq_phase_200_*.txt"))):
        if path.stem != f"iq_phase_200_{summary['corner']}":
            raise PlotError(f"{path}: holds the summary of {summary['corner']}")
    if len({summary["source"] for summary in summaries}) > 1:
        raise PlotError(f"{records}: the iq_phase_200 records name different sources")

    if summaries:
        handle, (left, right) = new_figure(1, 2, gridspec_kw={"width_ratios": [4, 3]})
    else:
        handle, left = new_figure()
    intervals = []
    edges = np.arange(-6.0, 6.25, 0.5)
    for corner, values in samples.items():
        if len(values) < 2:
            raise PlotError(f"{run}: one sample at {corner}")
        values = np.array(values)
        if values.min() < edges[0] or values.max() > edges[-1]:
            edges = np.arange(math.floor(values.min()), math.ceil(values.max()) + 0.25, 0.5)
        mean, sigma = values.mean(), values.std(ddof=1)
        left.hist(values, bins=edges, alpha=0.6, label=f"{corner}, {len(values)} samples")
        intervals.append((f"{corner}, {len(values)}\nthis run", mean, mean - 3 * sigma, mean + 3 * sigma))
    for index, bound in enumerate(bound for bound in (spec["min"], spec["max"]) if bound is not None):
        left.axvline(bound, color="grey", linestyle="--", linewidth=1,
                     label="specification" if index == 0 else None)
    left.set_xlabel("I/Q phase error (deg)")
    left.set_ylabel("samples")
    left.yaxis.get_major_locator().set_params(integer=True)
    left.legend(fontsize="small")
    corners = ", ".join(samples)
    title(left, f"I/Q phase error at the switch gates, {corners} ({source})", 45 if summaries else 80)

    if summaries:
        intervals += [(f"{summary['corner']}, {summary['samples']}\niq-phase-200",
                       summary["mean"], summary["low"], summary["high"]) for summary in summaries]
        positions = np.arange(len(intervals))[::-1]
        for position, (_, mean, low, high) in zip(positions, intervals):
            right.plot([low, high], [position, position], color="tab:blue", linewidth=3)
            right.plot([mean], [position], "o", color="black")
        if spec["min"] is not None and spec["max"] is not None:
            right.axvspan(spec["min"], spec["max"], color="tab:green", alpha=0.15)
        right.set_yticks(positions, [label for label, *_ in intervals], fontsize="small")
        right.set_xlabel("I/Q phase error (deg)")
        title(right, f"Mean and 3 sigma by corner and sample count; make iq-phase-200 "
                     f"({summaries[0]['source']})", 34)
    save(handle, output)


def lo_phases_tt(run, records, config, output):
    folder = Path(run) / "spec" / "frontend" / "tt"
    names = [f"div_{name}" for name in PHASES] + [f"gate_{name}" for name in PHASES]
    try:
        time, columns = read_record(folder / "frontend.txt", names)
    except RecordError as error:
        raise PlotError(str(error)) from None
    source = spice_source(folder)
    late = time >= time[-1] - 1.5e-9
    shown = (time[late] - time[late][0]) * 1e12

    handle, (top, bottom) = new_figure(2, 1, sharex=True)
    for name in PHASES:
        top.plot(shown, columns[f"div_{name}"][late], label=LABELS[name])
        bottom.plot(shown, columns[f"gate_{name}"][late], label=LABELS[name])
    top.set_ylabel("divider output (V)")
    bottom.set_ylabel("switch gate (V)")
    bottom.set_xlabel("time (ps)")
    top.legend(ncol=4, loc="upper right", fontsize="small")
    title(top, f"LO phases at tt, LO {F_LO_MHZ} MHz, whole circuit ({source})")
    save(handle, output)


def vg_sweep(run, records, config, output):
    path = Path(records) / "vg_sweep.txt"
    source, summaries = read_summary(path)
    series = {}
    for (bench, point), figures in summaries.items():
        corner, conditions = point_conditions(point)
        if "vgate" not in conditions:
            raise PlotError(f"{path}: {bench} {point} has no vgate")
        entry = series.setdefault(corner, {}).setdefault(conditions["vgate"], {})
        if bench == "frontend":
            entry["gc"] = number(figures, "gc_ms", path)
            entry["dead"] = number(figures, "dead_time_ps", path)
        elif bench == "noise":
            entry["nf"] = number(figures, "nf_db", path)
        else:
            raise PlotError(f"{path}: unexpected bench {bench}")
    for corner, points in series.items():
        for vgate, entry in points.items():
            missing = [name for name in ("gc", "dead", "nf") if name not in entry]
            if missing:
                raise PlotError(f"{path}: {corner} vgate={vgate:g} lacks the frontend or noise line")

    corners = corners_of(config)
    unknown = [corner for corner in series if corner not in corners]
    if unknown:
        raise PlotError(f"{path}: {unknown[0]} is no corner of {config}")

    handle, (top, bottom) = new_figure(2, 1, sharex=True)
    for corner in [corner for corner in corners if corner in series]:
        points = series[corner]
        vgates = sorted(points)
        gc = [points[vgate]["gc"] for vgate in vgates]
        line, = top.plot(vgates, gc, "o-", label=corner)
        dead = [vgate for vgate in vgates if points[vgate]["dead"] > 0]
        top.plot(dead, [points[vgate]["gc"] for vgate in dead], "o", color="white",
                 markeredgecolor=line.get_color())
        bottom.plot(vgates, [points[vgate]["nf"] for vgate in vgates], "o-", label=corner)
    top.plot([], [], "o", color="white", markeredgecolor="black", label="gate dead time")
    top.set_ylabel("Gc (mS)")
    bottom.set_ylabel("DSB NF at 2 MHz (dB)")
    bottom.set_xlabel("vg set at the source (V)")
    top.legend(fontsize="small")
    top.grid(True, alpha=0.3)
    bottom.grid(True, alpha=0.3)
    title(top, f"Gc and DSB noise figure against vg, LO {F_LO_MHZ} MHz, whole circuit and noise "
               f"testbench ({source}, {path.name})")
    save(handle, output)


PLOTS = {"gain_corners": gain_corners, "noise_corners": noise_corners,
         "iq_phase_samples": iq_phase_samples, "lo_phases_tt": lo_phases_tt, "vg_sweep": vg_sweep}


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m nonquad.plots")
    parser.add_argument("run")
    parser.add_argument("output")
    parser.add_argument("--records", default=str(ROOT / "runs"))
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--only", nargs="+", choices=list(PLOTS))
    options = parser.parse_args(arguments)
    target = Path(options.output)
    target.mkdir(parents=True, exist_ok=True)

    # every plot is tried, so that one missing input does not hide another
    failures = 0
    for name in options.only or PLOTS:
        try:
            PLOTS[name](options.run, options.records, options.config, target / f"{name}.png")
            print(f"{name}: {target / f'{name}.png'}")
        except (PlotError, DatasheetError) as error:
            failures += 1
            print(f"{name}: not drawn, {error}", file=sys.stderr)
    if failures:
        raise SystemExit(f"error: {failures} plot(s) not drawn")


if __name__ == "__main__":
    main(sys.argv[1:])
