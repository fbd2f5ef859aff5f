"""Self-checking bench of the power-up sequencer in Icarus Verilog.

Run by the sign-off tool as the command of bench sequencer, from the project
root:  python -m nonquad.sequencer
"""

import os
import re
import subprocess
import sys
from pathlib import Path

RTL = "rtl/sequencer.sv"
BENCH = "benches/logic/sequencer_tb.sv"
TOP = "sequencer_tb"
SLOTS = ("SYNC_STAGES", "BIAS_CYCLES", "TIA_CYCLES", "LNTA_CYCLES", "READY_CYCLES")
FIGURES = ("failures", "unknown_outputs")


class SequencerError(ValueError):
    pass


def read_slots(text):
    """Synchroniser stages and slot lengths in cycles, from the RTL's localparams."""
    slots = {}
    for name in SLOTS:
        found = re.findall(rf"^[ \t]*localparam\s+int\s+{name}\s*=\s*([^;\n]*);", text, re.MULTILINE)
        if len(found) != 1:
            raise SequencerError(f"{name} is defined {len(found)} times")
        value = found[0].strip()
        if not re.fullmatch(r"\d+", value):
            raise SequencerError(f"{name} = {value!r} is not a count")
        slots[name] = int(value)

    # the synchroniser is written for two stages or more
    if slots["SYNC_STAGES"] < 2:
        raise SequencerError(f"SYNC_STAGES = {slots['SYNC_STAGES']}, at least 2 needed")
    short = [name for name in SLOTS[1:] if slots[name] < 1]
    if short:
        raise SequencerError(f"slots of no cycle: {', '.join(short)}")
    return slots


def read_figures(output):
    """The bench's figures, each printed exactly once as a count, and its check count."""
    figures = {}
    for name in FIGURES:
        lines = re.findall(rf"^{name} = (.*)$", output, re.MULTILINE)
        if len(lines) != 1:
            raise SequencerError(f"{name} printed {len(lines)} times")
        if not re.fullmatch(r"\d+", lines[0].strip()):
            raise SequencerError(f"{name} = {lines[0]!r} is not a count")
        figures[name] = int(lines[0])

    # a bench that stopped early prints no check count
    checks = re.findall(rf"^{TOP}: (\d+) checks$", output, re.MULTILINE)
    if len(checks) != 1 or int(checks[0]) == 0:
        raise SequencerError("the bench printed no count of its checks")
    return figures, int(checks[0])


def compile_command(slots, output, rtl=RTL, bench=BENCH):
    command = ["iverilog", "-g2012", "-o", str(output)]
    command += [f"-P{TOP}.{name}={slots[name]}" for name in SLOTS]
    return command + [str(bench), str(rtl)]


def run(folder, rtl=RTL, bench=BENCH):
    """Compile and run the bench in folder, and return its figures."""
    folder = Path(folder)
    slots = read_slots(Path(rtl).read_text())
    program = folder / f"{TOP}.vvp"

    compiled = subprocess.run(compile_command(slots, program.resolve(), Path(rtl).resolve(),
                                              Path(bench).resolve()),
                              capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise SequencerError(f"iverilog failed with status {compiled.returncode}:\n{compiled.stderr}")

    simulated = subprocess.run(["vvp", "-n", program.name], cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise SequencerError(f"vvp failed with status {simulated.returncode}:\n{simulated.stdout[-2000:]}"
                             f"{simulated.stderr}")
    figures, checks = read_figures(simulated.stdout)

    misses = [line for line in simulated.stdout.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
    for line in misses[:20]:
        print(line, file=sys.stderr)
    return slots, figures, checks


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/sequencer"))
    try:
        folder.mkdir(parents=True, exist_ok=True)
        slots, figures, checks = run(folder)
    except (SequencerError, OSError) as error:
        raise SystemExit(f"sequencer: {error}")
    print("sequencer slots: " + ", ".join(f"{name} {slots[name]}" for name in SLOTS))
    print(f"sequencer bench: {checks} checks in RTL simulation")
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
