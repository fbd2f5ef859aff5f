import math
import shutil
import struct
from pathlib import Path

import pytest

from nonquad.datasheet import DatasheetError, corner_folders, log_figures
from nonquad.plots import (PlotError, lo_plus_2mhz_points, main, model_curve, number, point_conditions,
                           read_summary, sample_errors, summary_200)

CASES = Path(__file__).parent / "cases" / "datasheet"
RUN = CASES / "run_known"
RUNS = CASES / "runs"
RECORDS = CASES / "records"
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot", "fs_cold"]
SOURCE = "schematic with the drawn divider and switch quad extracted"
CONFIG = "signoff/nonquad.toml"


def png_size(path):
    return struct.unpack(">II", Path(path).read_bytes()[16:24])


def test_summary_lines_are_read_by_bench_and_point():
    source, summaries = read_summary(RUNS / "vg_sweep.txt")
    assert source == SOURCE
    assert len(summaries) == 8
    frontend = summaries[("frontend", "slow_cold vgate=0.35")]
    assert number(frontend, "gc_ms", "case") == 25.223
    assert number(frontend, "dead_time_ps", "case") == 2.1013
    assert number(summaries[("noise", "tt vgate=0.45")], "nf_db", "case") == 2.6997
    assert point_conditions("slow_cold vgate=0.35") == ("slow_cold", {"vgate": 0.35})


@pytest.mark.parametrize("case, message", [
    ("vg_sweep_traceback.txt", ":4: unreadable line"),
    ("lo_plus_2mhz_failed.txt", "unreadable figure '1'"),
])
def test_an_unknown_line_or_a_failed_run_in_a_record_fails(case, message):
    with pytest.raises(PlotError, match=message):
        read_summary(RECORDS / case)


def test_a_garbled_figure_fails_when_it_is_asked_for():
    _, summaries = read_summary(RECORDS / "vg_sweep_garbled.txt")
    with pytest.raises(PlotError, match="gc_ms=33.6.25 is not a number"):
        number(summaries[("frontend", "tt vgate=0.45")], "gc_ms", "case")
    with pytest.raises(PlotError, match="no figure power_mw"):
        number(summaries[("noise", "tt vgate=0.45")], "power_mw", "case")


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(PlotError, match="no such record"):
        read_summary(tmp_path / "vg_sweep.txt")


def test_gain_at_lo_plus_2mhz_is_read_for_each_corner_of_its_own_file():
    points, source = lo_plus_2mhz_points(RUNS)
    assert points == {"slow_cold": 29.65, "tt": 31.82}
    assert source == SOURCE


@pytest.mark.parametrize("folder, message", [
    ("runs_bad_value", "gain_db=none is not a number"),
    ("runs_wrong_corner", "no line lo_plus_2mhz tt"),
    ("runs_no_source", "names no schematic, extraction or model"),
    ("values", "no record lo_plus_2mhz"),
])
def test_a_garbled_misplaced_or_missing_lo_plus_2mhz_record_fails(folder, message):
    with pytest.raises(PlotError, match=message):
        lo_plus_2mhz_points(CASES / folder)


def test_the_200_sample_summary_is_read_and_checked():
    summary = summary_200(RUNS / "iq_phase_200_tt.txt")
    assert summary == {"corner": "tt", "samples": 200, "failed": 0, "mean": 0.1177, "low": -4.2179,
                       "high": 4.4533, "source": SOURCE}
    with pytest.raises(PlotError, match="do not follow from the mean and sigma"):
        summary_200(RECORDS / "iq_phase_200_bounds.txt")


def test_sample_errors_are_read_from_every_sample_folder(tmp_path):
    assert sample_errors(RUN) == {"tt": [-0.9, 0.3, 0.9]}
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    log = run / "spec/iq_phase/tt_sample_2/post.log"
    log.write_text(log.read_text().replace("error_deg = 0.3\n", ""))
    with pytest.raises(DatasheetError, match="tt_sample_2/post.log: error_deg printed 0 times"):
        sample_errors(run)
    log.unlink()
    with pytest.raises(DatasheetError, match="no such log"):
        sample_errors(run)
    with pytest.raises(PlotError, match="no sample folders"):
        sample_errors(CASES / "run_core")


def test_a_missing_garbled_or_repeated_figure_in_a_log_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("Total analysis time (seconds) = 1.5\nnf_db = 2.7\nzbb_ohm = 5x\n")
    assert log_figures(log, ("nf_db",)) == {"nf_db": 2.7}
    with pytest.raises(DatasheetError, match="zbb_ohm = '5x' is not a number"):
        log_figures(log, ("nf_db", "zbb_ohm"))
    with pytest.raises(DatasheetError, match="f_lnta printed 0 times"):
        log_figures(log, ("nf_db", "f_lnta"))
    log.write_text("nf_db = 2.7\nnf_db = 2.8\n")
    with pytest.raises(DatasheetError, match="nf_db printed 2 times"):
        log_figures(log, ("nf_db",))
    with pytest.raises(DatasheetError, match="no such log"):
        log_figures(tmp_path / "run.log", ("nf_db",))


