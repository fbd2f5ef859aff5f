import cmath
import math

import numpy as np
import pytest

from model import frontend as fe
from model.frontend import ModelError


def test_norton_current_is_gm_times_pin_voltage():
    assert fe.norton_current(0.074, 0.01) == pytest.approx(0.74e-3)
    assert fe.norton_current(0.0177 + 0.0767j, 0.002) == pytest.approx(3.54e-5 + 1.534e-4j)


def test_rf_division_by_hand():
    assert fe.rf_division(700, 100) == pytest.approx(0.875)
    # swapped order gives the share that stays in the LNTA
    assert fe.rf_division(100, 700) == pytest.approx(0.125)
    # (600 - 400j) / (700 - 400j) worked by hand
    assert fe.rf_division(600 - 400j, 100) == pytest.approx(0.892308 - 0.061538j, abs=1e-6)


def test_rf_division_refuses_cancelling_or_garbled_impedances():
    with pytest.raises(ModelError):
        fe.rf_division(100 + 50j, -100 - 50j)
    with pytest.raises(ModelError):
        fe.rf_division(float("nan"), 100)


def test_network_impedance_is_differential():
    # 2 x 10 ohm plus 4/pi^2 of 500 ohm; the single-ended 2/pi^2 or one switch would miss
    assert fe.network_impedance(10, 500) == pytest.approx(20 + 202.642367, abs=1e-5)


def test_ideal_conversion_of_a_difference_current():
    # 1 mA difference current at the RF nodes gives sqrt(2)/pi of it in i_ip - i_in
    assert fe.converted_current(1e-3) == pytest.approx(0.450158e-3, abs=1e-9)
    assert abs(fe.converted_current(1e-3, 0.3 + 0.3j)) == pytest.approx(0.424264e-3, abs=1e-9)


def test_conversion_transconductance_by_hand():
    network = fe.network_impedance(10, 500)
    # 0.08 x 800 / 1022.642 x sqrt(2)/pi into a TIA equal to the bench load
    gc = fe.conversion_transconductance(0.08, 800, network, fe.IDEAL_CONVERSION, 500, 100, 100)
    assert abs(gc) == pytest.approx(0.0281723, rel=1e-5)
    # into a perfect virtual ground the network's 500 ohm takes none of it: 600 / 500
    gc_short = fe.conversion_transconductance(0.08, 800, network, fe.IDEAL_CONVERSION, 500, 100, 0)
    assert abs(gc_short) == pytest.approx(0.0338068, rel=1e-5)


def test_short_circuit_current_counts_the_loop_current_twice():
    # 1 mA into 100 ohm differential is 0.05 V; 0.05 V / 500 ohm is 0.1 mA of loop current
    assert fe.short_circuit_current(1e-3, 0.05, 500) == pytest.approx(1.2e-3)
    with pytest.raises(ModelError):
        fe.short_circuit_current(1e-3, 0.05, 0)


def test_short_circuit_current_matches_the_ratio_form():
    x_load = 2e-4 - 1e-4j
    z_load, z_network = 100.0, 600 + 250j
    v_port = z_load * x_load / 2
    assert fe.short_circuit_current(x_load, v_port, z_network) == pytest.approx(
        x_load * (z_network + z_load) / z_network)


def test_baseband_division():
    assert fe.baseband_division(500, 10) == pytest.approx(0.980392, abs=1e-6)
    assert fe.baseband_division(10, 500) == pytest.approx(0.019608, abs=1e-6)


def test_tone_current_puts_q_ahead_of_i():
    assert fe.tone_current(1.0) == pytest.approx(np.array([1, 1j]))
    late = fe.tone_current(1.0, phase_error_deg=2.0)
    assert late[1] == pytest.approx(1j * cmath.exp(1j * math.radians(2)))
    assert fe.tone_current(1.0, sign=-1)[1] == pytest.approx(-1j)
    with pytest.raises(ModelError):
        fe.tone_current(1.0, sign=0)


def test_tia_currents_with_the_network_rotation_by_hand():
    # the tone sees 500 - 300j against 50 ohm: (500 - 300j) / (550 - 300j)
    into = fe.tia_currents([1, 1j], 500, 300, 50, 50)
    assert into[0] == pytest.approx(0.929936 - 0.038217j, abs=1e-6)
    assert into[1] == pytest.approx(1j * into[0])
    # the opposite rotation gives the conjugate
    other = fe.tia_currents([1, 1j], 500, -300, 50, 50)
    assert other[0] == pytest.approx(0.929936 + 0.038217j, abs=1e-6)


def test_tia_currents_refuse_a_wrong_shape():
    with pytest.raises(ModelError):
        fe.tia_currents([1, 1j, 0], 500, 0, 50, 50)


