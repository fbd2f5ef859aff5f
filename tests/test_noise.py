import math
from pathlib import Path

import pytest

from nonquad.noise import (NoiseError, baseband_noise, check_record, impedance_agreement,
                           injected_impedance, noise_class, noise_factor_parts, noise_figure_db,
                           read_figures)
from nonquad.records import RecordError, read_record

CASES = Path(__file__).parent / "cases"
INJECTION = ("v_ip", "v_in", "vcm", "i_ip", "i_in", "i_qp", "i_qn")

K_T = 1.380649e-23 * 300.0
R_F = 1600.0


def test_feedback_resistors_alone_return_their_full_noise():
    rows = [("resistor", 4 * K_T * R_F), ("resistor", 4 * K_T * R_F)]
    assert baseband_noise(rows, 0.0, 1600.0) == pytest.approx(8 * K_T * R_F, rel=1e-9)


def test_noiseless_lnta_returns_the_held_on_tia_noise_unchanged():
    rows = [("resistor", 8 * K_T * R_F), ("opamp1", 3.1e-16), ("cmfb", 2.0e-18)]
    assert baseband_noise(rows, 0.0, 1600.0) == pytest.approx(sum(r[1] for r in rows), rel=1e-9)


def test_switch_noise_is_weighted_by_its_duty():
    assert baseband_noise([("switch", 1e-16)], 0.0, 1600.0) == pytest.approx(0.5e-16)
    assert baseband_noise([("switch", 1e-16)], 0.0, 1600.0, duty=0.4) == pytest.approx(0.8e-16)
    assert baseband_noise([("opamp1", 1e-16)], 0.0, 1600.0, duty=0.4) == pytest.approx(1e-16)
    with pytest.raises(NoiseError):
        baseband_noise([("switch", 1e-16)], 0.0, 1600.0, duty=0.6)
    with pytest.raises(NoiseError):
        baseband_noise([("switch", 1e-16)], 0.0, 1600.0, duty=0.0)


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


def test_classes_follow_the_instance_path():
    assert noise_class("onoise_n.xsw.xsw_ip_p.nsg13_lv_nmos") == "switch"
    assert noise_class("onoise_n.xtia_i.xnet.xr21.nr1") == "resistor"
    assert noise_class("onoise_r.xtia_q.xnet.xc11.r1") == "resistor"
    assert noise_class("onoise_n.xtia_i.xamp1.xcore.xin1.nsg13_lv_pmos") == "opamp1"
    assert noise_class("onoise_n.xtia_i.xamp2.xcore.xin1.nsg13_lv_pmos") == "opamp2"
    assert noise_class("onoise_n.xtia_q.xamp1.xcore.xcs2.nsg13_lv_pmos") == "cmfb"
    assert noise_class("onoise_n.xtia_i.xamp2.xcore.xrd1.nr1") == "cmfb"
    assert noise_class("onoise_n.xtia_i.xamp1.xcore.xswb1.nsg13_lv_pmos") == "opamp1"
    assert noise_class("onoise_n.xtia_i.xdib.nsg13_lv_pmos") == "bias"
    assert noise_class("onoise_n.xbias.xm1.nsg13_lv_nmos") == "bias"
    assert noise_class("onoise_r.xload_i.rd") == "bench"
    assert noise_class("onoise_n.xlo.xswitch.xsw_ip_p.nsg13_lv_nmos") == "bench"


def test_carrier_run_has_its_own_classes():
    assert noise_class("onoise_rrf", carrier=True) == "source"
    assert noise_class("onoise_r.xlnta.xlg_p.r1", carrier=True) == "lnta"
    assert noise_class("onoise_n.xbias_rf.xm1.nsg13_lv_nmos", carrier=True) == "bias"
    assert noise_class("onoise_n.xlnta.xm1_p.nsg13_lv_nmos") == "bench"
    assert noise_class("onoise_n.xtia_i.xamp1.xcore.xin1.nsg13_lv_pmos", carrier=True) == "bench"
    assert noise_class("onoise_rrf_mix", carrier=True) == "bench"


def test_class_parts_add_up_to_the_noise_figure():
    source, zt = 1e-22, 1600.0
    source_out = 4 / math.pi**2 * source * zt**2
    tia = [("opamp1", 0.6 * source_out), ("switch", 0.4 * source_out), ("resistor", 0.1 * source_out)]
    lnta = [("source", source), ("lnta", 0.5 * source), ("bias", 0.02 * source)]
    parts = noise_factor_parts(tia, lnta, zt)
    assert parts["opamp1"] == pytest.approx(0.6)
    assert parts["switch"] == pytest.approx(0.2)
    assert parts["resistor"] == pytest.approx(0.1)
    assert parts["lnta"] == pytest.approx(0.5)
    assert parts["bias"] == pytest.approx(0.02)
    assert parts["opamp2"] == 0 and parts["cmfb"] == 0
    whole = noise_figure_db(tia, 1.52 * source, source, zt)
    assert 10 * math.log10(1 + sum(parts.values())) == pytest.approx(whole, abs=1e-9)


