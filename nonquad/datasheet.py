"""Results tables of the datasheet, from the spec folders of sign-off runs.

python -m nonquad.datasheet [--run CONFIG RUN_FOLDER]... [--out FILE]

With no --run, the whole sign-off run of both configurations is read
(build/signoff/nonquad and build/signoff/core), and every testbench of the
tables beside the rows must be in it.
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WHOLE_RUN = (("signoff/nonquad.toml", "build/signoff/nonquad"),
             ("signoff/core.toml", "build/signoff/core"))
OUTPUT = "doc/datasheet_results.md"

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
NETLISTS = ("schematic", "configured", "layout")
STATUS = re.compile(r"(?:(?:met|missed|measured)(?: on the schematic)?|not measured)(?: \(stretch\))?")
NAME = r"\w[\w.+-]*"
WHERE = re.compile(rf"(?P<corner>{NAME})(?P<conditions>(?: {NAME}=[^\s,]+)*)"
                   rf"(?: sample (?P<sample>\d+))?"
                   rf"(?:, (?P<statistic>[\w/]+) of (?P<samples>\d+) samples)?")
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (.*)$")
CELL = re.compile(r"^\* (\w+)(, extracted by \w+)?$", re.M)
MODEL = re.compile(r"\(model\b|^model\b")


# figures by corner beside the rows: testbench, heading, and (figure, quantity, unit)
BLOCKS = (
    ("frontend", "Supply current by block", "whole circuit",
     (("bias_ma", "bias", "mA"), ("lnta_ma", "LNTA", "mA"), ("lo_ma", "lo_core", "mA"),
      ("tia_i_ma", "TIA, I", "mA"), ("tia_q_ma", "TIA, Q", "mA"), ("power_mw", "receive power", "mW"))),
    ("model", "Model figures", "model from block testbenches",
     (("gain_db", "conversion gain at LO + 2 MHz", "dB"), ("gc_ms", "Gc, tone at the LO", "mS"),
      ("lnta_gm_ms", "LNTA pin Gm", "mS"), ("lnta_zout_re_ohm", "LNTA output impedance, real part", "ohm"),
      ("lnta_zout_im_ohm", "LNTA output impedance, imaginary part", "ohm"),
      ("network_z_re_ohm", "network RF input impedance, real part", "ohm"),
      ("network_z_im_ohm", "network RF input impedance, imaginary part", "ohm"),
      ("rf_division", "share of the LNTA current that enters the network", ""),
      ("rotation_deg", "phase of that share", "deg"),
      ("conversion", "conversion, I + jQ over the RF current", ""), ("wake_up_us", "wake-up", "us"))),
)
LOGS = ("command.log", "post.log")


class DatasheetError(ValueError):
    pass


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such configuration")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_config(path, root=ROOT):
    """Corner names in order and the [[spec]] rows by name, with their
    bench, text, unit, limit and stretch flag, from a configuration and the
    files that it includes (paths from the project root). A row whose bench
    has no_corners is marked as run once."""
    path = Path(path)
    corners, rows, once = [], {}, set()
    pending, seen = [path], set()
    while pending:
        current = pending.pop(0)
        if current.resolve() in seen:
            continue
        seen.add(current.resolve())
        data = read_toml(current)
        included = data.get("include", [])
        pending += [root / name for name in ([included] if isinstance(included, str) else included)]
        for corner in data.get("corner", []):
            if "name" not in corner:
                raise DatasheetError(f"{current}: a [[corner]] has no name")
            if corner["name"] not in corners:
                corners.append(corner["name"])
        once |= {bench["name"] for bench in data.get("bench", []) if bench.get("no_corners")}
        for entry in data.get("spec", []):
            name, figure = entry.get("name"), entry.get("figure", "")
            if not name or "." not in figure:
                raise DatasheetError(f"{current}: a [[spec]] row lacks a name or a BENCH.NAME figure")
            if name in rows:
                raise DatasheetError(f"{current}: row {name} is defined twice")
            bounds = [f"at {word} {entry[key]:.7g}" for word, key in (("least", "min"), ("most", "max"))
                      if key in entry]
            rows[name] = {"bench": figure.split(".")[0], "about": entry.get("about", name),
                          "unit": entry.get("unit", ""), "limit": ", ".join(bounds) or "no limit",
                          "min": entry.get("min"), "max": entry.get("max"),
                          "stretch": bool(entry.get("stretch"))}
    if not corners or not rows:
        raise DatasheetError(f"{path}: no [[corner]] or no [[spec]] row")
    for row in rows.values():
        row["once"] = row["bench"] in once
    return corners, rows


def read_values(path):
    """Lines of spec/values.csv as dicts, with the value as a float."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: the first line is not {','.join(VALUE_COLUMNS)}")
    values = []
    for index, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{path}:{index}: {len(fields)} fields, expected {len(VALUE_COLUMNS)}")
        line = dict(zip(VALUE_COLUMNS, fields))
        try:
            line["value"] = float(line["value"])
        except ValueError:
            raise DatasheetError(f"{path}:{index}: value {line['value']!r} is not a number") from None
        if not math.isfinite(line["value"]):
            raise DatasheetError(f"{path}:{index}: value is not finite")
        if not re.fullmatch(NAME, line["row"]) or not line["where"]:
            raise DatasheetError(f"{path}:{index}: no row name or no place")
        if line["netlist"] not in NETLISTS:
            raise DatasheetError(f"{path}:{index}: unknown netlist {line['netlist']!r}")
        values.append(line)
    return values


