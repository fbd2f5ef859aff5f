"""Double-sideband noise figure of the front end from two .noise runs.

The LNTA's output noise current at the LO frequency reaches baseband through
the 25%-duty mixer with a power factor of (sqrt(2)/pi)^2 from each sideband,
and both sidebands count. The switch-plus-TIA run holds one phase on, so the
channel noise of its switches is weighted by the share of time that a switch
pair connects that TIA (two phases of 25%). Feedback resistor, op-amp and
common-mode feedback noise reach the output all the time and are not
weighted.
"""

import math

SIDEBAND_POWER = 2 / math.pi**2
DUTY = 0.25
PHASES_PER_TIA = 2
CLASSES = ("switch", "resistor", "opamp", "cmfb")
T0 = 290.0


class NoiseError(ValueError):
    pass


def baseband_noise(tia_rows, lnta_current_psd, transimpedance):
    """Output noise density (V^2/Hz) at the TIA's differential output.

    tia_rows: (class, V^2/Hz at the output) of the held-on run, one a device.
    lnta_current_psd: LNTA output noise current density at the LO frequency
    (A^2/Hz, differential), or 0 for a noiseless LNTA.
    transimpedance: |v_out / i_in| at baseband, for a current entering the
    held-on switch's RF side (ohm).
    """
    if transimpedance <= 0 or lnta_current_psd < 0:
        raise NoiseError("transimpedance and LNTA density must be positive")
    total = 2 * SIDEBAND_POWER * lnta_current_psd * transimpedance**2
    for kind, density in tia_rows:
        if kind not in CLASSES:
            raise NoiseError(f"unknown noise class {kind!r}")
        if density < 0:
            raise NoiseError("negative noise density")
        weight = DUTY * PHASES_PER_TIA if kind == "switch" else 1.0
        total += weight * density
    return total


def noise_figure_db(tia_rows, lnta_total_psd, lnta_source_psd, transimpedance,
                    temperature=T0):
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
    total = baseband_noise(tia_rows, lnta_total_psd, transimpedance)
    source = 2 * SIDEBAND_POWER * lnta_source_psd * transimpedance**2
    reference = source * T0 / temperature
    return 10 * math.log10((total - source + reference) / reference)
