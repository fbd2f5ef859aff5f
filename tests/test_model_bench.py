import shutil
from pathlib import Path

import numpy as np
import pytest

from model import bench
from model.bench import BenchError
from model.readings import ReadingError

CASES = Path(__file__).resolve().parent / "cases"
DECK = """title
.param vgate=0.45 release=6n duty=0.25
.control
.endc
.end
"""


def test_parameters_are_replaced_once():
    text = bench.with_parameters(DECK, {"release": "8.2e-09", "duty": "0.245"})
    assert ".param vgate=0.45 release=8.2e-09 duty=0.245" in text


def test_a_parameter_missing_or_set_twice_fails():
    with pytest.raises(BenchError):
        bench.with_parameters(DECK, {"width": "1n"})
    with pytest.raises(BenchError):
        bench.with_parameters(DECK + ".param duty=0.3\n", {"duty": "0.245"})


def lnta_folder(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "lnta_record.txt")
    return tmp_path


def test_lnta_figures_at_the_lo_and_two_mhz_above(tmp_path):
    figures = bench.lnta_figures(lnta_folder(tmp_path, "model_lnta.txt"))
    assert figures["gm"] == pytest.approx(0.01774492 + 0.07666403j)
    assert figures["zout"] == pytest.approx(738.71302 - 57.69845j)
    assert figures["zout_offset"] == pytest.approx(738.92818 - 69.166128j)


def test_lnta_figures_fail_without_the_offset_point_or_with_a_garbled_one(tmp_path):
    with pytest.raises(BenchError):
        bench.lnta_figures(lnta_folder(tmp_path, "model_lnta_short.txt"))
    with pytest.raises(ReadingError):
        bench.lnta_figures(lnta_folder(tmp_path, "model_lnta_garbled.txt"))


def test_a_tia_figure_off_the_grid_fails():
    table = {"frequency": np.array([1e6, 2e6]), "zt_i": np.array([1600, 1560])}
    assert bench.at(table, "zt_i", 2e6) == 1560
    with pytest.raises(BenchError):
        bench.at(table, "zt_i", 20e6)


def write_startup(folder, slow):
    """A start-up record whose named column settles five times slower than the others."""
    time = np.linspace(0, 1.6e-6, 3201)
    en_bias, en_tia, en_lnta = 10e-9, 610e-9, 50e-9

    def rise(start, final, tau):
        return final * (1 - np.exp(-(time - start).clip(0) / tau))

    taus = {name: 10e-9 for name in bench.STARTUP_COLUMNS}
    taus[slow] = 50e-9
    columns = {
        "i_tia_bias": rise(en_bias, 20e-6, taus["i_tia_bias"]),
        "i_lnta": rise(en_bias, 6e-3, taus["i_lnta"]),
        "i_lnta_on": rise(en_lnta, 6e-3, taus["i_lnta_on"]),
        "vcm": rise(en_bias, 0.3, taus["vcm"]),
        "cm_i": rise(en_tia, 0.3, taus["cm_i"]),
        "cm_q": rise(en_tia, 0.3, taus["cm_q"]),
    }
    for name in ("gate_bias", "gate_ip", "gate_qp", "gate_in", "gate_qn"):
        columns[name] = rise(en_bias, 0.54, taus[name])
    with open(folder / "startup_record.txt", "w") as handle:
        handle.write(" ".join(["time", *bench.STARTUP_COLUMNS]) + "\n")
        for index, instant in enumerate(time):
            handle.write(" ".join([f"{instant:.9e}"] + [f"{columns[name][index]:.9e}"
                                                        for name in bench.STARTUP_COLUMNS]) + "\n")
    (folder / "startup.txt").write_text(f"en_bias = {en_bias}\nen_tia = {en_tia}\nen_lnta = {en_lnta}\n")


@pytest.mark.parametrize("slow, block", [("i_tia_bias", "bias"), ("vcm", "bias"),
                                         ("gate_ip", "gate_bias"), ("gate_qn", "gate_bias"),
                                         ("cm_i", "tia"), ("cm_q", "tia")])
def test_the_slowest_signal_of_a_block_counts(tmp_path, slow, block):
    write_startup(tmp_path, slow)
    figures = bench.startup_figures(tmp_path)
    # 5% of a current, or 10 mV of 0.3 V and 0.54 V
    expected = {"bias": np.log(20), "tia": np.log(30), "gate_bias": np.log(54)}[block]
    assert figures[block] == pytest.approx(50e-9 * expected, rel=0.02)
    others = [name for name in figures if name != block]
    assert all(figures[name] < 50e-9 for name in others)


def test_the_bench_fails_without_its_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BenchError):
        bench.main()