def table_cells(line):
    """Cells of one markdown table line, with escaped bars kept in the text."""
    if not (line.startswith("| ") and line.endswith(" |")):
        return None
    return [cell.replace(r"\|", "|").strip() for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_table(path):
    """Limit and status of each line of spec/table.md, as (row text, entry)
    in the table's order. Two rows may share a text (a row at typical alone
    and the same row at every corner); the table keeps the rows' order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or lines[0] != TABLE_HEADER or not re.fullmatch(r"(\|---)+\|", lines[1]):
        raise DatasheetError(f"{path}: not a results table")
    table = []
    for index, line in enumerate(lines[2:], start=3):
        cells = table_cells(line)
        if not cells or len(cells) != 8:
            raise DatasheetError(f"{path}:{index}: not a line of eight cells")
        about, limit, status = cells[0], cells[1], cells[7]
        if not STATUS.fullmatch(status):
            raise DatasheetError(f"{path}:{index}: unknown status {status!r}")
        table.append((about, {"limit": limit, "status": status}))
    return table


def parse_where(where, corners):
    """Corner, conditions and statistic of a place in values.csv."""
    match = WHERE.fullmatch(where)
    if not match:
        raise DatasheetError(f"unreadable place {where!r}")
    if match["corner"] not in corners:
        raise DatasheetError(f"place {where!r} names no corner of the configuration")
    if match["sample"] and match["statistic"]:
        raise DatasheetError(f"place {where!r} is one sample and a statistic")
    if match["sample"]:
        return match["corner"], match["conditions"].strip(), "each", None
    return match["corner"], match["conditions"].strip(), match["statistic"], match["samples"]


def run_folders(run, bench, where):
    """Folders of the runs behind one place: the point's own folder, or its
    sample folders for a statistic."""
    point, _, statistic = where.partition(", ")
    name = re.sub(r"[^\w.+-]", "_", point)
    base = Path(run) / "spec" / bench
    folders = sorted(base.glob(f"{name}_sample_*")) if statistic else [base / name]
    folders = [folder for folder in folders if folder.is_dir()]
    if not folders:
        raise DatasheetError(f"{base}: no run folder for {where!r}")
    return folders


def spice_cells(folder):
    """Cells of a run's cells.spice by their headers, each with whether it
    was simulated from its extraction."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("* The cells of bench "):
        raise DatasheetError(f"{path}: not the cells of a testbench")
    return [(name, bool(extracted)) for name, extracted in CELL.findall("\n".join(lines[1:]))]


def netlist_source(folder, netlist="schematic"):
    """Words for where a run's figures come from, as the netlist column of
    values.csv and the run's cells.spice say."""
    cells = spice_cells(folder)
    named = " and ".join(name for name, extracted in cells if extracted)
    if netlist == "layout":
        return f"extracted ({named})" if named else "extracted"
    if netlist == "configured" and not cells:
        return "no SPICE cell"
    word = "schematic" if netlist == "schematic" else "configured"
    return f"{word}, {named} extracted" if named else word


def spice_source(folder):
    """Words for where a run's figures come from, by its cells.spice alone."""
    cells = spice_cells(folder)
    named = " and ".join(name for name, extracted in cells if extracted)
    if not cells:
        raise DatasheetError(f"{folder}: the run holds no SPICE cell")
    if all(extracted for _, extracted in cells):
        return f"extracted ({named})"
    return f"schematic, {named} extracted" if named else "schematic"


def log_figures(path, names):
    """The named figures of a testbench's log, printed as `name = number`.
    Other lines are the simulator's own and are left alone, but a named
    figure that is missing, printed twice or not a finite number fails."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such log")
    found = {name: [] for name in names}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in found:
            found[match.group(1)].append(match.group(2))
    figures = {}
    for name, texts in found.items():
        if len(texts) != 1:
            raise DatasheetError(f"{path}: {name} printed {len(texts)} times")
        try:
            figures[name] = float(texts[0])
        except ValueError:
            raise DatasheetError(f"{path}: {name} = {texts[0]!r} is not a number") from None
        if not math.isfinite(figures[name]):
            raise DatasheetError(f"{path}: {name} is not finite")
    return figures


def corner_folders(run, bench, corners):
    """Run folders of a testbench, one a corner, in the configuration's
    order. A folder that is no corner (a sweep point or a sample) fails,
    because a table or plot by corner would mix it in."""
    base = Path(run) / "spec" / bench
    if not base.is_dir():
        raise DatasheetError(f"{base}: no runs of testbench {bench}")
    folders = {folder.name: folder for folder in base.iterdir() if folder.is_dir()}
    unknown = sorted(name for name in folders if name not in corners)
    if unknown:
        raise DatasheetError(f"{base}: {unknown[0]} is not a corner of the configuration")
    if not folders:
        raise DatasheetError(f"{base}: no corner folders")
    return [(corner, folders[corner]) for corner in corners if corner in folders]


def number(value):
    return f"{value:.4g}"


def corner_cells(values, corners):
    """Text of each corner's cell for the values of one row."""
    by_corner = {}
    for corner, conditions, statistic, samples, value in values:
        key = (corner, conditions, statistic, samples)
        by_corner.setdefault(corner, {}).setdefault(key, []).append(value)
    cells = {}
    for corner, groups in by_corner.items():
        parts = []
        for (_, conditions, statistic, samples), found in groups.items():
            found = sorted(found)
            text = number(found[0]) if len(found) == 1 else f"{number(found[0])} to {number(found[-1])}"
            notes = [conditions] if conditions else []
            if statistic == "each":
                notes.append(f"{len(found)} samples")
            elif statistic:
                notes.append(f"{statistic} of {samples} samples")
            parts.append(text + (f" ({', '.join(notes)})" if notes else ""))
        cells[corner] = "; ".join(parts)
    return cells


def results(runs, root=ROOT):
    """Lines of the results table, one per row of every configuration, and
    the corners in order. runs holds (config, run folder) pairs; a row may
    come from one run folder only."""
    corners, order, rows_seen, lines = [], [], {}, {}
    for config, run in runs:
        config_corners, rows = read_config(root / config, root)
        corners += [name for name in config_corners if name not in corners]
        for name, row in rows.items():
            if name not in rows_seen:
                rows_seen[name] = row
                order.append(name)
            elif rows_seen[name] != row:
                raise DatasheetError(f"row {name} differs between configurations")

        spec = Path(run) / "spec"
        values = read_values(spec / "values.csv")
        table = read_table(spec / "table.md")
        texts = {row["about"] for row in rows.values()}
        unknown = [about for about, _ in table if about not in texts]
        if unknown:
            raise DatasheetError(f"{spec / 'table.md'}: no row of {config} reads {unknown[0]!r}")
        entries = {}
        for name, row in rows.items():
            matching = [index for index, (about, _) in enumerate(table) if about == row["about"]]
            if matching:
                entries[name] = table.pop(matching[0])[1]
        grouped = {}
        for line in values:
            row = rows.get(line["row"])
            if row is None:
                raise DatasheetError(f"{spec / 'values.csv'}: {line['row']} is no row of {config}")
            if line["unit"] != row["unit"]:
                raise DatasheetError(f"{spec / 'values.csv'}: {line['row']} in {line['unit']!r}, "
                                     f"the row is in {row['unit']!r}")
            grouped.setdefault(line["row"], []).append(line)

        for name, row in rows.items():
            found, entry = grouped.get(name, []), entries.get(name)
            if not found and not entry:
                continue
            if not entry:
                raise DatasheetError(f"{spec}: {name} has values but no line in table.md")
            if bool(found) == entry["status"].startswith("not measured"):
                raise DatasheetError(f"{spec}: {name} is {entry['status']} with {len(found)} values")
            if name in lines:
                raise DatasheetError(f"{name} appears in {lines[name]['run']} and in {run}")
            points = [(*parse_where(line["where"], config_corners), line["value"]) for line in found]
            source = ""
            if found:
                netlists = {line["netlist"] for line in found}
                if len(netlists) != 1:
                    raise DatasheetError(f"{spec}: {name} comes from {len(netlists)} kinds of netlist")
                folder = run_folders(run, row["bench"], found[0]["where"])[0]
                source = netlist_source(folder, netlists.pop())
                if row["once"]:
                    source += ", run once with no process corner"
                if MODEL.search(row["about"]):
                    source = f"model, from block testbenches ({source})"
            lines[name] = {"cells": corner_cells(points, config_corners), "limit": entry["limit"],
                           "status": entry["status"], "source": source, "run": str(run)}

    table = []
    for name in order:
        row = rows_seen[name]
        status = "not run" + " (stretch)" * row["stretch"]
        empty = {"cells": {}, "limit": row["limit"], "status": status, "source": "", "run": ""}
        table.append({"name": name, "about": row["about"], "unit": row["unit"], **lines.get(name, empty)})
    return table, corners


def block_tables(runs, root=ROOT, strict=True):
    """Figures by corner of the testbenches in BLOCKS, each from the one run
    folder that holds it. A testbench that no run folder holds fails when
    strict, and is otherwise left out with a note."""
    tables = []
    for bench, heading, kind, quantities in BLOCKS:
        holders = [(config, run) for config, run in runs if (Path(run) / "spec" / bench).is_dir()]
        if len(holders) > 1:
            raise DatasheetError(f"testbench {bench} is in {holders[0][1]} and in {holders[1][1]}")
        if not holders:
            if strict:
                raise DatasheetError(f"no run folder holds testbench {bench}")
            tables.append({"heading": heading, "note": f"No run folder read holds the {bench} testbench."})
            continue
        config, run = holders[0]
        corners, _ = read_config(root / config, root)
        folders = corner_folders(run, bench, corners)
        values, sources = {}, set()
        for corner, folder in folders:
            logs = [folder / name for name in LOGS if (folder / name).is_file()]
            if not logs:
                raise DatasheetError(f"{folder}: no {' or '.join(LOGS)}")
            values[corner] = log_figures(logs[0], [name for name, _, _ in quantities])
            sources.add(spice_source(folder))
        if len(sources) != 1:
            raise DatasheetError(f"{run}: testbench {bench} ran on different netlists")
        rows = [[quantity, unit, *[number(values[corner][name]) for corner, _ in folders]]
                for name, quantity, unit in quantities]
        tables.append({"heading": heading, "bench": bench, "run": str(run),
                       "source": f"{kind} ({sources.pop()})",
                       "corners": [corner for corner, _ in folders], "rows": rows})
    return tables


def escape(text):
    return text.replace("|", r"\|")


def write(lines, corners, runs, command, blocks=()):
    folders = ", ".join(str(run) for _, run in runs)
    text = [f"Generated by `{command}` from the sign-off run folder{'s' * (len(runs) > 1)} "
            f"{folders}; run it again after each sign-off run instead of editing this file.", "",
            "# Results", "",
            "Each figure is a value that `signoff` wrote to the run folder's `spec/values.csv`, "
            "and the limit and status are those of its `spec/table.md`. A row that the run folders "
            "did not simulate reads \"not run\", with the limit of its configuration. In the last "
            "column, \"schematic\" means that at "
            "least one cell of the testbench has no layout, and the cells named as extracted are "
            "simulated from their layout (capacitance only). A row whose text names the model is "
            "computed by the model from its block testbenches.", ""]
    header = ["Row", "Figure", *corners, "Unit", "Limit", "Status", "From"]
    text.append("| " + " | ".join(header) + " |")
    text.append("|---" * len(header) + "|")
    for line in lines:
        cells = [line["name"], line["about"], *[line["cells"].get(corner, "") for corner in corners],
                 line["unit"], line["limit"], line["status"], line["source"]]
        text.append("| " + " | ".join(escape(cell) for cell in cells) + " |")
    for block in blocks:
        text += ["", f"## {block['heading']}", ""]
        if "note" in block:
            text.append(block["note"])
            continue
        text += [f"Testbench {block['bench']} in {block['run']}, {block['source']}.", ""]
        header = ["Quantity", "Unit", *block["corners"]]
        text.append("| " + " | ".join(header) + " |")
        text.append("|---" * len(header) + "|")
        text += ["| " + " | ".join(escape(cell) for cell in row) + " |" for row in block["rows"]]
    return "\n".join(text) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m nonquad.datasheet")
    parser.add_argument("--run", nargs=2, action="append", metavar=("CONFIG", "RUN_FOLDER"))
    parser.add_argument("--out", default=OUTPUT)
    options = parser.parse_args(arguments)
    runs = [tuple(pair) for pair in options.run] if options.run else list(WHOLE_RUN)
    command = " ".join(["python -m nonquad.datasheet",
                        *[f"--run {config} {run}" for config, run in runs], f"--out {options.out}"])
    lines, corners = results(runs)
    blocks = block_tables(runs, strict=not options.run)
    Path(options.out).write_text(write(lines, corners, runs, command, blocks))
    print(f"{options.out}: {len(lines)} rows from {len(runs)} run folder{'s' * (len(runs) > 1)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except DatasheetError as error:
        raise SystemExit(f"error: {error}") from None
