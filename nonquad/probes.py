"""Current probes at the terminals of blocks inside an included subcircuit.

ngspice's own .probe reaches only the terminals of a top-level instance. A
bench that reads a current inside the analog top writes the same line one
level deeper, .probe i(xdut.xtia_i,5), and this module does what ngspice would:
it writes a copy of the included subcircuit with a zero-volt source in series
with that terminal, so that the product netlist itself holds no meter.

The source is named vprobe_<instance>_<terminal>, so the current into the
terminal is the vector v.xdut.vprobe_xtia_i_5#branch.
"""

import re
from pathlib import Path

PROBE = re.compile(r"^\.probe\s+i\(\s*(\w+)\.(\w+)\s*,\s*(\d+)\s*\)\s*$", re.IGNORECASE)


class ProbeError(ValueError):
    pass


def logical(lines):
    """Lines with their continuations joined, comments kept as they are."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined and not joined[-1].lstrip().startswith("*"):
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def probes_of(stimulus):
    """The nested probes of a deck, each (top instance, inner instance, terminal),
    and the deck without them."""
    probes, kept = [], []
    for line in stimulus.splitlines():
        if line.strip().lower().startswith(".probe"):
            match = PROBE.match(line.strip())
            if not match:
                raise ProbeError(f"unreadable probe: {line.strip()!r}")
            top, inner, terminal = match.groups()
            if int(terminal) < 1:
                raise ProbeError(f"terminals count from 1: {line.strip()!r}")
            probes.append((top.lower(), inner.lower(), int(terminal)))
        else:
            kept.append(line)
    return probes, "\n".join(kept) + "\n"


def subcircuit_of(stimulus, instance):
    """The subcircuit that a top-level instance of the deck calls."""
    for line in logical(stimulus.splitlines()):
        words = line.split()
        if words and words[0].lower() == instance:
            names = [word for word in words[1:] if "=" not in word]
            if not names:
                raise ProbeError(f"instance {instance} calls no subcircuit")
            return names[-1].lower()
    raise ProbeError(f"no top-level instance {instance}")


def probed_copy(text, subcircuit, wanted):
    """The text of a netlist file with a zero-volt source in series with each
    wanted (instance, terminal) of subcircuit."""
    lines = logical(text.splitlines())
    inside, found, out = False, set(), []
    for line in lines:
        words = line.split()
        lowered = [word.lower() for word in words]
        if lowered[:1] == [".subckt"]:
            inside = len(lowered) > 1 and lowered[1] == subcircuit
        elif lowered[:1] == [".ends"]:
            inside = False
        elif inside and words and not words[0].startswith("*"):
            instance = lowered[0]
            terminals = [terminal for name, terminal in wanted if name == instance]
            nodes = [word for word in words[1:] if "=" not in word][:-1]
            for terminal in terminals:
                if terminal > len(nodes):
                    raise ProbeError(f"{instance} has {len(nodes)} terminals, not {terminal}")
                net = nodes[terminal - 1]
                inner = f"{net}__probe_{instance}_{terminal}"
                words[terminal] = inner
                out.append(f"vprobe_{instance}_{terminal} {net} {inner} 0")
                found.add((instance, terminal))
            line = " ".join(words)
        out.append(line)
    missing = sorted(set(wanted) - found)
    if missing:
        raise ProbeError("no instance for probe(s) "
                         + ", ".join(f"{name},{terminal}" for name, terminal in missing))
    return "\n".join(out) + "\n"


def expand(stimulus, folder, out_folder):
    """The deck with its nested probes taken out and the include of each probed
    subcircuit's file replaced by a probed copy written to out_folder."""
    probes, deck = probes_of(stimulus)
    by_subcircuit = {}
    for top, inner, terminal in probes:
        by_subcircuit.setdefault(subcircuit_of(deck, top), set()).add((inner, terminal))

    lines = deck.splitlines()
    for subcircuit, wanted in sorted(by_subcircuit.items()):
        defining = [index for index, line in enumerate(lines)
                    if included(line, folder) and _defines(included(line, folder), subcircuit)]
        if len(defining) != 1:
            raise ProbeError(f"{len(defining)} included files define {subcircuit}, not one")
        index = defining[0]
        source = included(lines[index], folder)
        copy = Path(out_folder) / f"{source.stem}.probed.spice"
        copy.write_text(probed_copy(source.read_text(), subcircuit, sorted(wanted)))
        lines[index] = f".include {copy}"
    return "\n".join(lines) + "\n"


def included(line, folder):
    """The file that an .include line names, made absolute from the deck's
    folder, or None for any other line."""
    words = line.split()
    if len(words) == 2 and words[0].lower() == ".include":
        return (Path(folder) / words[1]).resolve()
    return None


def _defines(path, subcircuit):
    if not path.is_file():
        raise ProbeError(f"included file {path} is missing")
    pattern = re.compile(rf"^\.subckt\s+{re.escape(subcircuit)}\s", re.IGNORECASE | re.MULTILINE)
    return bool(pattern.search(path.read_text()))
