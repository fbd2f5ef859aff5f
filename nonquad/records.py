"""Reading the waveform records that the benches write with ngspice's wrdata."""

from pathlib import Path

import numpy as np


class RecordError(ValueError):
    pass


def read_record(path, names):
    """Return time and a dict of the named columns of a wrdata file.

    The file must have been written with wr_singlescale and wr_vecnames, so its
    first line names the columns and the first column is time.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise RecordError(f"{path}: too short to be a record")

    header = [name.lower() for name in lines[0].split()]
    if not header or header[0] != "time":
        raise RecordError(f"{path}: first column is not time")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise RecordError(f"{path}: missing column(s) {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: a value is not finite")

    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not increase")
    columns = {name: data[:, header.index(name.lower())] for name in names}
    return time, columns


def write_record(path, time, columns):
    """Write a record in the same layout, for test cases."""
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *names]) + "\n")
        for index, instant in enumerate(time):
            values = [f"{instant:.6e}"] + [f"{columns[name][index]:.5e}" for name in names]
            handle.write(" ".join(values) + "\n")
