"""Double-sideband noise figure of the front end from two .noise runs.

The LNTA's output noise current at the LO frequency reaches baseband through
the 25%-duty mixer with a power factor of (sqrt(2)/pi)^2 from each sideband,
and both sidebands count. The switch-plus-TIA run holds one phase on, so the
channel noise of its switches is weighted by the share of time that a switch
pair connects that TIA (two phases, each on for its share of the period).
Feedback resistor, op-amp and common-mode feedback noise reach the output all
the time and are not weighted.

The baseband impedance of the switched network, which sets the op-amp noise
gain, is read from a current injected into the TIA inputs of a running mixer.
"""

import math
import re
from pathlib import Path

import numpy as np

SIDEBAND_POWER = 2 / math.pi**2
DUTY = 0.25
PHASES_PER_TIA = 2
T0 = 290.0

# classes of the held-on run, and those of the lnta run
CLASSES = ("switch", "resistor", "opamp1", "opamp2", "cmfb", "bias", "bench")
LNTA_CLASSES = ("lnta", "bias", "source", "bench")

CMFB_DEVICES = re.compile(r"x(swc|ct|rd|cs|cr|dx|dy)\d*$")


class NoiseError(ValueError):
    pass


def baseband_noise(tia_rows, lnta_current_psd, transimpedance, duty=DUTY):
    """Output noise density (V^2/Hz) at the TIA's differential output.

    tia_rows: (class, V^2/Hz at the output) of the held-on run, one a device.
    lnta_current_psd: LNTA output noise current density at the LO frequency
    (A^2/Hz, differential), or 0 for a noiseless LNTA.
    transimpedance: |v_out / i_in| at baseband, for a current entering the
    TIA inputs beside the held-on switch and its termination (ohm).
    """
    if transimpedance <= 0 or lnta_current_psd < 0:
        raise NoiseError("transimpedance and LNTA density must be positive")
    total = 2 * SIDEBAND_POWER * lnta_current_psd * transimpedance**2
    for kind, density in tia_rows:
        total += weighted(kind, density, duty)
    return total


def weighted(kind, density, duty=DUTY):
    """Share of a held-on device's output density that reaches the output
    of the running mixer, where duty is the share of the period that each
    switch conducts."""
    if kind not in CLASSES:
        raise NoiseError(f"unknown noise class {kind!r}")
    if density < 0:
        raise NoiseError("negative noise density")
    if not 0 < duty <= 1 / PHASES_PER_TIA:
        raise NoiseError(f"switch duty {duty} out of range")
    return density * (duty * PHASES_PER_TIA if kind == "switch" else 1.0)


def noise_factor_parts(tia_rows, lnta_rows, transimpedance, temperature=T0, duty=DUTY):
    """Noise factor added by each class, so that F is 1 plus their sum.

    lnta_rows: (class, A^2/Hz at the LNTA output) of the carrier run, the
    source resistance among them as class "source".
    """
    if transimpedance <= 0:
        raise NoiseError("transimpedance must be positive")
    if temperature <= 0:
        raise NoiseError("temperature must be in kelvin")
    carrier = 2 * SIDEBAND_POWER * transimpedance**2
    source = sum(density for kind, density in lnta_rows if kind == "source")
    if source <= 0:
        raise NoiseError("no source noise at the LNTA output")
    reference = carrier * source * T0 / temperature
    parts = {kind: 0.0 for kind in sorted(set(LNTA_CLASSES + CLASSES) - {"source"})}
    for kind, density in lnta_rows:
        if kind not in LNTA_CLASSES:
            raise NoiseError(f"unknown LNTA noise class {kind!r}")
        if density < 0:
            raise NoiseError("negative noise density")
        if kind != "source":
            parts[kind] += carrier * density / reference
    for kind, density in tia_rows:
        share = weighted(kind, density, duty) / reference
        parts[kind] += share
    return parts


def noise_class(name, carrier=False):
    """Class of a device's noise by its instance path in a .noise print of
    the noise testbench, among LNTA_CLASSES for the carrier run and CLASSES
    for the held-on run. Devices outside the product are "bench"."""
    kind = path_class(name)
    return kind if kind in (LNTA_CLASSES if carrier else CLASSES) else "bench"


def path_class(name):
    path = name.split("_", 1)[1] if name.startswith("onoise_") else name
    path = path.split(".", 1)[1] if path[:2] in ("n.", "r.") else path
    parts = path.split(".")
    if parts[0] == "xsw":
        return "switch"
    if parts[0] in ("xlnta",):
        return "lnta"
    if parts[0] in ("xbias", "xbias_rf"):
        return "bias"
    if parts[0] == "rrf":
        return "source"
    if parts[0] in ("xtia_i", "xtia_q") and len(parts) > 2:
        block = parts[1]
        if block == "xnet":
            return "resistor"
        if block in ("xamp1", "xamp2"):
            if CMFB_DEVICES.match(parts[3] if len(parts) > 3 else ""):
                return "cmfb"
            return "opamp1" if block == "xamp1" else "opamp2"
        return "bias"
    return "bench"


