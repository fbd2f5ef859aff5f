import math
from pathlib import Path

import numpy as np
import pytest

from model import wakeup
from model.wakeup import WakeUpError

CASES = Path(__file__).resolve().parent / "cases"
SLOTS = {"SYNC_STAGES": 2, "BIAS_CYCLES": 3, "TIA_CYCLES": 13, "LNTA_CYCLES": 14, "READY_CYCLES": 10}
QUICK = {"bias": 10e-9, "tia": 10e-9, "lnta_dc": 10e-9, "lnta": 10e-9, "gate_bias": 10e-9,
         "gate_kick": 10e-9, "lo": 10e-9}


def test_slots_from_the_rtl_lines():
    assert wakeup.sequencer_slots(CASES / "model_sequencer.sv") == SLOTS


@pytest.mark.parametrize("name", ["model_sequencer_missing.sv", "model_sequencer_garbled.sv",
                                  "no_such_sequencer.sv"])
def test_slots_fail_on_a_missing_file_name_or_count(name):
    with pytest.raises(WakeUpError):
        wakeup.sequencer_slots(CASES / name)


def test_enable_times_by_hand():
    times = wakeup.enable_times(SLOTS)
    cycle = 1 / 26e6
    assert times["en_bias"] == pytest.approx(2 * cycle)
    assert times["en_tia"] == pytest.approx(5 * cycle)
    assert times["en_lnta"] == pytest.approx(18 * cycle)
    assert times["en_lo"] == pytest.approx(1230.769e-9, abs=1e-12)
    assert times["ready"] == pytest.approx(42 * cycle)


def test_ready_times_in_the_slots():
    enables = wakeup.enable_times(SLOTS)
    ready = wakeup.ready_times(enables, QUICK)
    assert ready["signal"] == pytest.approx(enables["en_lo"] + 10e-9)


def test_a_late_bias_delays_the_tia():
    enables = wakeup.enable_times(SLOTS)
    late = dict(QUICK, bias=300e-9, tia=400e-9)
    ready = wakeup.ready_times(enables, late)
    assert ready["tia"] == pytest.approx(enables["en_bias"] + 700e-9)


@pytest.mark.parametrize("lnta_dc, lnta", [(1.5e-6, 10e-9), (10e-9, 700e-9)])
def test_the_later_of_the_lnta_paths_counts_in_either_order(lnta_dc, lnta):
    enables = wakeup.enable_times(SLOTS)
    ready = wakeup.ready_times(enables, dict(QUICK, lnta_dc=lnta_dc, lnta=lnta))
    expected = max(enables["en_bias"] + lnta_dc, enables["en_lnta"] + lnta)
    assert ready["lnta"] == pytest.approx(expected)
    assert ready["signal"] == pytest.approx(max(expected, enables["en_lo"] + 10e-9))


@pytest.mark.parametrize("lo, kick", [(40e-9, 90e-9), (90e-9, 40e-9)])
def test_the_later_of_the_lo_start_and_the_gate_kick_counts(lo, kick):
    enables = wakeup.enable_times(SLOTS)
    ready = wakeup.ready_times(enables, dict(QUICK, lo=lo, gate_kick=kick))
    assert ready["lo"] == pytest.approx(enables["en_lo"] + 90e-9)


def test_ready_times_fail_on_a_missing_or_garbled_startup():
    enables = wakeup.enable_times(SLOTS)
    with pytest.raises(WakeUpError):
        wakeup.ready_times(enables, {k: v for k, v in QUICK.items() if k != "tia"})
    with pytest.raises(WakeUpError):
        wakeup.ready_times(enables, dict(QUICK, tia=float("nan")))


def first_order(frequency, tau, gain=1600.0):
    return gain / (1 + 2j * np.pi * frequency * tau)


def test_envelope_of_a_first_order_response_by_hand():
    tau, tone = 40e-9, 2e6
    times = np.linspace(0, 400e-9, 4001)
    level = wakeup.envelope([1 / tau], [1, 1 / tau], tone, times)
    # |H(jw)| |1 - exp(-t/tau - jwt)|
    omega = 2 * np.pi * tone
    expected = np.abs(1 / (1 + 1j * omega * tau)) * np.abs(1 - np.exp(-(1 / tau + 1j * omega) * times))
    assert level == pytest.approx(expected, abs=2e-4)


def test_one_db_settling_of_a_first_order_response():
    # 1 - exp(-t/tau) reaches 10^(-1/20) at 2.2187 tau
    frequency = np.linspace(0.2e6, 50e6, 250)
    settle, error = wakeup.envelope_settling(frequency, first_order(frequency, 40e-9), 0.0)
    assert error < 1e-6
    assert settle == pytest.approx(2.2187 * 40e-9, rel=2e-3)


def test_fit_recovers_a_biquad_with_an_extra_pole():
    frequency = np.linspace(0.2e6, 50e6, 250)
    s = 2j * np.pi * frequency
    w0, q, pole = 2 * np.pi * 4e6, 0.7, 2 * np.pi * 60e6
    response = 1600 * w0**2 / (s**2 + s * w0 / q + w0**2) / (1 + s / pole)
    b, a, error = wakeup.fit_order(frequency, response, 3, 0)
    assert error < 1e-6
    assert wakeup.fit_response(frequency, response)[2] < 0.01
    assert np.sort_complex(np.roots(a)) == pytest.approx(
        np.sort_complex(np.concatenate([np.roots([1, w0 / q, w0**2]), [-pole]])), rel=1e-4)


def test_fit_fails_on_garbled_or_short_input():
    frequency = np.linspace(0.2e6, 50e6, 250)
    response = first_order(frequency, 40e-9)
    response[10] = np.nan
    with pytest.raises(WakeUpError):
        wakeup.fit_response(frequency, response)
    with pytest.raises(WakeUpError):
        wakeup.fit_response(frequency[:4], first_order(frequency[:4], 40e-9))


@pytest.mark.parametrize("start", [0.5, 1.5])
def test_settling_time_from_either_side(start):
    times = np.linspace(0, 1e-6, 1001)
    values = 1 + (start - 1) * np.exp(-times / 100e-9)
    # |start - 1| exp(-t / tau) = 10^(db/20) - 1 or 1 - 10^(-db/20)
    band = 10 ** (1 / 20) - 1 if start > 1 else 1 - 10 ** (-1 / 20)
    expected = 100e-9 * math.log(0.5 / band)
    assert wakeup.settling_time(times, values, 1.0) == pytest.approx(expected, rel=1e-3)


def test_settling_time_fails_when_the_record_ends_outside():
    times = np.linspace(0, 1e-6, 101)
    with pytest.raises(WakeUpError):
        wakeup.settling_time(times, 0.5 + 0 * times, 1.0)


def test_wake_up_adds_the_envelope_to_the_latest_block():
    frequency = np.linspace(0.2e6, 50e6, 250)
    total, parts = wakeup.wake_up(SLOTS, QUICK, frequency, first_order(frequency, 40e-9), 0.0)
    assert total == pytest.approx(1230.769e-9 + 10e-9 + 2.2187 * 40e-9, rel=1e-3)
    assert parts["envelope"] == pytest.approx(2.2187 * 40e-9, rel=2e-3)
