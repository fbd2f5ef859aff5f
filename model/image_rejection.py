"""Image rejection of one mismatch sample at LO + 2 MHz.

Run by the sign-off tool as the command of bench image_rejection, once for
each fixed seed:  python -m model.image_rejection

The sample's network bench gives the I/Q phase error of the switch gate
edges and the network's baseband impedance with its rotation, and its TIA
bench the transimpedance and input impedance of the I and Q TIAs, each with
the seed's mismatch. The model turns them into the gain and phase imbalance
at the TIA outputs and the image rejection (model.frontend).
"""

import cmath
import math

from model import frontend
from model.bench import (F_BASEBAND, BenchError, at, environment, network_figures, run_deck, show,
                         tia_figures)
from model.frontend import ModelError
from model.readings import ReadingError, read_figures, read_table
from nonquad.edges import EdgeError, PHASES, iq_error_deg

def gate_error_deg(folder):
    """I/Q phase error (degrees, Q late positive) of the gate rising edges
    over the network bench's first window, at the mid-level of the gate
    swing as the iq_phase bench reads it."""
    scalars = read_figures((folder / "network.txt").read_text(), ("first_begin", "inject"))
    names = tuple(f"gate_{name}" for name in PHASES)
    time, columns = read_table(folder / "network_record.txt", "time", names)
    inside = (time >= scalars["first_begin"]) & (time <= scalars["inject"])
    gates = {name: columns[f"gate_{name}"][inside] for name in PHASES}
    middle = sum((wave.max() + wave.min()) / 2 for wave in gates.values()) / 4
    return iq_error_deg(time[inside], gates, middle, scalars["first_begin"])


def sample_image_rejection(network, tia, phase_error_deg, frequency=F_BASEBAND):
    """Gain imbalance (dB), phase imbalance (degrees) and image rejection
    (dB) at the TIA outputs for a tone at LO + frequency."""
    short = frontend.tone_current(1.0, phase_error_deg)
    into = frontend.tia_currents(short, network["z_baseband"], network["z_cross"],
                                 at(tia, "zin_i", frequency), at(tia, "zin_q", frequency))
    v_i, v_q = frontend.output_voltages(into, at(tia, "zt_i", frequency), at(tia, "zt_q", frequency))
    gain, phase = frontend.imbalance(v_i, v_q)
    return gain, phase, frontend.image_rejection_db(v_i, v_q)


def main():
    folder, header, netlist, vdd = environment()
    cpu = {name: run_deck(name, folder, header, netlist) for name in ("network", "tia")}
    network = network_figures(folder / "network", vdd)
    tia = tia_figures(folder / "tia", (folder / "tia" / "run.log").read_text())
    error = gate_error_deg(folder / "network")
    gain, phase, rejection = sample_image_rejection(network, tia, error)

    ratio = at(tia, "zt_q", F_BASEBAND) / at(tia, "zt_i", F_BASEBAND)
    show("irr_db", rejection)
    show("gain_imbalance_db", gain)
    show("phase_imbalance_deg", phase)
    show("gate_error_deg", error)
    show("tia_gain_mismatch_pct", 100 * (abs(ratio) - 1))
    show("tia_phase_mismatch_deg", math.degrees(cmath.phase(ratio)))
    show("zbb_ohm", network["z_baseband"])
    show("zbb_cross_ohm", network["z_cross"])
    for name, seconds in cpu.items():
        show(f"cpu_{name}_s", seconds)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ReadingError, ModelError, EdgeError, OSError, KeyError, ValueError) as error:
        raise SystemExit(f"image rejection bench failed: {error}") from None
