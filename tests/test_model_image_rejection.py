from pathlib import Path

import numpy as np
import pytest

from model import image_rejection
from nonquad.edges import EdgeError

CASES = Path(__file__).resolve().parent / "cases"


def network_folder(tmp_path, case):
    """The gate columns of an edge case as a network record, its window from 2 ns."""
    lines = (CASES / case).read_text().splitlines()
    header = lines[0].split()
    names = {"ip": "gate_ip", "qp": "gate_qp", "in": "gate_in", "qn": "gate_qn"}
    lines[0] = " ".join(names.get(name, name) for name in header)
    (tmp_path / "network_record.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "network.txt").write_text("first_begin = 2e-9\ninject = 1e-6\n")
    return tmp_path


@pytest.mark.parametrize("case, error", [("edges_ideal.txt", 0.0), ("edges_q_late.txt", 1.2),
                                         ("edges_q_early.txt", -0.7)])
def test_gate_error_of_known_edges(tmp_path, case, error):
    assert image_rejection.gate_error_deg(network_folder(tmp_path, case)) == pytest.approx(error, abs=0.02)


def test_gate_error_refuses_swapped_or_missing_phases(tmp_path):
    with pytest.raises(EdgeError):
        image_rejection.gate_error_deg(network_folder(tmp_path, "edges_swapped.txt"))
    with pytest.raises(Exception):
        image_rejection.gate_error_deg(network_folder(tmp_path, "edges_missing.txt"))


def tia_table(zt_q=1600.0, zin_i=0j, zin_q=0j):
    frequency = np.array([1e6, 2e6, 3e6])
    return {"frequency": frequency, "zt_i": np.full(3, 1600.0 + 0j), "zt_q": np.full(3, zt_q + 0j),
            "zin_i": np.full(3, zin_i), "zin_q": np.full(3, zin_q)}


NETWORK = {"z_baseband": 586.0, "z_cross": 47.0}


def test_sample_with_a_gate_error_alone_by_hand():
    gain, phase, rejection = image_rejection.sample_image_rejection(NETWORK, tia_table(), 2.0)
    assert gain == pytest.approx(0.0, abs=1e-9)
    assert phase == pytest.approx(2.0)
    # cot(1 degree) = 57.29
    assert rejection == pytest.approx(35.161, abs=0.005)


@pytest.mark.parametrize("zt_q", [1632.0, 1568.0])
def test_sample_with_a_tia_gain_mismatch_alone_either_way(zt_q):
    gain, phase, rejection = image_rejection.sample_image_rejection(NETWORK, tia_table(zt_q=zt_q), 0.0)
    assert gain == pytest.approx(20 * np.log10(zt_q / 1600))
    # 2.02 / 0.02 and 1.98 / 0.02
    assert rejection == pytest.approx(40.087 if zt_q > 1600 else 39.913, abs=0.005)


def test_sample_with_tia_inputs_that_differ_by_hand():
    network = {"z_baseband": 500.0, "z_cross": 0.0}
    _, _, rejection = image_rejection.sample_image_rejection(network, tia_table(zin_i=50, zin_q=80), 0.0)
    # 500/550 against 500/580
    assert rejection == pytest.approx(31.519, abs=0.005)
