"""Writes the synthetic records in this folder. Run from the project root:
python tests/cases/make_cases.py"""

from pathlib import Path
import sys

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from nonquad.records import write_record  # noqa: E402

HERE = Path(__file__).resolve().parent
F_LO = 2.14e9
PERIOD = 1 / F_LO
VDD = 1.2
EDGE = 20e-12


def pulse(time, start, width, period=PERIOD):
    """Trapezoid pulses of the LO period with linear edges of EDGE."""
    phase = np.mod(time - start, period)
    rise = np.clip(phase / EDGE, 0, 1)
    fall = np.clip((phase - width) / EDGE, 0, 1)
    return VDD * (rise - fall)


def four_phase(time, q_shift_deg=0.0, widths=None, offsets=None):
    widths = widths or [PERIOD / 4] * 4
    offsets = offsets or [0.0] * 4
    shift = q_shift_deg / 360 * PERIOD
    starts = [0.0, PERIOD / 4 + shift, PERIOD / 2, 3 * PERIOD / 4 + shift]
    names = ["ip", "qp", "in", "qn"]
    return {n: pulse(time, s + o, w) for n, s, w, o in zip(names, starts, widths, offsets)}


def edge_cases():
    time = np.arange(0, 20 * PERIOD, 5e-12)
    write_record(HERE / "edges_ideal.txt", time, four_phase(time))
    write_record(HERE / "edges_q_late.txt", time, four_phase(time, q_shift_deg=1.2))
    write_record(HERE / "edges_q_early.txt", time, four_phase(time, q_shift_deg=-0.7))

    swapped = four_phase(time)
    swapped = {"ip": swapped["qp"], "qp": swapped["ip"], "in": swapped["qn"], "qn": swapped["in"]}
    write_record(HERE / "edges_swapped.txt", time, swapped)

    missing = four_phase(time)
    del missing["qn"]
    write_record(HERE / "edges_missing.txt", time, missing)

    lines = (HERE / "edges_ideal.txt").read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[2], "x.y", 1)
    (HERE / "edges_garbled.txt").write_text("\n".join(lines) + "\n")

    # Q+ stuck high for three whole periods near the end
    stuck = four_phase(time)
    window = (time > 14.6 * PERIOD) & (time < 17.6 * PERIOD)
    stuck["qp"][window] = VDD
    write_record(HERE / "edges_stuck.txt", time, stuck)

    # hand-overs: I+ short by 10 ps and Q+ by 4 ps, then the other way round
    width = PERIOD / 4
    write_record(HERE / "edges_dead_ip.txt", time,
                 four_phase(time, widths=[width - 10e-12, width - 4e-12, width, width]))
    write_record(HERE / "edges_dead_qp.txt", time,
                 four_phase(time, widths=[width - 4e-12, width - 10e-12, width, width]))

    # overlaps: I- long by 6 ps and Q- by 15 ps, then the other way round
    write_record(HERE / "edges_overlap_in.txt", time,
                 four_phase(time, widths=[width, width, width + 6e-12, width + 15e-12]))
    write_record(HERE / "edges_overlap_qn.txt", time,
                 four_phase(time, widths=[width, width, width + 15e-12, width + 6e-12]))

    # one hand-over of 20 ps (under a sixteenth of the period) and one of 40 ps
    write_record(HERE / "edges_overlap_short.txt", time,
                 four_phase(time, widths=[width + 20e-12, width, width + 20e-12, width]))
    write_record(HERE / "edges_overlap_long.txt", time,
                 four_phase(time, widths=[width, width + 40e-12, width, width]))


