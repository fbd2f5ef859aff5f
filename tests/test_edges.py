from pathlib import Path

import pytest

from nonquad.edges import EdgeError, PHASES, dead_time_overlap, iq_error_deg, on_time, onehot_errors
from nonquad.records import RecordError, read_record

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1 / 2.14e9
LEVEL = 0.6


def load(name):
    return read_record(CASES / name, PHASES)


def test_ideal_record_is_one_hot_in_quadrature():
    time, phases = load("edges_ideal.txt")
    assert onehot_errors(time, phases, LEVEL, PERIOD) == 0
    assert iq_error_deg(time, phases, LEVEL) == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("name, expected", [("edges_q_late.txt", 1.2), ("edges_q_early.txt", -0.7)])
def test_known_iq_error_and_its_sign(name, expected):
    time, phases = load(name)
    assert iq_error_deg(time, phases, LEVEL) == pytest.approx(expected, abs=0.03)


def test_swapped_i_and_q_are_caught():
    time, phases = load("edges_swapped.txt")
    with pytest.raises(EdgeError):
        iq_error_deg(time, phases, LEVEL)
    assert onehot_errors(time, phases, LEVEL, PERIOD) == 16


def test_stuck_phase_counts_its_periods():
    time, phases = load("edges_stuck.txt")
    errors = onehot_errors(time, phases, LEVEL, PERIOD)
    assert 3 <= errors <= 4


def test_missing_channel_fails():
    with pytest.raises(RecordError):
        load("edges_missing.txt")
    time, phases = load("edges_ideal.txt")
    del phases["qn"]
    with pytest.raises(EdgeError):
        onehot_errors(time, phases, LEVEL, PERIOD)


def test_garbled_record_fails():
    with pytest.raises(RecordError):
        load("edges_garbled.txt")


def test_short_record_fails():
    time, phases = load("edges_ideal.txt")
    with pytest.raises(EdgeError):
        onehot_errors(time, phases, LEVEL, PERIOD, count=40)


@pytest.mark.parametrize("name", ["edges_dead_ip.txt", "edges_dead_qp.txt"])
def test_worst_dead_time_in_either_order(name):
    time, phases = load(name)
    dead, overlap = dead_time_overlap(time, phases, LEVEL)
    assert dead == pytest.approx(10e-12, abs=0.3e-12)
    assert overlap == 0


@pytest.mark.parametrize("name", ["edges_overlap_in.txt", "edges_overlap_qn.txt"])
def test_worst_overlap_in_either_order(name):
    time, phases = load(name)
    dead, overlap = dead_time_overlap(time, phases, LEVEL)
    assert overlap == pytest.approx(15e-12, abs=0.3e-12)
    assert dead == 0


def test_hand_over_overlap_is_measured_not_counted_as_one_hot_fault():
    # a 20 ps and a 40 ps hand-over are both transitions, and both are measured
    for name, expected in (("edges_overlap_short.txt", 20e-12), ("edges_overlap_long.txt", 40e-12)):
        time, phases = load(name)
        assert onehot_errors(time, phases, LEVEL, PERIOD) == 0
        assert dead_time_overlap(time, phases, LEVEL)[1] == pytest.approx(expected, abs=0.3e-12)


@pytest.mark.parametrize("name, long, longer", [("edges_overlap_in.txt", "in", "qn"),
                                                ("edges_overlap_qn.txt", "qn", "in")])
def test_on_time_of_each_phase(name, long, longer):
    time, phases = load(name)
    assert on_time(time, phases[long], LEVEL) == pytest.approx(PERIOD / 4 + 6e-12, abs=0.3e-12)
    assert on_time(time, phases[longer], LEVEL) == pytest.approx(PERIOD / 4 + 15e-12, abs=0.3e-12)
    assert on_time(time, phases["ip"], LEVEL, 5 * PERIOD) == pytest.approx(PERIOD / 4, abs=0.3e-12)


def test_on_time_without_a_pulse_fails():
    time, phases = load("edges_ideal.txt")
    with pytest.raises(EdgeError):
        on_time(time, phases["ip"], 2.0)
    with pytest.raises(EdgeError):
        on_time(time, phases["ip"][:-3], LEVEL)
