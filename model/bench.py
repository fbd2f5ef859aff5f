"""Model bench: conversion gain at LO + 2 MHz and wake-up at one corner.

Run by the sign-off tool as the command of bench model, from the project
root:  python -m model.bench

Each block bench under benches/model runs at the tool's corner in its own
folder of the run folder, with the tool's header and netlist, and the model
combines their figures (model.frontend, model.wakeup).
"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from model import frontend, readings, wakeup
from model.frontend import ModelError
from model.readings import ReadingError
from model.wakeup import WakeUpError
from nonquad.command import absolute_includes, failed
from nonquad.edges import EdgeError

DECKS = Path("benches/model")
SEQUENCER = Path("rtl/sequencer.sv")
F_LO = 2.14e9
PERIOD = 1 / F_LO
F_BASEBAND = 2e6
F_WIDE = 20e6

# settling bounds of the start-ups
CURRENT_SHARE = 0.05
CM_BAND = 0.010
GATE_BAND = 0.010
LO_BAND_DB = 1.0
FIT_ERROR = 0.02
# agreement of the two halves of each network window
HALVES = 0.01


class BenchError(RuntimeError):
    pass


def with_parameters(text, values):
    """The deck with the named .param values replaced, each exactly once."""
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\b.*\b{name}\s*=\s*)(\S+)", re.MULTILINE | re.IGNORECASE)
        text, count = pattern.subn(lambda match: f"{match.group(1)}{value}", text)
        if count != 1:
            raise BenchError(f"deck sets .param {name} {count} times")
    return text


def assemble(deck, header, netlist, values=None):
    """A block deck with the tool's header and netlist and its own includes
    made absolute."""
    lines = absolute_includes(Path(deck).read_text(), Path(deck).parent)
    if not lines or ".endc" not in [line.strip().lower() for line in lines]:
        raise BenchError(f"{deck} has no title or no control block")
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"
    return with_parameters(text, values or {})


def run_deck(name, folder, header, netlist, values=None):
    """Run one block deck in its own folder; its analysis time (s) on success."""
    here = Path(folder) / name
    here.mkdir(parents=True, exist_ok=True)
    (here / "run.sp").write_text(assemble(DECKS / f"{name}.sp", header, netlist, values))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=here, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (here / "run.log").write_text(output)
    if failed(output, result.returncode):
        for line in output.splitlines()[-15:]:
            print(line)
        raise BenchError(f"{name}: ngspice failed with status {result.returncode}")
    seconds = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", output)
    if not seconds:
        raise BenchError(f"{name}: ngspice printed no analysis time, so it did not finish")
    return float(seconds[-1])


def show(name, value):
    print(f"{name} = {value:.6g}")


def lnta_figures(here):
    """Pin Gm and output impedance at LO - 2 MHz, LO and LO + 2 MHz."""
    frequency, columns = readings.read_table(here / "lnta_record.txt", "frequency",
                                             ("gm_re", "gm_im", "zout_re", "zout_im"))
    expected = np.array([F_LO - F_BASEBAND, F_LO, F_LO + F_BASEBAND])
    if len(frequency) != 3 or np.max(np.abs(frequency - expected)) > 1:
        raise BenchError("lnta record is not at LO - 2 MHz, LO and LO + 2 MHz")
    gm = columns["gm_re"] + 1j * columns["gm_im"]
    zout = columns["zout_re"] + 1j * columns["zout_im"]
    return {"gm": gm[1], "zout": zout[1], "gm_offset": gm[2], "zout_offset": zout[2]}


def tia_figures(here, output):
    """Input impedance and transimpedance of the I and Q TIAs against frequency."""
    names = ("zin_i_re", "zin_i_im", "zin_q_re", "zin_q_im", "zt_i_re", "zt_i_im", "zt_q_re", "zt_q_im")
    frequency, columns = readings.read_table(here / "tia_record.txt", "frequency", names)
    figures = readings.read_figures(output, ("tia_zin_1khz_ohm", "tia_zt_1khz_ohm"))
    table = {"frequency": frequency}
    for name in ("zin_i", "zin_q", "zt_i", "zt_q"):
        table[name] = columns[f"{name}_re"] + 1j * columns[f"{name}_im"]
    table["zin_dc"] = figures["tia_zin_1khz_ohm"]
    table["zt_dc"] = figures["tia_zt_1khz_ohm"]
    return table


def at(table, name, frequency):
    """A TIA figure at a frequency of its grid."""
    index = np.nonzero(np.abs(table["frequency"] - frequency) < 1)[0]
    if len(index) != 1:
        raise BenchError(f"the tia record has no point at {frequency / 1e6:g} MHz")
    return complex(table[name][index[0]])


NETWORK_COLUMNS = ("v_pin", "v_net", "i_net_p", "i_net_n", "gate_bias", "v_ip", "v_in", "v_qp", "v_qn",
                   "i_ip", "i_in", "i_qp", "i_qn", "gate_ip", "gate_qp", "gate_in", "gate_qn",
                   "drv_ip", "drv_qp", "drv_in", "drv_qn")
NETWORK_SCALARS = ("vcm_op", "gate_bias_op", "en_lo", "release", "first_begin", "inject",
                   "second_begin", "periods")


def network_figures(here, vdd):
    """RF impedance, conversion, baseband impedance and LO start of the
    switched network, from its record."""
    scalars = readings.read_figures((here / "network.txt").read_text(), NETWORK_SCALARS)
    time, columns = readings.read_table(here / "network_record.txt", "time", NETWORK_COLUMNS)
    span = scalars["periods"] * PERIOD
    first = (scalars["first_begin"], scalars["first_begin"] + span)
    second = (scalars["second_begin"], scalars["second_begin"] + span)
    if first[1] > scalars["inject"] or second[1] > time[-1]:
        raise BenchError("network windows overlap the injection or pass the end of the record")

    windows = {}
    for name, (begin, end) in (("first", first), ("second", second)):
        middle = begin + span / 2
        whole = readings.network_window(time, columns, begin, end)
        halves = [readings.network_window(time, columns, *part)
                  for part in ((begin, middle), (middle, end))]
        for key in ("x_load", "i_switch", "v_port"):
            gap = abs(halves[1][key] - halves[0][key]) / abs(whole[key])
            if gap > HALVES:
                raise BenchError(f"network {name} window: {key} moves by {100 * gap:.2f}% "
                                 f"between its halves, so it has not settled")
        windows[name] = whole

    base = windows["first"]
    z_network = base["v_net"] / (base["i_switch"] / 2)
    conversion = base["x_load"] / base["i_switch"]
    z_baseband, z_cross, q_share = readings.baseband_impedance(base, windows["second"])
    z_load = 2 * base["v_port"] / base["x_load"]

    # lo start: the converted current within LO_BAND_DB of its settled level
    ends, i_mean = readings.period_means(time, columns["i_ip"] - columns["i_in"], PERIOD,
                                         scalars["en_lo"], first[1])
    _, q_mean = readings.period_means(time, columns["i_qp"] - columns["i_qn"], PERIOD,
                                      scalars["en_lo"], first[1])
    lo_start = readings.settled_after(ends, np.abs(i_mean + 1j * q_mean), abs(base["x_load"]),
                                      scalars["en_lo"], LO_BAND_DB)

    # drivers: the release with every output high, if the input buffer gives one, then the
    # pulse duty
    drives = {name: columns[f"drv_{name}"] for name in ("ip", "qp", "in", "qn")}
    release, duty = readings.driver_release(time, drives, vdd, PERIOD, first)

    gate_mean = readings.level(time, columns["gate_bias"], *first)
    gate_late = readings.level(time, columns["gate_bias"], *second)
    return {"z_network": z_network, "conversion": conversion, "z_baseband": z_baseband,
            "z_cross": z_cross, "q_share": q_share, "z_load": z_load,
            "gc_load": base["x_load"] / base["v_pin"], "i_switch_per_volt": base["i_switch"] / base["v_pin"],
            "lo_start": lo_start, "release": release, "duty": duty,
            "gate_bias_offset": gate_mean - scalars["gate_bias_op"], "gate_bias_drift": gate_late - gate_mean}


STARTUP_COLUMNS = ("i_tia_bias", "i_lnta", "i_lnta_on", "vcm", "gate_bias", "gate_ip", "gate_qp",
                   "gate_in", "gate_qn", "cm_i", "cm_q")


def startup_figures(here):
    """Start-up of the bias, the LNTA's DC blocks, the LNTA, the TIAs and
    the switch gate bias, each from its own enable."""
    scalars = readings.read_figures((here / "startup.txt").read_text(), ("en_bias", "en_tia", "en_lnta"))
    time, columns = readings.read_table(here / "startup_record.txt", "time", STARTUP_COLUMNS)
    en_bias, en_tia, en_lnta = scalars["en_bias"], scalars["en_tia"], scalars["en_lnta"]

    # the bias is judged before the tias start, which load it differently
    before = time < en_tia
    bias = max(readings.settle_time(time[before], columns[name][before], en_bias,
                                    share=CURRENT_SHARE)
               for name in ("i_tia_bias", "vcm"))
    gate = max(readings.settle_time(time[before], columns[name][before], en_bias, band=GATE_BAND)
               for name in ("gate_bias", "gate_ip", "gate_qp", "gate_in", "gate_qn"))
    lnta_dc = readings.settle_time(time, columns["i_lnta"], en_bias, share=CURRENT_SHARE)
    lnta = readings.settle_time(time, columns["i_lnta_on"], en_lnta, share=CURRENT_SHARE)
    tia = max(readings.settle_time(time, columns[name] - columns["vcm"], en_tia, band=CM_BAND, final=0.0)
              for name in ("cm_i", "cm_q"))
    return {"bias": bias, "gate_bias": gate, "lnta_dc": lnta_dc, "lnta": lnta, "tia": tia}


def gate_kick_figures(here):
    """Time for the switch gate bias to return within GATE_BAND of its
    operating point after the LO chain starts, driven by its mean."""
    scalars = readings.read_figures((here / "gate_kick.txt").read_text(), ("gate_bias_op", "start"))
    names = ("gate_bias", "gate_ip", "gate_qp", "gate_in", "gate_qn")
    time, columns = readings.read_table(here / "gate_kick_record.txt", "time", names)
    return max(readings.settle_time(time, columns[name], scalars["start"], band=GATE_BAND,
                                    final=scalars["gate_bias_op"]) for name in names)


def baseband_response(table, network, magnitude, frequencies):
    """I output (V) against baseband frequency for a tone of the given
    short-circuit magnitude (A), with the network's baseband impedance held
    at its DC value and each TIA's input impedance and transimpedance at f."""
    response = []
    for frequency in frequencies:
        short = frontend.tone_current(magnitude)
        into = frontend.tia_currents(short, network["z_baseband"], network["z_cross"],
                                     at(table, "zin_i", frequency), at(table, "zin_q", frequency))
        response.append(frontend.output_voltages(into, at(table, "zt_i", frequency),
                                                 at(table, "zt_q", frequency))[0])
    return np.array(response)


