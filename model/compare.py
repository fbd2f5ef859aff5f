"""The model against the whole circuit on transistors with the tone at
LO + 2 MHz, at one corner, as a record for runs/.

python -m model.compare CORNER TRANSISTOR_LOG MODEL_LOG

The logs are those of the two runs' own folders, the whole circuit's
post-processing (post.log) and the model bench's output (command.log), whose
figure lines read 'name = value'.
"""

import re
import sys
from pathlib import Path

# figure of the whole circuit, figure of the model, and the largest gap that is
# written down as agreement
COMPARED = (
    ("gain_db", "gain_db", 1.0),
    ("iq_gain_imbalance_db", "iq_gain_imbalance_db", 0.1),
    ("iq_phase_error_deg", "iq_phase_error_deg", 0.1),
)


class CompareError(ValueError):
    pass


def figures(text):
    """The figures of a run's log, each printed once as 'name = value'."""
    values = {}
    for line in text.splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not found:
            continue
        name, value = found.groups()
        if name in values:
            raise CompareError(f"{name} printed twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise CompareError(f"{name} is not a number: {value!r}") from None
    if not values:
        raise CompareError("no figures in the log")
    return values


def compare(transistor, model):
    """Rows of (name, transistor, model, model minus transistor, agrees)."""
    rows = []
    for circuit_name, model_name, bound in COMPARED:
        if circuit_name not in transistor:
            raise CompareError(f"the whole circuit printed no {circuit_name}")
        if model_name not in model:
            raise CompareError(f"the model printed no {model_name}")
        gap = model[model_name] - transistor[circuit_name]
        rows.append((circuit_name, transistor[circuit_name], model[model_name], gap, abs(gap) <= bound))
    return rows


def record(corner, transistor_log, model_log):
    transistor = figures(Path(transistor_log).read_text())
    model = figures(Path(model_log).read_text())
    rows = compare(transistor, model)
    bounds = {row[0]: row[2] for row in COMPARED}
    lines = [f"# whole circuit on transistors against the model at {corner}, tone at LO + 2 MHz, "
             f"schematic with the drawn LO chain and switch quad extracted, written by make lo-plus-2mhz",
             f"# {'figure':<22} {'transistors':>12} {'model':>10} {'model - tr.':>12}  within"]
    for name, circuit, modelled, gap, agrees in rows:
        lines.append(f"# {name:<22} {circuit:>12.4f} {modelled:>10.4f} {gap:>+12.4f}  "
                     f"{'yes' if agrees else 'no'} ({bounds[name]:g})")
    lines.append(f"lo_plus_2mhz {corner}: " + ", ".join(f"{k}={v:g}" for k, v in transistor.items()))
    lines.append(f"model {corner}: " + ", ".join(f"{name}={model[name]:g}" for _, name, _ in COMPARED))
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: python -m model.compare CORNER TRANSISTOR_LOG MODEL_LOG")
    try:
        sys.stdout.write(record(*sys.argv[1:]))
    except (CompareError, OSError) as error:
        raise SystemExit(str(error)) from None