def baseband(name, phase_deg, scale=1.0, f_rf=F_LO, swap_pn=False, swap_iq=False, drop=None):
    """RF of 10 mV amplitude and TIA currents of a 26.7 mS front end."""
    time = np.arange(0, 10e-9, 20e-12)
    amplitude, gc = 10e-3, 26.7e-3
    f_bb = f_rf - F_LO
    theta = 2 * np.pi * f_bb * time + np.radians(phase_deg)
    ripple = 0.3 * gc * amplitude * np.cos(2 * np.pi * 2 * F_LO * time)
    i_bb = scale * gc * amplitude * np.cos(theta) / 2
    # with the order I+, Q+, I-, Q-, Q leads I for a tone above the LO
    q_bb = -scale * gc * amplitude * np.sin(theta) / 2
    columns = {
        "v(rf_p)": 0.5 * amplitude * np.cos(2 * np.pi * f_rf * time),
        "v(rf_n)": -0.5 * amplitude * np.cos(2 * np.pi * f_rf * time),
        "i_ip": i_bb + ripple, "i_in": -i_bb + ripple,
        "i_qp": q_bb - ripple, "i_qn": -q_bb - ripple,
    }
    if swap_pn:
        for a, b in (("i_ip", "i_in"), ("i_qp", "i_qn")):
            columns[a], columns[b] = columns[b], columns[a]
    if swap_iq:
        columns["i_ip"], columns["i_qp"] = columns["i_qp"], columns["i_ip"]
        columns["i_in"], columns["i_qn"] = columns["i_qn"], columns["i_in"]
    if drop:
        del columns[drop]
    write_record(HERE / name, time, columns)


def baseband_cases():
    baseband("gc_phase0.txt", 0)
    baseband("gc_phase37.txt", 37)
    baseband("gc_phase90.txt", 90)
    baseband("gc_half.txt", 37, scale=0.5)
    baseband("gc_swap_pn.txt", 37, swap_pn=True)
    baseband("gc_missing.txt", 37, drop="i_qn")
    baseband("gc_offset.txt", 37, f_rf=F_LO + 200e6)
    baseband("gc_offset_iq_swapped.txt", 37, f_rf=F_LO + 200e6, swap_iq=True)


# stage shares of the chain record, in degrees: ckb late, then one phase late at
# each of a few stages
CHAIN_LATE_DEG = {"lo_input": {"qp": 0.5, "qn": 0.5}, "divider": {"ip": 0.8}, "driver_1": {"qn": 1.0},
                  "driver_3": {"in": 0.6}, "driver_4": {"qp": 0.4, "qn": 0.4}}
CHAIN_DELAY_PS = {"divider": 30, "driver_1": 20, "driver_2": 25, "driver_3": 20, "driver_4": 25,
                  "gate_coupling": -3}
CHAIN_TAPS = (("divider", "div", 1), ("driver_1", "s1", -1), ("driver_2", "s2", 1), ("driver_3", "s3", -1),
              ("driver_4", "out", 1), ("gate_coupling", "gate", 1))


def chain_record(swap_stage=None):
    """CK, CKB and the rising pulses at every tap of the LO chain."""
    time = np.arange(0, 20 * PERIOD, 2e-12)
    names = ["ip", "qp", "in", "qn"]
    starts = dict(zip(names, np.array([0.0, 0.25, 0.5, 0.75]) * PERIOD + 2e-9))
    for name in names:
        starts[name] += CHAIN_LATE_DEG["lo_input"].get(name, 0.0) / 360 * PERIOD

    # ck falls at the I edges and ckb at the Q edges, twice a period each
    columns = {}
    for wave, phase in (("ck", "ip"), ("ckb", "qp")):
        columns[wave] = VDD - pulse(time, starts[phase], PERIOD / 4, PERIOD / 2)
    width = PERIOD / 4 + 10e-12
    for stage, tap, sign in CHAIN_TAPS:
        for name in names:
            starts[name] += CHAIN_DELAY_PS[stage] * 1e-12
            starts[name] += CHAIN_LATE_DEG.get(stage, {}).get(name, 0.0) / 360 * PERIOD
            wave = pulse(time, starts[name], width)
            columns[f"{tap}_{name}"] = wave if sign > 0 else VDD - wave
    if swap_stage:
        for a, b in (("ip", "qp"), ("in", "qn")):
            columns[f"{swap_stage}_{a}"], columns[f"{swap_stage}_{b}"] = (
                columns[f"{swap_stage}_{b}"], columns[f"{swap_stage}_{a}"])
    return time, columns


def stage_log(folder, shares, error=None, drop=None):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["onehot_errors = 0", f"error_deg = {sum(shares.values()) if error is None else error:.6g}"]
    lines += [f"stage_{name}_deg = {value:.6g}" for name, value in shares.items() if name != drop]
    (folder / "post.log").write_text("\n".join(lines) + "\n")