def environment():
    """Run folder, header, netlist and supply that the sign-off tool gives a command."""
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not header or not netlist or not vdd:
        raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST or SIGNOFF_VDD is not set")
    return Path(folder), header, netlist, float(vdd)


def main():
    folder, header, netlist, vdd = environment()
    wakeup.sequencer_slots(SEQUENCER)

    cpu = {}
    for name in ("lnta", "tia", "network", "startup"):
        cpu[name] = run_deck(name, folder, header, netlist)
    network = network_figures(folder / "network", vdd)
    cpu["gate_kick"] = run_deck("gate_kick", folder, header, netlist,
                                {"release": f"{network['release']:.4g}",
                                 "duty": f"{network['duty']:.4g}"})
    evaluate(folder, vdd, cpu)


def evaluate(folder, vdd, cpu):
    """The model from the block benches' records in folder; prints its figures."""
    slots = wakeup.sequencer_slots(SEQUENCER)
    lnta = lnta_figures(folder / "lnta")
    tia = tia_figures(folder / "tia", (folder / "tia" / "run.log").read_text())
    network = network_figures(folder / "network", vdd)
    startup = startup_figures(folder / "startup")
    startup["gate_kick"] = gate_kick_figures(folder / "gate_kick")
    startup["lo"] = network["lo_start"]

    # conversion transconductance at the LO, into the TIAs
    z_tia_dc = tia["zin_dc"]
    z_baseband = complex(network["z_baseband"], network["z_cross"])
    gc = frontend.conversion_transconductance(lnta["gm"], lnta["zout"], network["z_network"],
                                              network["conversion"], z_baseband, network["z_load"], z_tia_dc)
    division = frontend.rf_division(lnta["zout"], network["z_network"])
    norton = frontend.norton_current(lnta["gm"], 1.0) * division
    norton_check = 20 * np.log10(abs(network["i_switch_per_volt"]) / abs(norton))

    # the tone at LO + f: into shorted baseband ports, with the Norton source and division at LO + f
    short_dc = abs(frontend.conversion_transconductance(lnta["gm"], lnta["zout"], network["z_network"],
                                                        network["conversion"], z_baseband,
                                                        network["z_load"], 0.0))
    offset = frontend.rf_division(lnta["zout_offset"], network["z_network"]) * lnta["gm_offset"]
    short = short_dc * abs(offset / (division * lnta["gm"]))
    v_out = baseband_response(tia, network, short, [F_BASEBAND, F_WIDE])
    gain = frontend.gain_db(v_out[0], 1.0)
    gain_wide = frontend.gain_db(v_out[1], 1.0)

    # wake-up, with the envelope of the I TIA's own transimpedance
    band = tia["frequency"] <= 50e6
    wake, parts = wakeup.wake_up(slots, startup, tia["frequency"][band], tia["zt_i"][band], F_BASEBAND)
    if parts["fit_error"] > FIT_ERROR:
        raise BenchError(f"the transimpedance fits only within {100 * parts['fit_error']:.1f}%")

    # i/q balance without mismatch, from this corner's gate edges and network
    from model.image_rejection import gate_error_deg, sample_image_rejection
    edges = gate_error_deg(folder / "network")
    iq_gain, iq_phase, rejection = sample_image_rejection(network, tia, edges)

    show("gain_db", gain)
    show("wake_up_us", wake * 1e6)
    show("iq_gain_imbalance_db", iq_gain)
    show("iq_phase_error_deg", iq_phase)
    show("image_rejection_db", rejection)
    show("gate_error_deg", edges)
    show("gc_ms", abs(gc) * 1e3)
    show("gain_20mhz_db", gain_wide)
    show("gc_times_zt_2mhz_db", 20 * np.log10(abs(gc) * abs(at(tia, "zt_i", F_BASEBAND))))
    show("lnta_gm_ms", abs(lnta["gm"]) * 1e3)
    show("lnta_gm_deg", np.degrees(np.angle(lnta["gm"])))
    show("lnta_zout_re_ohm", lnta["zout"].real)
    show("lnta_zout_im_ohm", lnta["zout"].imag)
    show("lnta_gm_2142_ms", abs(lnta["gm_offset"]) * 1e3)
    show("lnta_zout_2142_re_ohm", lnta["zout_offset"].real)
    show("lnta_zout_2142_im_ohm", lnta["zout_offset"].imag)
    show("network_z_re_ohm", network["z_network"].real)
    show("network_z_im_ohm", network["z_network"].imag)
    show("rf_division", abs(division))
    show("rotation_deg", np.degrees(np.angle(division)))
    show("norton_check_db", norton_check)
    show("conversion", abs(network["conversion"]))
    show("conversion_ideal_db", 20 * np.log10(abs(network["conversion"]) / frontend.IDEAL_CONVERSION))
    show("zbb_ohm", network["z_baseband"])
    show("zbb_cross_ohm", network["z_cross"])
    show("zbb_rotation_deg", np.degrees(np.angle(z_baseband)))
    show("q_share_pct", 100 * network["q_share"])
    show("load_ohm", network["z_load"].real)
    show("gc_load_ms", abs(network["gc_load"]) * 1e3)
    show("tia_zin_dc_ohm", z_tia_dc)
    for label, frequency in (("2mhz", F_BASEBAND), ("20mhz", F_WIDE)):
        zin = at(tia, "zin_i", frequency)
        show(f"tia_zin_{label}_re_ohm", zin.real)
        show(f"tia_zin_{label}_im_ohm", zin.imag)
        show(f"tia_zt_{label}_ohm", abs(at(tia, "zt_i", frequency)))
    show("tia_zt_dc_ohm", tia["zt_dc"])
    show("gate_bias_offset_mv", 1e3 * network["gate_bias_offset"])
    show("gate_bias_drift_mv", 1e3 * network["gate_bias_drift"])
    show("lo_release_ns", 1e9 * network["release"])
    show("drive_duty_pct", 100 * network["duty"])
    for name in wakeup.STARTUPS:
        show(f"startup_{name}_ns", 1e9 * startup[name])
    show("en_lo_ns", 1e9 * parts["en_lo"])
    show("signal_ready_ns", 1e9 * parts["ready_signal"])
    show("envelope_ns", 1e9 * parts["envelope"])
    show("envelope_fit_error_pct", 100 * parts["fit_error"])
    for name, seconds in cpu.items():
        show(f"cpu_{name}_s", seconds)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ReadingError, ModelError, WakeUpError, EdgeError, OSError, KeyError,
            ValueError) as error:
        raise SystemExit(f"model bench failed: {error}") from None