def test_output_voltages_keep_each_channel():
    out = fe.output_voltages([1e-3, 2e-3j], 1600, 1700)
    assert out == pytest.approx(np.array([1.6, 3.4j]))


def test_gain_db():
    assert fe.gain_db(1.0, 0.01) == pytest.approx(40.0)
    with pytest.raises(ModelError):
        fe.gain_db(1.0, 0)


def test_perfect_quadrature_has_no_image():
    assert fe.image_rejection_db(1, 1j) == math.inf
    assert fe.imbalance(1, 1j) == pytest.approx((0.0, 0.0))


def test_swapped_channels_or_sign_are_refused():
    with pytest.raises(ModelError):
        fe.image_rejection_db(1j, 1)
    with pytest.raises(ModelError):
        fe.image_rejection_db(1, -1j)


def test_image_rejection_of_a_gain_and_phase_error_by_hand():
    v_q = 1.01j * cmath.exp(1j * math.radians(1.0))
    gain, phase = fe.imbalance(1, v_q)
    assert gain == pytest.approx(0.086427, abs=1e-5)
    assert phase == pytest.approx(1.0)
    # (1 + 2g cos p + g^2) / (1 - 2g cos p + g^2) = 4.039792 / 0.00040765
    assert fe.image_rejection_db(1, v_q) == pytest.approx(39.961, abs=0.01)
    assert fe.image_rejection_from_imbalance(gain, phase) == pytest.approx(39.961, abs=0.01)
    # the same error the other way reads the same
    assert fe.image_rejection_from_imbalance(-gain, -phase) == pytest.approx(39.961, abs=0.02)


def test_gate_phase_error_alone_by_hand():
    # 2 degrees: cot(1 degree) = 57.29, 35.16 dB, whatever the network's rotation
    for cross in (0.0, 300.0):
        into = fe.tia_currents(fe.tone_current(1.0, 2.0), 500, cross, 20, 20)
        out = fe.output_voltages(into, 1600, 1600)
        assert fe.image_rejection_db(*out) == pytest.approx(35.161, abs=0.005)


def test_tia_gain_mismatch_alone_by_hand():
    into = fe.tia_currents(fe.tone_current(1.0), 500, 300, 20, 20)
    out = fe.output_voltages(into, 1600, 1632)
    # 2.02 / 0.02
    assert fe.image_rejection_db(*out) == pytest.approx(40.087, abs=0.005)


def test_tia_input_mismatch_by_hand_and_with_rotation():
    into = fe.tia_currents(fe.tone_current(1.0), 500, 0, 50, 80)
    out = fe.output_voltages(into, 1, 1)
    # 500/550 and 500/580: 1.771160 / 0.047022
    assert fe.image_rejection_db(*out) == pytest.approx(31.519, abs=0.005)
    rotated = fe.output_voltages(fe.tia_currents(fe.tone_current(1.0), 500, 300, 50, 80), 1, 1)
    assert fe.image_rejection_db(*rotated) != pytest.approx(31.519, abs=0.1)


def test_noise_figure_of_an_lnta_that_doubles_the_source_noise():
    assert fe.noise_figure_db([], 2e-24, 1e-24, 1600, 290.0) == pytest.approx(3.0103, abs=1e-4)


def test_paper_conversion_gain_by_hand():
    # sqrt(2)/pi x 440 / (440 + 10 + 2/pi^2 x 500) = 0.450158 x 440 / 551.321
    assert fe.paper_conversion_gain(440, 0, 10, 500) == pytest.approx(0.359264, abs=1e-6)


def test_paper_optimum_coupling_by_hand():
    # sqrt(440 x (10 + 101.321))
    assert fe.optimum_coupling_reactance(440, 10, 500) == pytest.approx(221.3172, abs=1e-4)
    with pytest.raises(ModelError):
        fe.optimum_coupling_reactance(0, 10, 500)


def test_paper_maximum_is_the_best_of_eq_7_over_tank_and_coupling():
    from scipy.optimize import minimize

    def loss(point):
        susceptance, reactance = point
        tank = 1 / (1 / 440 + 1j * susceptance)
        return -abs(fe.paper_conversion_gain(tank, -1j * reactance, 10, 500))

    best = minimize(loss, [-0.002, 200], method="Nelder-Mead",
                    options={"xatol": 1e-9, "fatol": 1e-12, "maxiter": 20000})
    assert fe.maximum_conversion_gain(440, 10, 500) == pytest.approx(-best.fun, rel=1e-6)
    assert fe.maximum_conversion_gain(440, 10, 500) == pytest.approx(0.447479, abs=1e-6)
