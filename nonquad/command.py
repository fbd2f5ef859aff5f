"""A stimulus deck run as a command bench, with probes inside the analog top.

Run by the sign-off tool from the project root:
    python -m nonquad.command benches/frontend.sp [--post frontend]

The deck gets the tool's header and netlist, its own includes made absolute,
and its nested .probe lines expanded (nonquad.probes). ngspice's figures and
its analysis time are printed, then the post-processing of that bench runs on
the records that the deck wrote in the run folder.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from nonquad import probes

FIGURE = re.compile(r"^\w+ = \S+$")
ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\) = ")


class CommandError(RuntimeError):
    pass


def absolute_includes(text, folder):
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            line = f".include {(Path(folder) / os.path.expandvars(words[1])).resolve()}"
        lines.append(line)
    return lines


def header_parameters(header):
    """Names that the tool's header gives a .param, such as vdd, or a swept vgate."""
    names = set()
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".param":
            names.update(re.findall(r"(\w+)\s*=", line[len(words[0]):].lower()))
    return names


def without_parameters(lines, names):
    """The deck without its own .param lines for names that the header sets,
    because the header's value must win, as it does for a deck bench."""
    kept = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".param":
            own = set(re.findall(r"(\w+)\s*=", line[len(words[0]):].lower()))
            if own and own <= names:
                continue
            if own & names:
                raise CommandError(f"split this .param line, the header sets part of it: {line!r}")
        kept.append(line)
    return kept


def assemble(stimulus_path, header, netlist, run_folder):
    stimulus_path = Path(stimulus_path)
    folder = stimulus_path.parent
    text = probes.expand(stimulus_path.read_text(), folder, run_folder)
    lines = without_parameters(absolute_includes(text, folder), header_parameters(header))
    if not lines or ".endc" not in [line.strip().lower() for line in lines]:
        raise CommandError(f"{stimulus_path} has no title or no control block")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"


def failed(output, status):
    errors = [line for line in output.splitlines()
              if line.strip().lower().startswith("error") or "interrupted" in line
              or "simulation(s) aborted" in line]
    return status != 0 or bool(errors)


def run(stimulus_path, run_folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise CommandError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    deck = assemble(stimulus_path, header, netlist, run_folder)
    (Path(run_folder) / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_folder,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (Path(run_folder) / "ngspice.log").write_text(output)
    if failed(output, result.returncode):
        for line in output.splitlines()[-20:]:
            print(line)
        raise CommandError(f"ngspice failed with status {result.returncode}")
    return output


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("stimulus")
    parser.add_argument("--post")
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")

    try:
        output = run(arguments.stimulus, folder)
    except (CommandError, probes.ProbeError) as error:
        raise SystemExit(str(error)) from None
    for line in output.splitlines():
        if FIGURE.match(line.strip()) or ANALYSIS_TIME.search(line):
            print(line.strip())
    sys.stdout.flush()

    if arguments.post:
        from nonquad.post import BENCHES
        if arguments.post not in BENCHES:
            raise SystemExit(f"no post-processing for {arguments.post}")
        BENCHES[arguments.post]()


if __name__ == "__main__":
    main()
