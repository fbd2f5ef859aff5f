import math
from pathlib import Path

import numpy as np
import pytest

from model import readings
from model.readings import ReadingError

CASES = Path(__file__).resolve().parent / "cases"
F_LO = 2.14e9
NAMES = ("tia_zin_1khz_ohm", "tia_zt_1khz_ohm")


def test_figures_from_a_log():
    figures = readings.read_figures((CASES / "model_figures.log").read_text(), NAMES)
    assert figures == {"tia_zin_1khz_ohm": 0.220444, "tia_zt_1khz_ohm": 1606.38}


@pytest.mark.parametrize("name", ["model_figures_missing.log", "model_figures_garbled.log"])
def test_a_missing_or_garbled_figure_fails(name):
    with pytest.raises(ReadingError):
        readings.read_figures((CASES / name).read_text(), NAMES)


def test_a_figure_printed_twice_or_not_finite_fails():
    text = (CASES / "model_figures.log").read_text()
    with pytest.raises(ReadingError):
        readings.read_figures(text + "tia_zt_1khz_ohm = 1600\n", NAMES)
    with pytest.raises(ReadingError):
        readings.read_figures(text.replace("1606.38", "nan"), NAMES)


def test_table_by_its_scale():
    frequency, columns = readings.read_table(CASES / "model_lnta.txt", "frequency", ("gm_re", "zout_im"))
    assert frequency == pytest.approx([2.138e9, 2.14e9, 2.142e9])
    assert columns["zout_im"][1] == pytest.approx(-57.69845)


def test_table_fails_on_a_garbled_value_a_missing_column_or_the_wrong_scale():
    with pytest.raises(ReadingError):
        readings.read_table(CASES / "model_lnta_garbled.txt", "frequency", ("gm_re",))
    with pytest.raises(ReadingError):
        readings.read_table(CASES / "model_lnta.txt", "frequency", ("gm_re", "zin_re"))
    with pytest.raises(ReadingError):
        readings.read_table(CASES / "model_lnta.txt", "time", ("gm_re",))
    with pytest.raises(ReadingError):
        readings.read_table(CASES / "no_such_record.txt", "time", ("gm_re",))


def test_level_takes_the_middle_of_a_drift():
    time = np.linspace(0, 10e-9, 1001)
    assert readings.level(time, 2.0 + 1e7 * time, 2e-9, 6e-9) == pytest.approx(2.04)


def synthetic_network(into_network=0j):
    """A record at the LO frequency: 3 mV at the pins, 1.5 mV and 0.25 mA of
    difference current at the network, and DC baseband currents of
    -54 uA and -46 uA into 50 ohm loads, plus a loop current into the
    network's I and Q ports."""
    period = 1 / F_LO
    time = np.arange(0, 24 * period, period / 200)
    angle = 2 * np.pi * F_LO * time
    x_load = complex(-54e-6, -46e-6) - 2 * into_network
    v_port = 100 * x_load / 2
    columns = {
        "v_pin": 3e-3 * np.cos(angle + 0.3),
        "v_net": 1.5e-3 * np.cos(angle - 0.2),
        # 0.125 mA out of one node and into the other
        "i_net_p": 0.125e-3 * np.cos(angle + 0.1),
        "i_net_n": -0.125e-3 * np.cos(angle + 0.1),
        "i_ip": x_load.real / 2 + 0 * time, "i_in": -x_load.real / 2 + 0 * time,
        "i_qp": x_load.imag / 2 + 0 * time, "i_qn": -x_load.imag / 2 + 0 * time,
        "v_ip": 0.3 + v_port.real / 2 + 0 * time, "v_in": 0.3 - v_port.real / 2 + 0 * time,
        "v_qp": 0.3 + v_port.imag / 2 + 0 * time, "v_qn": 0.3 - v_port.imag / 2 + 0 * time,
    }
    return time, columns


def test_network_window_by_hand():
    time, columns = synthetic_network()
    window = readings.network_window(time, columns, 4 / F_LO, 16 / F_LO)
    assert abs(window["v_pin"]) == pytest.approx(3e-3, rel=1e-4)
    # the difference current, twice the loop current
    assert abs(window["i_switch"]) == pytest.approx(0.25e-3, rel=1e-4)
    assert np.angle(window["v_net"] / window["i_switch"]) == pytest.approx(-0.3, abs=1e-4)
    assert window["x_load"] == pytest.approx(complex(-54e-6, -46e-6))
    assert window["v_port"] == pytest.approx(complex(-2.7e-3, -2.3e-3))