def test_corner_folders_follow_the_configuration_and_refuse_a_sweep(tmp_path):
    folders = corner_folders(RUN, "noise", CORNERS)
    assert [corner for corner, _ in folders] == ["tt", "slow_cold", "fast_hot"]
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / "spec/noise/tt_vgate_0.45").mkdir()
    with pytest.raises(DatasheetError, match="tt_vgate_0.45 is not a corner"):
        corner_folders(run, "noise", CORNERS)


def test_model_curve_follows_the_tia_pole_from_the_printed_gain():
    # 1600 ohm over a pole at 4 MHz: -13.18 dB from 2 to 20 MHz, +0.96 dB at 0.2 MHz
    frequency, gain = model_curve(CASES / "run_model/spec/model/tt")
    assert list(frequency) == [0.2e6, 1e6, 2e6, 4e6, 10e6, 20e6, 40e6]
    at = dict(zip(frequency, gain))
    assert at[2e6] == pytest.approx(32.0, abs=1e-6)
    assert at[20e6] == pytest.approx(32.0 + 20 * math.log10(abs(1 + 0.5j) / abs(1 + 5j)), abs=1e-4)
    assert at[0.2e6] == pytest.approx(32.0 + 20 * math.log10(abs(1 + 0.5j) / abs(1 + 0.05j)), abs=1e-4)
    assert at[20e6] == pytest.approx(18.82, abs=0.01)


def test_model_curve_that_misses_the_printed_20mhz_gain_fails():
    with pytest.raises(PlotError, match="at 20 MHz against gain_20mhz_db"):
        model_curve(CASES / "run_model_off/spec/model/tt")


def test_model_curve_without_the_tia_record_fails(tmp_path):
    folder = tmp_path / "tt"
    shutil.copytree(CASES / "run_model/spec/model/tt", folder)
    (folder / "tia/tia_record.txt").unlink()
    with pytest.raises(PlotError, match="no such record"):
        model_curve(folder)


def draw(tmp_path, run, only, records=RUNS, config=CONFIG):
    main([str(run), str(tmp_path), "--records", str(records), "--config", config, "--only", *only])


@pytest.mark.parametrize("name, run", [
    ("noise_corners", RUN), ("iq_phase_samples", RUN), ("lo_phases_tt", RUN), ("vg_sweep", RUN),
    ("gain_corners", CASES / "run_model"),
])
def test_each_plot_is_drawn_at_640_by_420(tmp_path, name, run):
    draw(tmp_path, run, [name])
    assert png_size(tmp_path / f"{name}.png") == (640, 420)


def test_noise_plot_with_parts_that_do_not_add_up_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    log = run / "spec/noise/slow_cold/post.log"
    log.write_text(log.read_text().replace("f_lnta = 0.47736", "f_lnta = 0.95472"))
    with pytest.raises(SystemExit, match="1 plot"):
        draw(tmp_path / "out", run, ["noise_corners"])
    assert not (tmp_path / "out/noise_corners.png").exists()


def test_a_plot_whose_input_is_missing_is_not_drawn(tmp_path, capsys):
    with pytest.raises(SystemExit, match="2 plot"):
        draw(tmp_path, CASES / "run_core", ["noise_corners", "lo_phases_tt", "vg_sweep"])
    errors = capsys.readouterr().err
    assert "run_core/spec/noise: no runs of testbench noise" in errors
    assert "frontend/tt/frontend.txt: no such record" in errors
    assert not (tmp_path / "noise_corners.png").exists()
    assert not (tmp_path / "lo_phases_tt.png").exists()
    assert png_size(tmp_path / "vg_sweep.png") == (640, 420)


def test_a_vg_sweep_without_its_noise_line_is_not_drawn(tmp_path):
    records = tmp_path / "records"
    records.mkdir()
    shutil.copy(RECORDS / "vg_sweep_no_noise.txt", records / "vg_sweep.txt")
    with pytest.raises(SystemExit):
        draw(tmp_path, RUN, ["vg_sweep"], records=records)
    assert not (tmp_path / "vg_sweep.png").exists()


def test_gain_plot_needs_both_the_model_and_the_transistor_points(tmp_path):
    with pytest.raises(SystemExit):
        draw(tmp_path, CASES / "run_model", ["gain_corners"], records=CASES / "values")
    with pytest.raises(SystemExit):
        draw(tmp_path, RUN, ["gain_corners"])
    assert not (tmp_path / "gain_corners.png").exists()
