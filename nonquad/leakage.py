"""Power-down current of the macro, device by device.

Run by the sign-off tool as the command of bench power_down, from the project
root:  python -m nonquad.leakage benches/power_down.sp

The stimulus deck is run on the netlist that the tool supplies. After its
transient, an operating point with every source at its DC value (the LO at
rest) gives the static current of each device. ngspice names no device in a
listing of all of them, so every MOS device of the macro is found in the
netlist and shown one at a time.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from nonquad import probes

# kit MOS subcircuits and the name of the device inside them
KIT_MOS = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}
KIT_PASSIVE = ("rppd", "cap_cmim")
CURRENTS = ("ids", "igs", "igd", "idb", "isb")
LIMIT = 10e-9
BENCH_PARTS = ("benches/parts/balun.spice", "benches/parts/bb_load.spice")


class LeakageError(ValueError):
    pass


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise LeakageError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read_subcircuits(text):
    """Subcircuit name to its instances, each (instance name, subcircuit)."""
    subcircuits, current = {}, None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None or len(words) < 2:
                raise LeakageError(f"unexpected .subckt: {line!r}")
            current = words[1]
            subcircuits[current] = []
        elif words[0] == ".ends":
            if current is None:
                raise LeakageError(".ends outside a subcircuit")
            current = None
        elif words[0].startswith("x") and current is not None:
            names = [word for word in words[1:] if "=" not in word]
            if not names:
                raise LeakageError(f"instance with no subcircuit: {line!r}")
            subcircuits[current].append((words[0], names[-1]))
    if current is not None:
        raise LeakageError(f"subcircuit {current} has no .ends")
    return subcircuits


def mos_devices(subcircuits, top, path):
    """ngspice names of every kit MOS device under instance path of top."""
    if top not in subcircuits:
        raise LeakageError(f"no subcircuit {top}")
    devices = []
    for instance, target in subcircuits[top]:
        here = f"{path}.{instance}"
        if target in KIT_MOS:
            devices.append(f"n.{here}.{KIT_MOS[target]}")
        elif target in subcircuits:
            devices.extend(mos_devices(subcircuits, target, here))
        elif target in KIT_PASSIVE:
            continue
        else:
            raise LeakageError(f"{here} calls unknown subcircuit {target}")
    return devices


def show_commands(devices):
    return [f"show {device} : {' '.join(CURRENTS)}" for device in devices]


def read_shown(output, devices):
    """Currents of each device from the output of show_commands, in order."""
    blocks = re.split(r"^\s*device\s+", output, flags=re.MULTILINE)[1:]
    if len(blocks) != len(devices):
        raise LeakageError(f"{len(blocks)} devices shown, {len(devices)} asked for")
    table = {}
    for device, block in zip(devices, blocks):
        lines = block.splitlines()
        shown = lines[0].split()[0]
        if not device.startswith(shown):
            raise LeakageError(f"shown {shown} where {device} was asked for")
        values = {}
        for line in lines[1:]:
            words = line.split()
            if len(words) == 2 and words[0] in CURRENTS:
                try:
                    values[words[0]] = float(words[1])
                except ValueError:
                    raise LeakageError(f"{device}: unreadable {line!r}") from None
        missing = [name for name in CURRENTS if name not in values]
        if missing:
            raise LeakageError(f"{device}: no {', '.join(missing)}")
        table[device] = values
    return table


def device_current(values):
    """Largest of the channel, gate and junction currents of one device."""
    gate = abs(values["igs"]) + abs(values["igd"])
    return max(abs(values["ids"]), gate, abs(values["idb"]), abs(values["isb"]))


def over_limit(table, limit=LIMIT):
    """Devices above the limit, largest first."""
    currents = {device: device_current(values) for device, values in table.items()}
    return sorted(((current, device) for device, current in currents.items()
                   if current > limit), reverse=True)


def own_includes(stimulus, folder):
    """Files that the stimulus deck includes, relative to its folder."""
    paths = [path for path in (probes.included(line, folder) for line in stimulus.splitlines()) if path]
    for path in paths:
        if not path.is_file():
            raise LeakageError(f"stimulus includes a missing file {path.name}")
    return paths


def deck(stimulus, header, netlist, root, devices, folder="."):
    """The stimulus deck with the tool's header and netlist, the bench parts,
    its own includes made absolute, and an operating point with a show of
    each device at the end of its control block."""
    lines = stimulus.splitlines()
    title, body = lines[0], lines[1:]
    if ".endc" not in [line.strip().lower() for line in body]:
        raise LeakageError("stimulus deck has no control block")
    includes = [f".include {header}", f".include {netlist}"]
    includes += [f".include {Path(root) / part}" for part in BENCH_PARTS]
    out = [title, *includes]
    for line in body:
        path = probes.included(line, folder)
        if path:
            line = f".include {path}"
        if line.strip().lower() == ".endc":
            out.append("op")
            out.extend(show_commands(devices))
        out.append(line)
    return "\n".join(out) + "\n"


def main(stimulus_path):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    root = Path.cwd()
    stimulus_folder = Path(stimulus_path).parent
    stimulus = probes.expand(Path(stimulus_path).read_text(), stimulus_folder, folder)
    sources = [netlist.read_text()] + [path.read_text()
                                       for path in own_includes(stimulus, stimulus_folder)]
    devices = mos_devices(read_subcircuits("\n".join(sources)), "nonquad", "xdut")
    text = deck(stimulus, header, netlist, root, devices, stimulus_folder)
    (folder / "run.sp").write_text(text)

    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    failed = [line for line in output.splitlines()
              if line.strip().startswith(("Error", "error")) or "interrupted" in line]
    if result.returncode != 0 or failed:
        for line in output.splitlines()[-20:]:
            print(line)
        raise SystemExit(f"ngspice failed with status {result.returncode}")

    for line in output.splitlines():
        if re.match(r"^\w+ = \S+$", line.strip()):
            print(line.strip())
    table = read_shown(output, devices)
    listed = over_limit(table)
    print(f"devices = {len(table)}")
    print(f"devices_over_10na = {len(listed)}")
    print(f"largest_device_na = {1e9 * max(map(device_current, table.values())):.6g}")
    for current, device in listed:
        print(f"over 10 nA: {device} {1e9 * current:.3g} nA")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python -m nonquad.leakage STIMULUS_DECK")
    main(sys.argv[1])
