"""Place and route of the power-up sequencer through the kit's OpenROAD flow,
then OpenSTA on the routed design at the slow and the fast corner.

Run by the sign-off tool as the command of bench sequencer_flow, from the
project root:  python -m nonquad.sequencer_flow [WORK_FOLDER]
"""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

CONFIG = "flow/sequencer/config.mk"
SDC = "flow/sequencer/constraint.sdc"
DESIGN = "sequencer"
PLATFORM = "ihp-sg13g2"
CORES = 2
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
SLACK_LIMIT_NS = 1000.0


class FlowError(ValueError):
    pass


def read_route_violations(report, log):
    """Violations left by detailed routing, from its DRC report; the last count
    in the routing log must agree."""
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError("detailed routing did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", log, re.MULTILINE)
    if not counts:
        raise FlowError("the routing log gives no count of violations")

    entries = re.findall(r"^violation type: (.+)$", report, re.MULTILINE)
    located = re.findall(r"^\s+bbox = \(.*\) on Layer \S+$", report, re.MULTILINE)
    if len(located) != len(entries):
        raise FlowError(f"{len(entries)} violations in the DRC report, {len(located)} located")
    if len(entries) != int(counts[-1]):
        raise FlowError(f"{len(entries)} violations in the DRC report, {counts[-1]} in the log")
    return len(entries)


def corner_slack(setup, hold):
    """The worse of setup and hold slack at one corner."""
    return min(setup, hold)


def sta_script(corner, liberty, netlist, parasitics, sdc):
    return "\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        f"link_design {DESIGN}",
        f"read_spef {parasitics}",
        "set ::clock_tree_built 1",
        f"read_sdc {sdc}",
        "report_parasitic_annotation",
        "puts \"sequencer_sta check_setup begin\"",
        "check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks",
        "puts \"sequencer_sta check_setup end\"",
        "report_checks -path_delay max -digits 3",
        "report_checks -path_delay min -digits 3",
        f"puts \"sequencer_sta corner {corner}\"",
        "puts \"sequencer_sta setup [format %.4f [sta::worst_slack -max]]\"",
        "puts \"sequencer_sta hold [format %.4f [sta::worst_slack -min]]\"",
        "",
    ])


def read_sta(output, corner):
    """Worst setup and hold slack in ns of one OpenSTA run, which must have
    every net annotated, a clean check_setup and finite slacks."""
    errors = [line for line in output.splitlines() if line.startswith("Error")]
    if errors:
        raise FlowError(f"{corner}: {errors[0]}")
    for kind in ("unannotated", "partially unannotated"):
        found = re.findall(rf"^Found (\d+) {kind} drivers\.$", output, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{corner}: no count of {kind} drivers")
        if int(found[0]) != 0:
            raise FlowError(f"{corner}: {found[0]} {kind} drivers")

    setup = re.search(r"^sequencer_sta check_setup begin\n(.*?)^sequencer_sta check_setup end$",
                      output, re.MULTILINE | re.DOTALL)
    if setup is None:
        raise FlowError(f"{corner}: check_setup did not run")
    if setup.group(1).strip():
        raise FlowError(f"{corner}: check_setup found {setup.group(1).strip().splitlines()[0]}")

    corners = re.findall(r"^sequencer_sta corner (\S+)$", output, re.MULTILINE)
    if corners != [corner]:
        raise FlowError(f"timed {corners}, asked for {corner}")
    slacks = {}
    for kind in ("setup", "hold"):
        found = re.findall(rf"^sequencer_sta {kind} (\S+)$", output, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{corner}: {kind} slack printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{corner}: unreadable {kind} slack {found[0]!r}") from None
        if not math.isfinite(value) or abs(value) > SLACK_LIMIT_NS:
            raise FlowError(f"{corner}: {kind} slack {found[0]}, no path timed")
        slacks[kind] = value
    return slacks["setup"], slacks["hold"]


def run_flow(root, work, flow_home):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={root / CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = (work / "flow.log").read_text().splitlines()[-15:]
        raise FlowError(f"the flow failed with status {result.returncode}:\n" + "\n".join(tail))


def run_sta(root, work, flow_home, corner):
    results = work / "results" / PLATFORM / DESIGN / "base"
    files = [results / "6_final.v", results / "6_final.spef"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise FlowError(f"missing {', '.join(missing)}")
    liberty = flow_home / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
    script = work / f"sta_{corner}.tcl"
    script.write_text(sta_script(corner, liberty, *files, root / SDC))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True)
    (work / f"sta_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA failed at {corner} with status {result.returncode}")
    return read_sta(result.stdout + result.stderr, corner)


def main():
    root = Path.cwd()
    if len(sys.argv) > 2:
        raise SystemExit("usage: python -m nonquad.sequencer_flow [WORK_FOLDER]")
    if len(sys.argv) == 2:
        work = Path(sys.argv[1]).resolve()
    elif "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        work = root / "build" / "flow" / DESIGN
    if "FLOW_HOME" not in os.environ:
        raise SystemExit("sequencer_flow: FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])

    try:
        start = time.monotonic()
        run_flow(root, work, flow_home)
        minutes = (time.monotonic() - start) / 60

        reports = work / "reports" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        violations = read_route_violations((reports / "5_route_drc.rpt").read_text(),
                                           (logs / "5_2_route.log").read_text())
        slacks = {corner: run_sta(root, work, flow_home, corner) for corner in LIBERTY}
    except (FlowError, OSError) as error:
        raise SystemExit(f"sequencer_flow: {error}")

    print(f"sequencer_flow: flow took {minutes:.1f} min in {work}")
    for corner, (setup, hold) in slacks.items():
        print(f"sequencer_flow {corner}: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
    for corner, (setup, hold) in slacks.items():
        print(f"slack_{corner}_ns = {corner_slack(setup, hold):.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
