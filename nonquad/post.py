"""Figures of the benches that write waveform records.

Run by the sign-off tool after a deck, from the project root, with the run
folder in SIGNOFF_DIR:  python -m nonquad.post BENCH
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from model.frontend import converted_current, norton_current, rf_division
from nonquad.baseband import (CHANNELS, conversion_gm, iq_balance, mean_power, phasor,
                              window_disagreement)
from nonquad.edges import PHASES, dead_time_overlap, iq_error_deg, on_time, onehot_errors
from nonquad.noise import (T0, injected_impedance, noise_class, noise_factor_parts,
                           noise_figure_db)
from nonquad.records import read_record
from nonquad.stages import STAGES, stage_shares, trace_edges

F_LO = 2.14e9
PERIOD = 1 / F_LO

# frontend windows, after en_lo rises at 3 ns
FIRST = (155e-9, 175e-9)
SECOND = (175e-9, 195e-9)
GC_AGREEMENT_DB = 0.1
POWER_AGREEMENT = 0.01

SUPPLIES = ("i_bias", "i_lnta", "i_lo", "i_tia_i", "i_tia_q")
MIXER_RF = ("v_mix_p", "v_mix_n", "i_mix_p", "i_mix_n")
NORTON = ("short_gm_re", "short_gm_im", "zout_re_ohm", "zout_im_ohm")
DIVIDER = tuple(f"div_{name}" for name in PHASES)
GATES = tuple(f"gate_{name}" for name in PHASES)
CHAIN = tuple(f"{stage}_{name}" for stage in ("s1", "s2", "s3", "out") for name in PHASES)

# lo + 2 mhz tone, one baseband period a window from 300 ns
F_TONE = 2e6
TONE_WINDOWS = ((300e-9, 800e-9), (800e-9, 1300e-9))

# switch turn-on above the baseband common mode, for dead time and overlap
SWITCH_THRESHOLD = 0.45

# iq_phase: settled gate bias, each gate's mean at vg and vg steady over the window
GATE_BIAS_GAP = 1e-3
GATE_BIAS_DRIFT = 0.5e-3

# noise bench: TIA outputs against vcm_bb, the held-on level against the running I- gate's
OUTPUT_GAP = 0.010
GATE_GAP = 0.050
BENCH_SHARE = 1e-3
NOISE_SHARES = ("lnta", "switch", "resistor", "opamp1", "opamp2", "cmfb", "bias")

# injection: one 20 MHz period a window, from 100 ns after en_lo
F_INJECT = 20e6
INJECT_WINDOWS = ((103e-9, 153e-9), (153e-9, 203e-9))
INJECT_AGREEMENT = 0.05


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
             *CHANNELS, *SUPPLIES, *MIXER_RF, *DIVIDER, *GATES)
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
    threshold = vcm + SWITCH_THRESHOLD
    dead, overlap = dead_time_overlap(time, gates, threshold, FIRST[0])
    lnta_share = level(time, columns, "i_lnta", *SECOND) / level(time, columns, "i_vdda", *SECOND)

    model = model_gc(time, columns, gc_second, *SECOND)

    show("gc_ms", 1e3 * gc_second)
    for name, value in model.items():
        show(name, value)
    show("gc_first_window_ms", 1e3 * gc_first)
    show("gc_window_gap_db", gc_gap_db)
    show("power_mw", 1e3 * power_second)
    show("power_window_gap_pct", 100 * power_gap)
    show("onehot_errors", errors)
    show("divider_overlap_ps", 1e12 * divider_overlap)
    show("dead_time_ps", 1e12 * dead)
    show("overlap_ps", 1e12 * overlap)
    for name in PHASES:
        show(f"on_time_{name}_pct", 100 * on_time(time, gates[name], threshold, FIRST[0]) / PERIOD)
    show("switch_threshold_v", threshold)
    show("vg", level(time, columns, "vg", *SECOND))
    show("lnta_current_share_pct", 100 * lnta_share)
    for supply in SUPPLIES:
        show(f"{supply[2:]}_ma", 1e3 * level(time, columns, supply, *SECOND))
    if gc_gap_db > GC_AGREEMENT_DB or power_gap > POWER_AGREEMENT:
        raise SystemExit(f"windows disagree: Gc by {gc_gap_db:.3f} dB, power by "
                         f"{100 * power_gap:.2f}%, so the circuit has not settled")


def model_gc(time, columns, gc, begin, end):
    """The model's Gc from the block analyses of the same run, and its error
    against the whole circuit's gc.

    The LNTA copy gives its pin Gm into a short and its output impedance from
    two AC runs. The switched network's RF impedance and its conversion into
    the TIAs are read at lo_core's terminals in the running circuit. Currents
    are differences (i_p - i_n), as in the model.
    """
    values = read_scalars(run_folder() / "norton.txt")
    missing = [name for name in NORTON if name not in values]
    if missing:
        raise SystemExit(f"norton.txt has no {', '.join(missing)}")
    loop_gm = complex(values["short_gm_re"], values["short_gm_im"])
    z_out = complex(values["zout_re_ohm"], values["zout_im_ohm"])

    pins = phasor(time, columns["v(rf_p)"] - columns["v(rf_n)"], F_LO, begin, end)
    v_rf = phasor(time, columns["v_mix_p"] - columns["v_mix_n"], F_LO, begin, end)
    i_rf = phasor(time, columns["i_mix_p"] - columns["i_mix_n"], F_LO, begin, end)
    z_rf = 2 * v_rf / i_rf
    conversion = gc * abs(pins) / abs(i_rf)

    gm_pin = 2 * loop_gm
    division = rf_division(z_out, z_rf)
    i_rf_model = norton_current(gm_pin, 1.0) * division
    gc_model = abs(converted_current(i_rf_model, conversion))
    return {"norton_gm_ms": 1e3 * abs(gm_pin), "zout_re_ohm": z_out.real,
            "zout_im_ohm": z_out.imag, "z_rf_re_ohm": z_rf.real, "z_rf_im_ohm": z_rf.imag,
            "rf_division": abs(division),
            "conversion": conversion, "gc_model_ms": 1e3 * gc_model,
            "gc_model_error_db": 20 * math.log10(gc_model / gc)}


def lo_plus_2mhz():
    """Conversion gain from the RF pins to the differential I output, and the
    I/Q balance, with the tone at LO + 2 MHz, over two baseband periods."""
    names = ("v(rf_p)", "v(rf_n)", "vdda", "v(bb_ip)", "v(bb_in)", "v(bb_qp)", "v(bb_qn)",
             "vcm", "vg_bias")
    time, columns = read_record(run_folder() / "lo_plus_2mhz.txt", names)
    rf = columns["v(rf_p)"] - columns["v(rf_n)"]
    in_phase = columns["v(bb_ip)"] - columns["v(bb_in)"]
    quadrature = columns["v(bb_qp)"] - columns["v(bb_qn)"]

    figures = []
    for begin, end in TONE_WINDOWS:
        pins = phasor(time, rf, F_LO + F_TONE, begin, end)
        out_i = phasor(time, in_phase, F_TONE, begin, end)
        out_q = phasor(time, quadrature, F_TONE, begin, end)
        figures.append((20 * math.log10(abs(out_i) / abs(pins)), *iq_balance(out_i, out_q)))
    (gain_first, *_), (gain, gain_q, phase, rejection) = figures
    gap_db = abs(gain - gain_first)

    show("gain_db", gain)
    show("gain_first_period_db", gain_first)
    show("gain_period_gap_db", gap_db)
    show("iq_gain_imbalance_db", gain_q)
    show("iq_phase_error_deg", phase)
    show("image_rejection_db", rejection)
    show("vg_bias_drift_mv", 1e3 * (level(time, columns, "vg_bias", *TONE_WINDOWS[1])
                                   - level(time, columns, "vg_bias", *TONE_WINDOWS[0])))
    if gap_db > GC_AGREEMENT_DB:
        raise SystemExit(f"baseband periods disagree by {gap_db:.3f} dB, so the circuit has not settled")

def iq_phase():
    """I/Q error of the switch gate edges and its share from each stage of the
    LO chain, with the one-hot count, dead time, overlap and on-time of the
    same run, over its last 16 LO periods."""
    names = ("vdda", "vcm", "vg", "i_lo", "ck", "ckb", *DIVIDER, *CHAIN, *GATES)
    time, columns = read_record(run_folder() / "iq_phase.txt", names)
    period = 2 / float(os.environ.get("SIGNOFF_FIN", 2 * F_LO))
    gates = {name: columns[f"gate_{name}"] for name in PHASES}
    divider = {name: columns[f"div_{name}"] for name in PHASES}
    start = time[-1] - 16 * period
    late = time >= start
    middle = sum((wave[late].max() + wave[late].min()) / 2 for wave in gates.values()) / 4
    vdd = corner_value("SIGNOFF_VDD")
    vcm = float(np.mean(columns["vcm"][late]))
    threshold = vcm + SWITCH_THRESHOLD
    dead, overlap = dead_time_overlap(time, gates, threshold, start)
    _, divider_overlap = dead_time_overlap(time, divider, vdd / 2, start)
    error = iq_error_deg(time, gates, middle, start)

    # the chain from ck and ckb to the gates, each tap at its own mid-level
    clock = {"ip": columns["ck"], "qp": columns["ckb"], "in": columns["ck"], "qn": columns["ckb"]}
    taps = [(clock, vdd / 2, False), (divider, vdd / 2, True)]
    for stage, rising in zip(("s1", "s2", "s3", "out"), (False, True, False, True)):
        taps.append(({name: columns[f"{stage}_{name}"] for name in PHASES}, vdd / 2, rising))
    taps.append((gates, middle, True))
    edges, chain_period = trace_edges(time, taps, start)
    shares = stage_shares(edges, chain_period)

    show("onehot_errors", onehot_errors(time, divider, vdd / 2, period))
    show("divider_overlap_ps", 1e12 * divider_overlap)
    show("error_deg", error)
    for stage, share in zip(STAGES, shares):
        show(f"stage_{stage}_deg", share)
    show("gate_mid_v", middle)
    show("vcm_bb", vcm)
    show("vg", float(np.mean(columns["vg"][late])))
    show("switch_threshold_v", threshold)
    show("dead_time_ps", 1e12 * dead)
    show("overlap_ps", 1e12 * overlap)
    for name in PHASES:
        show(f"on_time_{name}_pct", 100 * on_time(time, gates[name], threshold, start) / period)
    show("lo_core_ma", 1e3 * float(np.mean(columns["i_lo"][late])))
    show("vdda_min_v", float(np.min(columns["vdda"][late])))

    # the gate bias reaches a gate through its bias resistor only, so a settled
    # gate's mean sits at vg
    end, half = time[-1], time[-1] - 8 * period
    bias = level(time, columns, "vg", start, end)
    bias_gap = max(abs(level(time, columns, f"gate_{name}", start, end) - bias) for name in PHASES)
    bias_drift = level(time, columns, "vg", half, end) - level(time, columns, "vg", start, half)
    show("gate_bias_gap_mv", 1e3 * bias_gap)
    show("gate_bias_drift_mv", 1e3 * bias_drift)
    if abs(sum(shares) - error) > 1e-6:
        raise SystemExit(f"stage shares add up to {sum(shares):.6f} deg, the gates read {error:.6f}")
    if bias_gap > GATE_BIAS_GAP or abs(bias_drift) > GATE_BIAS_DRIFT:
        raise SystemExit(f"gate bias not settled: a gate's mean sits {1e3 * bias_gap:.2f} mV from vg, "
                         f"and vg moves {1e3 * bias_drift:.2f} mV over the window")


def noise():
    folder = run_folder()
    check_operating_points(folder / "run.log")
    held = read_scalars(folder / "held.txt")
    temperature = bench_temperature()
    rload = held["rload"]
    lnta = read_contributions(folder / "noise_lnta.txt")
    lnta_rows = [(noise_class(name, carrier=True), density**2 / (4 * rload**2))
                 for name, density in lnta.items() if name != "onoise_spectrum"]
    lnta_total = lnta["onoise_spectrum"] ** 2 / (4 * rload**2)
    lnta_source = sum(density for kind, density in lnta_rows if kind == "source")

    for phase in ("ip", "in"):
        vcm = held[f"vcm_bb_{phase}"]
        gap = max(abs(held[f"out_{name}_{phase}"] - vcm) for name in PHASES)
        if gap > OUTPUT_GAP:
            raise SystemExit(f"{phase} held on: a TIA output sits {1e3 * gap:.1f} mV from "
                             f"vcm_bb at the noise operating point")

    # switches conduct for their measured on-time, overlap included
    duty = held["on_share"]
    figures, parts = {}, {}
    for phase in ("ip", "in"):
        table = read_contributions(folder / f"noise_{phase}.txt")
        rows = [(noise_class(name), density**2) for name, density in table.items()
                if name != "onoise_spectrum"]
        zt = held[f"zt_{phase}"]
        figures[phase] = noise_figure_db(rows, lnta_total, lnta_source, zt, temperature, duty)
        parts[phase] = noise_factor_parts(rows, lnta_rows, zt, temperature, duty)
        factor = 1 + sum(parts[phase].values())
        if not math.isclose(10 * math.log10(factor), figures[phase], abs_tol=1e-3):
            raise SystemExit(f"{phase} held on: class parts give {10 * math.log10(factor):.3f} dB, "
                             f"the whole {figures[phase]:.3f} dB")
        if parts[phase]["bench"] > BENCH_SHARE * factor:
            raise SystemExit(f"{phase} held on: testbench parts add {parts[phase]['bench']:.3g} "
                             f"to the noise factor")

    worst = max(figures, key=figures.get)
    show("nf_db", figures[worst])
    show("nf_ip_db", figures["ip"])
    show("nf_in_db", figures["in"])
    show("nf_phase_gap_db", abs(figures["ip"] - figures["in"]))
    reference = lnta_source * T0 / temperature
    show("nf_lnta_db", 10 * math.log10((lnta_total - lnta_source + reference) / reference))
    show("noise_factor", 1 + sum(parts[worst].values()))
    for kind in NOISE_SHARES:
        show(f"f_{kind}", parts[worst][kind])
    show("zbb_ohm", held["zbb"])
    show("zbb_imag_ohm", held["zbb_im"])
    show("q_share_pct", 100 * held["q_share"])
    show("i_network_ua", 1e6 * held["i_network"])
    show("rsw_pair_ohm", held["rsw_pair"])
    show("zt_kohm", held[f"zt_{worst}"] / 1e3)
    show("gate_on_v", held["gate_on"])
    show("gate_on_in_v", held["gate_on_in"])
    show("gate_low_v", held["gate_low"])
    show("gate_peak_v", held["gate_peak"])
    show("on_share_pct", 100 * held["on_share"])
    # both phases are held on at the level read on the running I+ gate
    gate_gap = abs(held["gate_on_in"] - held["gate_on"])
    show("gate_on_gap_mv", 1e3 * gate_gap)
    if gate_gap > GATE_GAP:
        raise SystemExit(f"I- is held on {1e3 * gate_gap:.0f} mV from the on level of its running gate")


def injection():
    """Baseband impedance of the running circuit from a 20 MHz current
    injected into the I TIA inputs, over two windows that must agree, and
    the supply power of the same run with the RF tone off."""
    names = ("v_ip", "v_in", "vcm", "i_ip", "i_in", "i_qp", "i_qn", "gate_ip", "gate_in",
             "vdda", "i_vdda", *SUPPLIES)
    time, columns = read_record(run_folder() / "injection.txt", names)
    readings = [injected_impedance(time, columns, F_INJECT, begin, end) for begin, end in INJECT_WINDOWS]
    (z_first, share_first), (z_second, share_second) = readings
    gap = abs(z_second.real / z_first.real - 1)

    vcm = level(time, columns, "vcm", *INJECT_WINDOWS[1])
    late = time >= INJECT_WINDOWS[1][0]
    gate = columns["gate_ip"][late]
    above = gate > vcm + SWITCH_THRESHOLD
    show("zinj_ohm", z_second.real)
    show("zinj_imag_ohm", z_second.imag)
    show("zinj_first_window_ohm", z_first.real)
    show("zinj_window_gap_pct", 100 * gap)
    show("q_share_pct", 100 * share_second)
    show("q_share_first_window_pct", 100 * share_first)
    show("gate_on_v", gate[above].mean())
    show("on_share_pct", 100 * above.mean())
    vdd = level(time, columns, "vdda", *INJECT_WINDOWS[1])
    show("power_mw", 1e3 * mean_power(time, columns["i_vdda"], vdd, *INJECT_WINDOWS[1]))
    for supply in SUPPLIES:
        show(f"{supply[2:]}_ma", 1e3 * level(time, columns, supply, *INJECT_WINDOWS[1]))
    if gap > INJECT_AGREEMENT:
        raise SystemExit(f"windows disagree on the impedance by {100 * gap:.1f}%, so the circuit "
                         f"has not settled")


def check_operating_points(log):
    """A failed operating point silently becomes a transient one, which can
    leave the op-amps anywhere, so any sign of it fails the bench."""
    if not log.exists():
        raise SystemExit(f"{log}: missing")
    for line in log.read_text(errors="replace").splitlines():
        lowered = line.lower()
        if "stepping failed" in lowered or "transient op" in lowered:
            raise SystemExit(f"{log}: operating point did not converge: {line.strip()}")


def corner_value(name):
    """A corner setting that the sign-off tool passes to the post script."""
    value = os.environ.get(name)
    if value is None:
        raise SystemExit(f"{name} is not set")
    return float(value)


def bench_temperature():
    """Temperature of the run in kelvin."""
    return corner_value("SIGNOFF_TEMP") + 273.15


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


BENCHES = {"frontend": frontend, "iq_phase": iq_phase, "noise": noise, "injection": injection,
           "lo_plus_2mhz": lo_plus_2mhz}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise SystemExit(f"usage: python -m nonquad.post {{{','.join(BENCHES)}}}")
    BENCHES[sys.argv[1]]()
