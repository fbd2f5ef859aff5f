from pathlib import Path

import pytest

import numpy as np

from nonquad.baseband import (CHANNELS, FitError, conversion_gm, iq_balance, phasor,
                              window_disagreement)
from nonquad.records import RecordError, read_record

CASES = Path(__file__).resolve().parent / "cases"
F_LO = 2.14e9
NAMES = ("v(rf_p)", "v(rf_n)", *CHANNELS)


def gc(name, f_rf=F_LO):
    time, columns = read_record(CASES / name, NAMES)
    currents = {n: columns[n] for n in CHANNELS}
    value, image = conversion_gm(time, columns["v(rf_p)"], columns["v(rf_n)"], currents,
                                 f_rf, f_rf - F_LO, 0.5e-9, time[-1])
    return value


@pytest.mark.parametrize("name", ["gc_phase0.txt", "gc_phase37.txt", "gc_phase90.txt"])
def test_same_figure_at_any_rf_to_lo_phase(name):
    assert gc(name) == pytest.approx(26.7e-3, rel=0.01)


def test_half_the_currents_give_half_the_figure():
    assert gc("gc_half.txt") == pytest.approx(26.7e-3 / 2, rel=0.01)


def test_p_and_n_swapped_give_the_same_figure():
    assert gc("gc_swap_pn.txt") == pytest.approx(26.7e-3, rel=0.01)


def test_offset_tone_gives_the_same_figure():
    assert gc("gc_offset.txt", F_LO + 200e6) == pytest.approx(26.7e-3, rel=0.01)


def test_swapped_i_and_q_are_caught_with_an_offset_tone():
    with pytest.raises(FitError):
        gc("gc_offset_iq_swapped.txt", F_LO + 200e6)


def test_missing_channel_fails():
    with pytest.raises(RecordError):
        gc("gc_missing.txt")


def test_window_disagreement_picks_the_worst_in_either_order():
    assert window_disagreement([1.0, 2.0], [1.01, 2.1]) == pytest.approx(0.1 / 2.1)
    assert window_disagreement([1.0, 2.1], [1.01, 2.0]) == pytest.approx(0.1 / 2.1)
    assert window_disagreement([2.0, 1.0], [2.1, 1.01]) == pytest.approx(0.1 / 2.1)


def tone(amplitude, degrees, frequency, time):
    return amplitude * np.cos(2 * np.pi * frequency * time + np.radians(degrees))


def test_phasor_reads_amplitude_and_phase_of_a_tone_with_an_offset():
    time = np.linspace(0, 1e-6, 20001)
    wave = tone(0.3, 40, 2e6, time) + 0.6 + tone(0.01, 0, 2.14e9, time)
    value = phasor(time, wave, 2e6, 0, 1e-6)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert np.degrees(np.angle(value)) == pytest.approx(40, abs=0.1)
    assert np.degrees(np.angle(phasor(time, -wave, 2e6, 0, 1e-6))) == pytest.approx(-140, abs=0.1)


def test_phasor_refuses_a_garbled_wave():
    time = np.linspace(0, 1e-6, 101)
    wave = tone(1, 0, 2e6, time)
    wave[50] = np.nan
    with pytest.raises(FitError):
        phasor(time, wave, 2e6, 0, 1e-6)


def test_balanced_quadrature_has_no_error_and_a_deep_image():
    gain, phase, rejection = iq_balance(0.2 + 0.1j, 1j * (0.2 + 0.1j))
    assert gain == pytest.approx(0, abs=1e-9)
    assert phase == pytest.approx(0, abs=1e-9)
    assert rejection > 100


@pytest.mark.parametrize("ratio, degrees", [(1.1, 2.0), (1 / 1.1, -2.0)])
def test_imbalance_of_either_sign_and_its_image_rejection(ratio, degrees):
    in_phase = 0.3 * np.exp(0.7j)
    quadrature = 1j * in_phase * ratio * np.exp(1j * np.radians(degrees))
    gain, phase, rejection = iq_balance(in_phase, quadrature)
    assert gain == pytest.approx(20 * np.log10(ratio), abs=1e-9)
    assert phase == pytest.approx(degrees, abs=1e-9)
    expected = (1 + 2 * ratio * np.cos(np.radians(degrees)) + ratio**2) / (
        1 - 2 * ratio * np.cos(np.radians(degrees)) + ratio**2)
    assert rejection == pytest.approx(10 * np.log10(expected), abs=1e-6)


def test_q_lagging_i_is_refused_as_swapped_channels():
    with pytest.raises(FitError):
        iq_balance(0.2 + 0.1j, -1j * (0.2 + 0.1j))
    with pytest.raises(FitError):
        iq_balance(0j, 0.1 + 0j)
