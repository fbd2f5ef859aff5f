"""Figures of the benches that write waveform records.

Run by the sign-off tool after a deck, from the project root, with the run
folder in SIGNOFF_DIR:  python -m nonquad.post BENCH
"""

import math
import os
import sys
from pathlib import Path

from nonquad.baseband import CHANNELS, conversion_gm, mean_power, window_disagreement
from nonquad.edges import PHASES, dead_time_overlap, iq_error_deg, onehot_errors
from nonquad.noise import T0, noise_figure_db
from nonquad.records import read_record

F_LO = 2.14e9
PERIOD = 1 / F_LO

# frontend windows, after en_lo rises at 3 ns
FIRST = (155e-9, 175e-9)
SECOND = (175e-9, 195e-9)
GC_AGREEMENT_DB = 0.1
POWER_AGREEMENT = 0.01

SUPPLIES = ("i_bias", "i_lnta", "i_lo", "i_tia_i", "i_tia_q")
DIVIDER = tuple(f"div_{name}" for name in PHASES)
GATES = tuple(f"gate_{name}" for name in PHASES)

# switch turn-on above the baseband common mode, for dead time and overlap
SWITCH_THRESHOLD = 0.45


def show(name, value):
    print(f"{name} = {value:.6g}")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    return Path(folder)


def level(time, columns, name, begin, end):
    """Mean of a record column over a window, such as the supply."""
    return mean_power(time, columns[name], 1.0, begin, end)


def frontend():
    names = ("v(rf_p)", "v(rf_n)", "vdda", "vcm", "vg", "i_vdda",
             *CHANNELS, *SUPPLIES, *DIVIDER, *GATES)
    time, columns = read_record(run_folder() / "frontend.txt", names)
    vdd = level(time, columns, "vdda", *SECOND)
    vcm = level(time, columns, "vcm", *SECOND)
    currents = {name: columns[name] for name in CHANNELS}

    figures = []
    for begin, end in (FIRST, SECOND):
        gc, _ = conversion_gm(time, columns["v(rf_p)"], columns["v(rf_n)"], currents,
                              F_LO, 0.0, begin, end)
        power = mean_power(time, columns["i_vdda"], vdd, begin, end)
        figures.append((gc, power))
    (gc_first, power_first), (gc_second, power_second) = figures
    gc_gap_db = abs(20 * math.log10(gc_second / gc_first))
    power_gap = window_disagreement([power_first], [power_second])

    divider = {name: columns[f"div_{name}"] for name in PHASES}
    gates = {name: columns[f"gate_{name}"] for name in PHASES}
    errors = onehot_errors(time, divider, vdd / 2, PERIOD)
    _, divider_overlap = dead_time_overlap(time, divider, vdd / 2, FIRST[0])
    dead, overlap = dead_time_overlap(time, gates, vcm + SWITCH_THRESHOLD, FIRST[0])
    lnta_share = level(time, columns, "i_lnta", *SECOND) / level(time, columns, "i_vdda", *SECOND)

    show("gc_ms", 1e3 * gc_second)
    show("gc_first_window_ms", 1e3 * gc_first)
    show("gc_window_gap_db", gc_gap_db)
    show("power_mw", 1e3 * power_second)
    show("power_window_gap_pct", 100 * power_gap)
    show("onehot_errors", errors)
    show("divider_overlap_ps", 1e12 * divider_overlap)
    show("dead_time_ps", 1e12 * dead)
    show("overlap_ps", 1e12 * overlap)
    show("vg", level(time, columns, "vg", *SECOND))
    show("lnta_current_share_pct", 100 * lnta_share)
    for supply in SUPPLIES:
        show(f"{supply[2:]}_ma", 1e3 * level(time, columns, supply, *SECOND))
    if gc_gap_db > GC_AGREEMENT_DB or power_gap > POWER_AGREEMENT:
        raise SystemExit(f"windows disagree: Gc by {gc_gap_db:.3f} dB, power by "
                         f"{100 * power_gap:.2f}%, so the circuit has not settled")


