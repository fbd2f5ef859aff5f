import shutil
from pathlib import Path

import numpy as np
import pytest

from nonquad import post
from nonquad.records import RecordError, read_record, write_record

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1 / 2.14e9
SETTLED = ("vdda", "vcm", "vg", "i_lo", "ck", "ckb", *post.DIVIDER, *post.CHAIN, *post.GATES)


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def iq_phase(tmp_path, monkeypatch, capsys, offsets=None, ramp=0.0, drop=None):
    """The post of iq_phase on the settled record, with each gate moved by its
    offset in volts and vg rising by ramp over the last 16 periods."""
    time, columns = read_record(CASES / "gate_bias_settled.txt", SETTLED)
    for name, offset in (offsets or {}).items():
        columns[f"gate_{name}"] = columns[f"gate_{name}"] + offset
    columns["vg"] = columns["vg"] + ramp * (time - (time[-1] - 8 * PERIOD)) / (16 * PERIOD)
    columns.pop(drop, None)
    write_record(tmp_path / "iq_phase.txt", time, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    try:
        post.iq_phase()
    finally:
        printed = figures(capsys.readouterr().out)
    return printed


def test_settled_gate_bias_reads_no_gap(tmp_path, monkeypatch, capsys):
    printed = iq_phase(tmp_path, monkeypatch, capsys)
    assert printed["gate_bias_gap_mv"] == pytest.approx(0.0, abs=0.1)
    assert printed["gate_bias_drift_mv"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("offsets", [{"ip": -0.6e-3, "qn": 0.3e-3}, {"ip": 0.3e-3, "qn": -0.6e-3}])
def test_gap_is_the_worst_gate_in_either_order(tmp_path, monkeypatch, capsys, offsets):
    printed = iq_phase(tmp_path, monkeypatch, capsys, offsets)
    assert printed["gate_bias_gap_mv"] == pytest.approx(0.6, abs=0.1)


def test_drift_keeps_its_sign(tmp_path, monkeypatch, capsys):
    printed = iq_phase(tmp_path, monkeypatch, capsys, ramp=0.6e-3)
    assert printed["gate_bias_drift_mv"] == pytest.approx(0.3, abs=0.01)
    # the ramp is centred on the window, so vg's mean and the gap stay put
    assert printed["gate_bias_gap_mv"] == pytest.approx(0.0, abs=0.1)


def test_gate_off_its_bias_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit, match="not settled"):
        iq_phase(tmp_path, monkeypatch, capsys, {"qn": 1.5e-3})


def test_drifting_bias_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit, match="not settled"):
        iq_phase(tmp_path, monkeypatch, capsys, ramp=-1.6e-3)


def test_record_without_vg_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(RecordError):
        iq_phase(tmp_path, monkeypatch, capsys, drop="vg")


def noise(tmp_path, monkeypatch, capsys, **changes):
    """The post of the noise bench on a hand-written run, with held.txt entries
    changed or, given as None, left out."""
    folder = tmp_path / "noise"
    shutil.copytree(CASES / "noise_run", folder)
    held = figures((folder / "held.txt").read_text())
    held.update(changes)
    (folder / "held.txt").write_text("".join(f"{name} = {value}\n" for name, value in held.items()
                                             if value is not None))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    try:
        post.noise()
    finally:
        printed = figures(capsys.readouterr().out)
    return printed


@pytest.mark.parametrize("i_minus", [0.9531, 0.9789])
def test_held_level_is_compared_with_the_running_i_minus_gate(tmp_path, monkeypatch, capsys, i_minus):
    printed = noise(tmp_path, monkeypatch, capsys, gate_on=0.9660, gate_on_in=i_minus)
    assert printed["gate_on_gap_mv"] == pytest.approx(12.9, abs=0.01)


def test_i_minus_gate_far_from_the_held_level_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit, match="I- is held on 60 mV"):
        noise(tmp_path, monkeypatch, capsys, gate_on=0.9660, gate_on_in=0.9060)


def test_run_without_the_i_minus_level_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(KeyError):
        noise(tmp_path, monkeypatch, capsys, gate_on_in=None)


def test_gate_gap_needs_no_operating_point_reading(tmp_path, monkeypatch, capsys):
    printed = noise(tmp_path, monkeypatch, capsys)
    assert "gate_op_gap_mv" not in printed
    assert printed["gate_on_gap_mv"] == pytest.approx(12.9, abs=0.01)
    assert np.isfinite(printed["nf_db"])
