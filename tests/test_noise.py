import math

import pytest

from nonquad.noise import NoiseError, baseband_noise, noise_figure_db

K_T = 1.380649e-23 * 300.0
R_F = 1600.0


def test_feedback_resistors_alone_return_their_full_noise():
    rows = [("resistor", 4 * K_T * R_F), ("resistor", 4 * K_T * R_F)]
    assert baseband_noise(rows, 0.0, 1600.0) == pytest.approx(8 * K_T * R_F, rel=1e-9)


def test_noiseless_lnta_returns_the_held_on_tia_noise_unchanged():
    rows = [("resistor", 8 * K_T * R_F), ("opamp", 3.1e-16), ("cmfb", 2.0e-18)]
    assert baseband_noise(rows, 0.0, 1600.0) == pytest.approx(sum(r[1] for r in rows), rel=1e-9)


def test_switch_noise_is_weighted_by_its_duty():
    assert baseband_noise([("switch", 1e-16)], 0.0, 1600.0) == pytest.approx(0.5e-16)


def test_lnta_noise_folds_from_both_sidebands():
    psd, zt = 1e-22, 1600.0
    assert baseband_noise([], psd, zt) == pytest.approx(4 / math.pi**2 * psd * zt**2)


def test_noise_figure_of_a_known_case():
    # LNTA chain F = 1.7 and a TIA that adds 0.6 of the source's share
    source, zt = 1e-22, 1600.0
    source_out = 4 / math.pi**2 * source * zt**2
    rows = [("resistor", 0.4 * source_out), ("switch", 0.4 * source_out)]
    expected = 10 * math.log10(1.7 + 0.4 + 0.2)
    assert noise_figure_db(rows, 1.7 * source, source, zt) == pytest.approx(expected, abs=1e-6)


def test_source_noise_is_referred_to_290_kelvin():
    # at 358 K the source resistor makes 358/290 times the reference noise
    source, zt = 1e-22, 1600.0
    source_out = 4 / math.pi**2 * source * zt**2
    rows = [("resistor", 0.5 * source_out)]
    hot = noise_figure_db(rows, source, source, zt, temperature=358.15)
    assert hot == pytest.approx(10 * math.log10(1 + 0.5 * 358.15 / 290), abs=1e-6)
    cold = noise_figure_db(rows, source, source, zt, temperature=233.15)
    assert cold == pytest.approx(10 * math.log10(1 + 0.5 * 233.15 / 290), abs=1e-6)


def test_bad_inputs_fail():
    with pytest.raises(NoiseError):
        baseband_noise([("rf", 1e-18)], 0.0, 1600.0)
    with pytest.raises(NoiseError):
        noise_figure_db([], 1e-22, 0.0, 1600.0)
    with pytest.raises(NoiseError):
        noise_figure_db([], 0.5e-22, 1e-22, 1600.0)
    with pytest.raises(NoiseError):
        noise_figure_db([], 1e-22, 1e-22, 1600.0, temperature=-40.0)
