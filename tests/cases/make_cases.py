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


def pulse(time, start, width):
    """Trapezoid pulses of the LO period with linear edges of EDGE."""
    phase = np.mod(time - start, PERIOD)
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
    q_bb = scale * gc * amplitude * np.sin(theta) / 2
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


if __name__ == "__main__":
    edge_cases()
    baseband_cases()