def chain_cases():
    time, columns = chain_record()
    write_record(HERE / "chain_known.txt", time, columns)
    time, columns = chain_record(swap_stage="s2")
    write_record(HERE / "chain_swapped.txt", time, columns)
    time, columns = chain_record()
    del columns["s3_qn"]
    write_record(HERE / "chain_missing.txt", time, columns)

    # five samples: driver_1 has sigma 0.2 deg and driver_3 0.1 deg, uncorrelated
    stages = ("lo_input", "divider", "driver_1", "driver_2", "driver_3", "driver_4", "gate_coupling")
    first = np.array([1, -1, 1, -1, 0]) * 0.2
    second = np.array([1, 1, -1, -1, 0]) * 0.1
    for index in range(5):
        shares = dict.fromkeys(stages, 0.0)
        shares["lo_input"] = 0.05
        shares["driver_1"] = float(first[index])
        shares["driver_3"] = float(second[index])
        stage_log(HERE / "stage_samples" / f"tt_sample_{index + 1}", shares)
    shares = dict.fromkeys(stages, 0.1)
    for index in range(3):
        stage_log(HERE / "stage_samples_missing" / f"tt_sample_{index + 1}", shares,
                  drop="driver_3" if index == 1 else None)
        stage_log(HERE / "stage_samples_sum" / f"tt_sample_{index + 1}", shares,
                  error=0.9 if index == 2 else None)

    # four samples with a figure, one whose run printed none, one without a folder
    for index, error in enumerate((0.1, -0.1, 0.3, -0.3)):
        stage_log(HERE / "error_samples" / f"tt_sample_{index + 1}", {"driver_1": error})
    folder = HERE / "error_samples" / "tt_sample_5"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text("Traceback (most recent call last):\n"
                                     "    dead, overlap = dead_time_overlap(time, gates, threshold, start)\n"
                                     "nonquad.edges.EdgeError: phases qn and ip do not toggle\n")


def gate_bias_cases():
    """The chain record with the supply, vcm, the lo_core current, and vg at the
    gates' mean."""
    time, columns = chain_record()
    window = time >= time[-1] - 16 * PERIOD
    settled = float(np.mean(columns["gate_ip"][window]))
    extra = {"vdda": np.full_like(time, VDD), "vcm": np.full_like(time, 0.3), "vg": np.full_like(time, settled),
             "i_lo": np.full_like(time, 0.01)}
    write_record(HERE / "gate_bias_settled.txt", time, {**extra, **columns})


def injection_cases():
    """A 20 MHz current into a 300 ohm network, 5% of it out by Q, with a
    4.28 GHz ripple and a settling drift on every column."""
    time = np.arange(100e-9, 205e-9, 25e-12)
    tone = 2 * np.pi * 20e6 * time
    into_i = 3e-6 * np.cos(tone + 0.3)
    ripple = np.cos(2 * np.pi * 4.28e9 * time)
    drift = (time - 100e-9) / 100e-9
    columns = {
        "v_ip": 0.3 + 150 * into_i + 2e-4 * ripple + 1e-4 * drift,
        "v_in": 0.3 - 150 * into_i + 2e-4 * ripple + 1e-4 * drift,
        "vcm": np.full_like(time, 0.3),
        "i_ip": -into_i + 5e-5 * ripple + 1e-6 * drift,
        "i_in": into_i + 5e-5 * ripple + 1e-6 * drift,
        "i_qp": 0.05 * into_i + 5e-5 * ripple,
        "i_qn": -0.05 * into_i + 5e-5 * ripple,
    }
    write_record(HERE / "inject_300.txt", time, columns)
    doubled = dict(columns, i_ip=columns["i_ip"] / 2, i_in=columns["i_in"] / 2)
    write_record(HERE / "inject_600.txt", time, doubled)
    missing = dict(columns)
    del missing["i_qn"]
    write_record(HERE / "inject_missing.txt", time, missing)


if __name__ == "__main__":
    edge_cases()
    baseband_cases()
    chain_cases()
    injection_cases()
    gate_bias_cases()