def noise_figure_db(tia_rows, lnta_total_psd, lnta_source_psd, transimpedance,
                    temperature=T0, duty=DUTY):
    """DSB noise figure in dB against a source at 290 K.

    lnta_source_psd is the part of the LNTA output noise that comes from the
    source resistance, which the simulation holds at temperature (kelvin).
    """
    if lnta_source_psd <= 0:
        raise NoiseError("no source noise at the LNTA output")
    if lnta_total_psd < lnta_source_psd:
        raise NoiseError("LNTA total noise below its source part")
    if temperature <= 0:
        raise NoiseError("temperature must be in kelvin")
    total = baseband_noise(tia_rows, lnta_total_psd, transimpedance, duty)
    source = 2 * SIDEBAND_POWER * lnta_source_psd * transimpedance**2
    reference = source * T0 / temperature
    return 10 * math.log10((total - source + reference) / reference)


def phasor(time, wave, frequency, begin, end):
    """Complex amplitude of a tone of known frequency in a window, fitted
    together with an offset and a drift so that settling does not leak in."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 16:
        raise NoiseError(f"too few samples between {begin:.4g} and {end:.4g} s")
    if (end - begin) * frequency < 0.99:
        raise NoiseError("the window holds less than one period of the tone")
    span = time[inside] - begin
    phase = 2 * np.pi * frequency * span
    basis = np.column_stack([np.ones_like(span), span / (end - begin), np.cos(phase), np.sin(phase)])
    (_, _, cosine, sine), *_ = np.linalg.lstsq(basis, wave[inside], rcond=None)
    return complex(cosine, -sine)


def injected_impedance(time, columns, frequency, begin, end):
    """Differential impedance of the switched network seen from the I TIA
    inputs, and the share of its current that leaves by the Q inputs.

    columns: v_ip, v_in at the TIA inputs, and i_ip, i_in, i_qp, i_qn, the
    currents from the mixer into each TIA input.
    """
    voltage = phasor(time, columns["v_ip"] - columns["v_in"], frequency, begin, end)
    into_i = -phasor(time, (columns["i_ip"] - columns["i_in"]) / 2, frequency, begin, end)
    out_q = phasor(time, (columns["i_qp"] - columns["i_qn"]) / 2, frequency, begin, end)
    if abs(into_i) == 0:
        raise NoiseError("no injected current reaches the mixer")
    return voltage / into_i, abs(out_q) / abs(into_i)


def impedance_agreement(injected, used):
    """Relative error of the impedance that the noise bench uses."""
    if injected <= 0 or used <= 0:
        raise NoiseError("impedances must be positive")
    return used / injected - 1


def read_figures(lines):
    """Figures of `signoff sim` summary lines, "BENCH CORNER: name=value, ...",
    by (bench, corner)."""
    figures = {}
    for line in lines:
        head, separator, body = line.partition(": ")
        words = head.split()
        if not separator or len(words) != 2 or "=" not in body:
            continue
        values = {}
        for item in body.split(", "):
            name, _, value = item.partition("=")
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise NoiseError(f"unreadable figure {item!r}") from None
        figures[tuple(words)] = values
    return figures


def check_record(path, corners, limit=0.2):
    """Compare the injection with the noise bench at each corner of a
    record; returns the lines to print and whether every corner agrees."""
    figures = read_figures(Path(path).read_text().splitlines())
    report, good = [], True
    for corner in corners:
        injection = figures.get(("injection", corner))
        noise = figures.get(("noise", corner))
        if (not injection or not noise or "zinj_ohm" not in injection or "zbb_ohm" not in noise
                or "q_share_pct" not in injection or "q_share_pct" not in noise):
            report.append(f"{corner}: missing figures")
            good = False
            continue
        error = impedance_agreement(injection["zinj_ohm"], noise["zbb_ohm"])
        agree = abs(error) <= limit
        good &= agree
        report.append(f"{corner}: injection {injection['zinj_ohm']:.1f} ohm, noise bench "
                      f"{noise['zbb_ohm']:.1f} ohm, {100 * error:+.1f}% "
                      f"({'agrees' if agree else 'disagrees'} within {100 * limit:.0f}%), "
                      f"q share {injection['q_share_pct']:.2f}% against {noise['q_share_pct']:.2f}%")
    return report, good


if __name__ == "__main__":
    import sys

    if len(sys.argv) < 3:
        raise SystemExit("usage: python -m nonquad.noise RECORD CORNER...")
    lines, agreed = check_record(sys.argv[1], sys.argv[2:])
    print("\n".join(lines))
    if not agreed:
        raise SystemExit(1)
