from pathlib import Path

import pytest

from model.compare import CompareError, compare, figures, record

CASES = Path(__file__).resolve().parent / "cases" / "compare"


def test_record_gives_the_model_less_the_circuit_and_the_agreement():
    text = record("slow_cold", CASES / "transistor.log", CASES / "model.log")
    rows = {line.split()[1]: line.split() for line in text.splitlines()[2:] if line.startswith("# ")}
    assert float(rows["gain_db"][4]) == pytest.approx(32.9525 - 32.82, abs=1e-4)
    assert rows["gain_db"][5] == "yes"
    assert float(rows["iq_gain_imbalance_db"][4]) == pytest.approx(-0.14882, abs=1e-4)
    assert rows["iq_gain_imbalance_db"][5] == "no"
    assert float(rows["iq_phase_error_deg"][4]) == pytest.approx(-0.00959, abs=1e-4)
    assert "lo_plus_2mhz slow_cold: gain_db=32.82," in text


@pytest.mark.parametrize("model, circuit, agrees", [(29.5, 28.0, False), (28.0, 29.5, False), (28.5, 28.0, True)])
def test_a_gap_of_either_sign_is_judged_by_its_size(model, circuit, agrees):
    transistor = {"gain_db": circuit, "iq_gain_imbalance_db": 0.0, "iq_phase_error_deg": 0.0}
    modelled = {"gain_db": model, "iq_gain_imbalance_db": 0.0, "iq_phase_error_deg": 0.0}
    (name, _, _, gap, ok), *_ = compare(transistor, modelled)
    assert gap == pytest.approx(model - circuit)
    assert ok is agrees


@pytest.mark.parametrize("name", ["model_missing.log", "model_garbled.log", "model_twice.log"])
def test_a_missing_or_garbled_model_figure_fails(name):
    with pytest.raises(CompareError):
        record("slow_cold", CASES / "transistor.log", CASES / name)


def test_a_log_with_no_figure_fails():
    with pytest.raises(CompareError):
        figures("Not a sign-off.\nlo_plus_2mhz tt: gain_db=34.4, and 3 more\n")