def baseband_case(z, cross, loop):
    """Windows before and after a loop current into the network whose port
    voltages follow v_I = z i_I - cross i_Q, v_Q = cross i_I + z i_Q."""
    before = {"x_load": complex(-54e-6, -46e-6), "v_port": complex(-2.7e-3, -2.3e-3)}
    volts = complex(z * loop.real - cross * loop.imag, cross * loop.real + z * loop.imag)
    after = {"x_load": before["x_load"] - 2 * loop, "v_port": before["v_port"] + volts}
    return before, after


@pytest.mark.parametrize("cross", [372.5, -372.5])
def test_baseband_impedance_by_hand(cross):
    before, after = baseband_case(711.3, cross, complex(50e-6, -20e-6))
    z, c, share = readings.baseband_impedance(before, after)
    assert z == pytest.approx(711.3)
    assert c == pytest.approx(cross)
    assert share == pytest.approx(0.4)


def test_baseband_impedance_needs_an_injected_current():
    before, _ = baseband_case(711.3, 0, 0j)
    with pytest.raises(ReadingError):
        readings.baseband_impedance(before, before)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 2e-6, 20001)
    wave = 20e-6 * (1 - np.exp(-(time - 10e-9).clip(0) / 100e-9))
    # within 5% after ln(20) time constants
    assert readings.settle_time(time, wave, 10e-9, share=0.05) == pytest.approx(
        100e-9 * math.log(20), rel=1e-3)
    assert readings.settle_time(time, wave, 10e-9, band=2e-6, final=20e-6) == pytest.approx(
        100e-9 * math.log(10), rel=1e-3)


def test_settle_time_fails_on_a_record_that_has_not_settled_or_no_band():
    time = np.linspace(0, 2e-6, 2001)
    wave = 1 - np.exp(-time / 1e-6)
    with pytest.raises(ReadingError):
        readings.settle_time(time, wave, 0.0, share=0.05)
    with pytest.raises(ReadingError):
        readings.settle_time(time, wave, 0.0)


def test_settled_after_in_db():
    time = np.linspace(0, 100e-9, 1001)
    wave = 1 - np.exp(-time / 10e-9)
    assert readings.settled_after(time, wave, 1.0, 0.0, 1.0) == pytest.approx(
        10e-9 * math.log(1 / (1 - 10 ** (-1 / 20))), abs=0.2e-9)


def test_period_means():
    period = 1 / F_LO
    time = np.linspace(0, 10 * period, 10001)
    wave = 0.3 + np.cos(2 * np.pi * F_LO * time) + (time > 5.5 * period)
    ends, means = readings.period_means(time, wave, period, 0.0, 10 * period)
    assert ends == pytest.approx(period * np.arange(1, 11))
    assert means[:5] == pytest.approx(0.3, abs=2e-3)
    assert means[5] == pytest.approx(0.8, abs=2e-3)
    assert means[6:] == pytest.approx(1.3, abs=2e-3)


def driver_record(release_periods, duty, stuck=None):
    """Four driver outputs at 1.2 V: all high from 10 ns for release_periods LO
    periods, then one-hot pulses of the given duty, or all stuck at one level."""
    period = 1 / 2.14e9
    time = np.linspace(0, 40e-9, 160001)
    drives = {}
    for index, name in enumerate(("ip", "qp", "in", "qn")):
        phase = ((time - 10e-9) / period - index / 4) % 1
        wave = np.where(phase < duty, 1.2, 0.0)
        wave = np.where(time < 10e-9 + release_periods * period, 1.2, wave)
        wave = np.where(time < 10e-9, 0.0, wave)
        drives[name] = np.full_like(time, stuck) if stuck is not None else wave
    return time, drives, period


def test_driver_release_counts_the_periods_with_every_output_high():
    time, drives, period = driver_record(6, 0.3)
    release, duty = readings.driver_release(time, drives, 1.2, period, (25e-9, 40e-9))
    assert release == pytest.approx(6 * period, abs=1.01 * period)
    assert duty == pytest.approx(0.3, abs=0.01)


def test_driver_release_is_zero_without_a_common_high():
    time, drives, period = driver_record(0, 0.35)
    release, duty = readings.driver_release(time, drives, 1.2, period, (25e-9, 40e-9))
    assert release == 0.0
    assert duty == pytest.approx(0.35, abs=0.01)


@pytest.mark.parametrize("stuck", [0.0, 1.2])
def test_driver_outputs_that_do_not_pulse_fail(stuck):
    time, drives, period = driver_record(0, 0.3, stuck=stuck)
    with pytest.raises(readings.ReadingError):
        readings.driver_release(time, drives, 1.2, period, (25e-9, 40e-9))
