from pathlib import Path

import pytest

from nonquad.edges import PHASES, iq_error_deg
from nonquad.records import RecordError, read_record
from nonquad.stages import (STAGES, StageError, error_summary, read_samples, stage_shares, trace_edges,
                            variance_split)

CASES = Path(__file__).resolve().parent / "cases"
LEVEL = 0.6
TAPS = ("div", "s1", "s2", "s3", "out", "gate")
RISING = (True, False, True, False, True, True)
# known shares of chain_known.txt, from make_cases.py
EXPECTED = {"lo_input": 0.5, "divider": -0.4, "driver_1": 0.5, "driver_2": 0.0, "driver_3": -0.3,
            "driver_4": 0.4, "gate_coupling": 0.0}


def chain(name):
    names = ["ck", "ckb", *(f"{tap}_{phase}" for tap in TAPS for phase in PHASES)]
    time, columns = read_record(CASES / name, names)
    clock = {"ip": columns["ck"], "qp": columns["ckb"], "in": columns["ck"], "qn": columns["ckb"]}
    taps = [(clock, LEVEL, False)]
    for tap, rising in zip(TAPS, RISING):
        taps.append(({phase: columns[f"{tap}_{phase}"] for phase in PHASES}, LEVEL, rising))
    return time, taps


def test_known_share_of_every_stage():
    time, taps = chain("chain_known.txt")
    edges, period = trace_edges(time, taps, 4e-9)
    shares = dict(zip(STAGES, stage_shares(edges, period)))
    for name, expected in EXPECTED.items():
        assert shares[name] == pytest.approx(expected, abs=0.02), name


def test_shares_add_up_to_the_gate_error():
    time, taps = chain("chain_known.txt")
    edges, period = trace_edges(time, taps, 4e-9)
    gate_error = iq_error_deg(time, taps[-1][0], LEVEL, 4e-9)
    assert sum(stage_shares(edges, period)) == pytest.approx(gate_error, abs=1e-9)
    assert gate_error == pytest.approx(0.7, abs=0.02)


def test_stage_delays_are_traced_edge_by_edge():
    time, taps = chain("chain_known.txt")
    edges, period = trace_edges(time, taps, 4e-9)
    delays = (edges[:, :, 1:] - edges[:, :, :-1]).mean(axis=(0, 1))
    # divider 30 ps and driver_1 20 ps, plus their late phases spread over four
    assert delays[0] == pytest.approx(30e-12 + 0.8 / 360 * period / 4, abs=0.2e-12)
    assert delays[1] == pytest.approx(20e-12 + 1.0 / 360 * period / 4, abs=0.2e-12)
    # the gate leads the driver output by 3 ps
    assert delays[5] == pytest.approx(-3e-12, abs=0.2e-12)


def test_swapped_stage_fails():
    time, taps = chain("chain_swapped.txt")
    with pytest.raises(StageError):
        trace_edges(time, taps, 4e-9)


def test_missing_or_garbled_tap_fails():
    with pytest.raises(RecordError):
        chain("chain_missing.txt")
    time, taps = chain("chain_known.txt")
    del taps[3][0]["qn"]
    with pytest.raises(StageError):
        trace_edges(time, taps, 4e-9)
    time, taps = chain("chain_known.txt")
    taps[2][0]["in"] = taps[2][0]["in"][:-5]
    with pytest.raises(StageError):
        trace_edges(time, taps, 4e-9)


def test_falling_last_tap_is_refused():
    time, taps = chain("chain_known.txt")
    taps[-1] = (taps[-1][0], LEVEL, False)
    with pytest.raises(StageError):
        trace_edges(time, taps, 4e-9)


def test_variance_split_known_answer():
    rows, mean, sigma = variance_split(read_samples(CASES / "stage_samples"))
    table = {name: (stage_sigma, share) for name, _, stage_sigma, share in rows}
    assert table["driver_1"] == pytest.approx((0.2, 0.8), abs=1e-4)
    assert table["driver_3"] == pytest.approx((0.1, 0.2), abs=1e-4)
    assert table["lo_input"] == pytest.approx((0.0, 0.0), abs=1e-6)
    assert mean == pytest.approx(0.05, abs=1e-6)
    assert sigma == pytest.approx(0.05 ** 0.5, abs=1e-5)


def test_variance_split_follows_the_names_in_either_order():
    samples = read_samples(CASES / "stage_samples")
    swapped = [{"driver_3": sample["driver_1"], "driver_1": sample["driver_3"]} for sample in samples]
    rows, _, _ = variance_split(swapped)
    table = {name: share for name, _, _, share in rows}
    assert table["driver_3"] == pytest.approx(0.8, abs=1e-4)
    assert table["driver_1"] == pytest.approx(0.2, abs=1e-4)


def test_correlated_stages_share_the_variance():
    # a stage that cancels another gets a negative part, and the parts add to 1
    samples = [{"a": value, "b": -0.5 * value} for value in (0.2, -0.2, 0.1, -0.1)]
    rows, _, _ = variance_split(samples)
    table = {name: share for name, _, _, share in rows}
    assert table == pytest.approx({"a": 2.0, "b": -1.0}, abs=1e-9)


def test_too_few_or_mixed_samples_fail():
    samples = read_samples(CASES / "stage_samples")
    with pytest.raises(StageError):
        variance_split(samples[:2])
    with pytest.raises(StageError):
        variance_split([samples[0], {"driver_1": 0.1}, samples[2]])


def test_sample_without_a_share_fails():
    with pytest.raises(StageError):
        read_samples(CASES / "stage_samples_missing")


def test_sample_whose_shares_do_not_add_up_fails():
    with pytest.raises(StageError):
        read_samples(CASES / "stage_samples_sum")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(StageError):
        read_samples(tmp_path)


def test_error_summary_counts_failures():
    done, failed, mean, sigma = error_summary(CASES / "error_samples", 6)
    assert (done, failed) == (4, 2)
    assert mean == pytest.approx(0.0, abs=1e-9)
    assert sigma == pytest.approx((0.2 / 3) ** 0.5, abs=1e-6)


def test_garbled_figure_fails(tmp_path):
    (tmp_path / "tt_sample_1").mkdir()
    (tmp_path / "tt_sample_1" / "post.log").write_text("error_deg = 0.1.2\n")
    with pytest.raises(StageError):
        error_summary(tmp_path, 1)