def iq_phase():
    """I/Q error of the switch gate edges, and the one-hot count, dead time
    and overlap of the same run, over its last 16 LO periods."""
    time, columns = read_record(run_folder() / "iq_phase.txt", (*DIVIDER, *GATES))
    period = 2 / float(os.environ.get("SIGNOFF_FIN", 2 * F_LO))
    gates = {name: columns[f"gate_{name}"] for name in PHASES}
    divider = {name: columns[f"div_{name}"] for name in PHASES}
    start = time[-1] - 16 * period
    late = time >= start
    middle = sum((wave[late].max() + wave[late].min()) / 2 for wave in gates.values()) / 4
    vdd = corner_value("SIGNOFF_VDD")
    dead, overlap = dead_time_overlap(time, gates, middle, start)
    _, divider_overlap = dead_time_overlap(time, divider, vdd / 2, start)
    show("onehot_errors", onehot_errors(time, divider, vdd / 2, period))
    show("divider_overlap_ps", 1e12 * divider_overlap)
    show("error_deg", iq_error_deg(time, gates, middle, start))
    show("gate_mid_v", middle)
    show("dead_time_ps", 1e12 * dead)
    show("overlap_ps", 1e12 * overlap)


def noise():
    folder = run_folder()
    held = read_scalars(folder / "held.txt")
    lnta = read_contributions(folder / "noise_lnta.txt")
    rload = held["rload"]
    lnta_total = lnta["onoise_spectrum"] ** 2 / (4 * rload**2)
    lnta_source = lnta["onoise_rrf"] ** 2 / (4 * rload**2)

    figures = {}
    for phase in ("ip", "in"):
        table = read_contributions(folder / f"noise_{phase}.txt")
        rows = [(noise_class(name), density**2) for name, density in table.items()
                if name != "onoise_spectrum"]
        figures[phase] = noise_figure_db(rows, lnta_total, lnta_source, held[f"zt_{phase}"],
                                         bench_temperature())

    show("nf_db", max(figures.values()))
    show("nf_ip_db", figures["ip"])
    show("nf_in_db", figures["in"])
    show("nf_phase_gap_db", abs(figures["ip"] - figures["in"]))
    reference = lnta_source * T0 / bench_temperature()
    show("nf_lnta_db", 10 * math.log10((lnta_total - lnta_source + reference) / reference))
    show("zbb_ohm", held["zbb"])
    show("rsw_pair_ohm", held["rsw_pair"])
    show("zt_kohm", held["zt_ip"] / 1e3)
    show("gate_high_v", held["gate_high"])
    show("gate_op_gap_mv", 1e3 * max(abs(held["gate_op_ip"] - held["gate_high"]),
                                      abs(held["gate_op_in"] - held["gate_high"])))


def corner_value(name):
    """A corner setting that the sign-off tool passes to the post script."""
    value = os.environ.get(name)
    if value is None:
        raise SystemExit(f"{name} is not set")
    return float(value)


def bench_temperature():
    """Temperature of the run in kelvin."""
    return corner_value("SIGNOFF_TEMP") + 273.15


def noise_class(name):
    """Class of a device's noise by its instance path."""
    if ".xsw.xsw_" in name:
        return "switch"
    if ".nr1" in name or name.startswith("onoise_r"):
        return "resistor"
    return "opamp"


def read_scalars(path):
    values = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise SystemExit(f"{path}: unreadable line {line!r}") from None
    return values


def read_contributions(path):
    """Device totals of a .noise print, in V/rtHz, checked against the
    total: their squares must add up to it."""
    entries = {}
    for line in path.read_text().splitlines():
        name, separator, value = line.partition(" = ")
        if not separator:
            raise SystemExit(f"{path}: unreadable line {line!r}")
        entries[name.strip()] = float(value)
    if "onoise_spectrum" not in entries:
        raise SystemExit(f"{path}: no total output noise")
    devices = [name for name in entries if name.startswith("onoise_")
               and name != "onoise_spectrum"
               and not any(name.startswith(other + "_") or name.startswith(other + " ")
                           for other in entries if other != name and other.startswith("onoise_"))]
    totals = {name: entries[name] for name in devices}
    summed = math.sqrt(sum(value**2 for value in totals.values()))
    if not math.isclose(summed, entries["onoise_spectrum"], rel_tol=0.01):
        raise SystemExit(f"{path}: device noise adds to {summed:.4g}, total is "
                         f"{entries['onoise_spectrum']:.4g}")
    totals["onoise_spectrum"] = entries["onoise_spectrum"]
    return totals


BENCHES = {"frontend": frontend, "iq_phase": iq_phase, "noise": noise}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise SystemExit(f"usage: python -m nonquad.post {{{','.join(BENCHES)}}}")
    BENCHES[sys.argv[1]]()