def test_class_parts_are_referred_to_290_kelvin():
    source, zt = 1e-22, 1600.0
    source_out = 4 / math.pi**2 * source * zt**2
    parts = noise_factor_parts([("opamp2", source_out)], [("source", source)], zt, temperature=358.15)
    assert parts["opamp2"] == pytest.approx(358.15 / 290)


def test_class_parts_refuse_bad_inputs():
    with pytest.raises(NoiseError):
        noise_factor_parts([("opamp", 1e-18)], [("source", 1e-22)], 1600.0)
    with pytest.raises(NoiseError):
        noise_factor_parts([], [("lnta", 1e-22)], 1600.0)
    with pytest.raises(NoiseError):
        noise_factor_parts([], [("source", 1e-22), ("switch", 1e-22)], 1600.0)
    with pytest.raises(NoiseError):
        noise_factor_parts([], [("source", 1e-22)], 0.0)


def injection_record(name):
    return read_record(CASES / name, INJECTION)


def test_injection_reads_a_300_ohm_network():
    time, columns = injection_record("inject_300.txt")
    for begin, end in ((103e-9, 153e-9), (153e-9, 203e-9)):
        impedance, share = injected_impedance(time, columns, 20e6, begin, end)
        assert impedance.real == pytest.approx(300, rel=0.01)
        assert abs(impedance.imag) < 3
        assert share == pytest.approx(0.05, rel=0.02)


def test_injection_reads_twice_the_impedance_for_half_the_current():
    time, columns = injection_record("inject_600.txt")
    impedance, share = injected_impedance(time, columns, 20e6, 103e-9, 153e-9)
    assert impedance.real == pytest.approx(600, rel=0.01)
    assert share == pytest.approx(0.10, rel=0.02)


def test_injection_sign_follows_the_current_direction():
    time, columns = injection_record("inject_300.txt")
    swapped = dict(columns, i_ip=columns["i_in"], i_in=columns["i_ip"])
    impedance, _ = injected_impedance(time, swapped, 20e6, 103e-9, 153e-9)
    assert impedance.real == pytest.approx(-300, rel=0.01)


def test_injection_refuses_a_missing_column_or_a_short_window():
    with pytest.raises(RecordError):
        injection_record("inject_missing.txt")
    time, columns = injection_record("inject_300.txt")
    with pytest.raises(NoiseError):
        injected_impedance(time, columns, 20e6, 103e-9, 130e-9)
    with pytest.raises(NoiseError):
        injected_impedance(time, columns, 20e6, 300e-9, 400e-9)


def test_agreement_is_judged_in_both_directions():
    assert impedance_agreement(276.0, 423.0) == pytest.approx(423 / 276 - 1)
    assert impedance_agreement(423.0, 276.0) == pytest.approx(276 / 423 - 1)
    with pytest.raises(NoiseError):
        impedance_agreement(0.0, 300.0)


def test_record_check_needs_both_benches_at_every_corner(tmp_path):
    record = tmp_path / "record.txt"
    record.write_text(
        "# injection and noise bench\n"
        "injection tt: zinj_ohm=276, q_share_pct=0.7\n"
        "noise tt: nf_db=4.2, zbb_ohm=300, q_share_pct=0.8\n"
        "injection slow_hot: zinj_ohm=371, q_share_pct=11\n"
        "noise slow_hot: nf_db=6.6, zbb_ohm=480, q_share_pct=9\n")
    lines, agreed = check_record(record, ["tt"])
    assert agreed and "+8.7%" in lines[0]
    lines, agreed = check_record(record, ["tt", "slow_hot"])
    assert not agreed and "disagrees" in lines[1]
    lines, agreed = check_record(record, ["tt", "slow_cold"])
    assert not agreed and "missing" in lines[1]


def test_figures_refuse_a_garbled_value():
    assert read_figures(["noise tt: zbb_ohm=300, nf_db=4.5"]) == {("noise", "tt"): {"zbb_ohm": 300.0, "nf_db": 4.5}}
    with pytest.raises(NoiseError):
        read_figures(["noise tt: zbb_ohm=3x0"])
