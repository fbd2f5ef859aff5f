import shutil
import subprocess
from pathlib import Path

import pytest

from nonquad.sequencer import (BENCH, RTL, SLOTS, SequencerError, compile_command, read_figures,
                               read_slots, run)
from nonquad.sequencer_flow import FlowError, corner_slack, read_route_violations, read_sta

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = Path(__file__).parent / "fixtures"
SOURCE = (Path(__file__).parent / "cases" / "sequencer_slots.sv").read_text()
PRINTED = "sequencer_tb: 3062 checks\nfailures = 0\nunknown_outputs = 0\n"


def test_slots_are_read_by_name():
    assert read_slots(SOURCE) == {"SYNC_STAGES": 2, "BIAS_CYCLES": 3, "TIA_CYCLES": 13,
                                  "LNTA_CYCLES": 14, "READY_CYCLES": 10}


def test_a_missing_twice_defined_or_garbled_slot_fails():
    with pytest.raises(SequencerError, match="TIA_CYCLES is defined 0 times"):
        read_slots(SOURCE.replace("localparam int TIA_CYCLES", "localparam int TIA_SLOT"))
    with pytest.raises(SequencerError, match="defined 2 times"):
        read_slots(SOURCE + "\n    localparam int LNTA_CYCLES = 12;\n")
    with pytest.raises(SequencerError, match="not a count"):
        read_slots(SOURCE.replace("READY_CYCLES = 10;", "READY_CYCLES = 2 * 5;"))


def test_a_commented_out_slot_is_not_read():
    with pytest.raises(SequencerError, match="BIAS_CYCLES is defined 0 times"):
        read_slots(SOURCE.replace("    localparam int BIAS_CYCLES", "    // localparam int BIAS_CYCLES"))


def test_one_stage_or_an_empty_slot_fails():
    with pytest.raises(SequencerError, match="SYNC_STAGES"):
        read_slots(SOURCE.replace("SYNC_STAGES = 2;", "SYNC_STAGES = 1;"))
    with pytest.raises(SequencerError, match="BIAS_CYCLES"):
        read_slots(SOURCE.replace("BIAS_CYCLES = 3;", "BIAS_CYCLES = 0;"))


def test_every_slot_is_passed_to_the_bench():
    command = compile_command(read_slots(SOURCE), "tb.vvp")
    assert command[-2:] == [BENCH, RTL]
    assert [word for word in command if word.startswith("-P")] == [
        "-Psequencer_tb.SYNC_STAGES=2", "-Psequencer_tb.BIAS_CYCLES=3", "-Psequencer_tb.TIA_CYCLES=13",
        "-Psequencer_tb.LNTA_CYCLES=14", "-Psequencer_tb.READY_CYCLES=10"]


def test_figures_are_read_in_either_order():
    assert read_figures(PRINTED) == ({"failures": 0, "unknown_outputs": 0}, 3062)
    swapped = "sequencer_tb: 12 checks\nunknown_outputs = 7\nfailures = 2\n"
    assert read_figures(swapped) == ({"failures": 2, "unknown_outputs": 7}, 12)


def test_a_missing_twice_printed_or_garbled_figure_fails():
    with pytest.raises(SequencerError, match="unknown_outputs printed 0 times"):
        read_figures(PRINTED.replace("unknown_outputs = 0\n", ""))
    with pytest.raises(SequencerError, match="failures printed 2 times"):
        read_figures(PRINTED + "failures = 0\n")
    for value in ("x", "-1", "1.5", ""):
        with pytest.raises(SequencerError, match="not a count"):
            read_figures(PRINTED.replace("failures = 0", f"failures = {value}"))


def test_a_bench_with_no_check_count_fails():
    with pytest.raises(SequencerError, match="no count of its checks"):
        read_figures(PRINTED.replace("sequencer_tb: 3062 checks\n", ""))
    with pytest.raises(SequencerError, match="no count of its checks"):
        read_figures(PRINTED.replace("3062", "0"))


def copy_project(folder):
    for name in (RTL, BENCH):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    (folder / "run").mkdir()
    return folder


def test_the_bench_passes_the_sequencer(tmp_path):
    slots, figures, checks = run(copy_project(tmp_path) / "run", tmp_path / RTL, tmp_path / BENCH)
    assert figures == {"failures": 0, "unknown_outputs": 0}
    assert checks > 1000


def test_the_bench_follows_changed_slots(tmp_path):
    copy_project(tmp_path)
    rtl = tmp_path / RTL
    rtl.write_text(SOURCE.replace("SYNC_STAGES = 2;", "SYNC_STAGES = 3;")
                   .replace("BIAS_CYCLES = 3;", "BIAS_CYCLES = 1;")
                   .replace("READY_CYCLES = 10;", "READY_CYCLES = 8;"))
    slots, figures, _ = run(tmp_path / "run", rtl, tmp_path / BENCH)
    assert (slots["SYNC_STAGES"], slots["BIAS_CYCLES"], slots["READY_CYCLES"]) == (3, 1, 8)
    assert figures == {"failures": 0, "unknown_outputs": 0}


def test_the_bench_catches_the_planted_slot_fault(tmp_path):
    copy_project(tmp_path)
    patch = ROOT / "tests" / "faults" / "sequencer_slot.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    _, figures, _ = run(tmp_path / "run", tmp_path / RTL, tmp_path / BENCH)
    assert figures["failures"] > 0
    assert figures["unknown_outputs"] == 0


def test_the_reset_test_counts_an_output_with_no_reset(tmp_path):
    copy_project(tmp_path)
    rtl = tmp_path / RTL
    rtl.write_text(SOURCE.replace("            ready <= 1'b0;\n", "", 1))
    _, figures, _ = run(tmp_path / "run", rtl, tmp_path / BENCH)
    assert figures["unknown_outputs"] > 0


def test_a_sequencer_that_does_not_compile_fails(tmp_path):
    copy_project(tmp_path)
    rtl = tmp_path / RTL
    rtl.write_text(SOURCE.replace("endmodule", ""))
    with pytest.raises(SequencerError, match="iverilog failed"):
        run(tmp_path / "run", rtl, tmp_path / BENCH)


def test_a_bench_that_stops_early_fails(tmp_path):
    copy_project(tmp_path)
    bench = tmp_path / BENCH
    bench.write_text((ROOT / BENCH).read_text().replace("MAX_CYCLES = 20000", "MAX_CYCLES = 200"))
    with pytest.raises(SequencerError, match="vvp failed"):
        run(tmp_path / "run", tmp_path / RTL, bench)


def route(name):
    return (FIXTURES / name).read_text()


def test_route_violations_are_counted_from_the_report():
    assert read_route_violations(route("sequencer_drc_27.rpt"), route("sequencer_route_27.log")) == 27
    assert read_route_violations("", route("sequencer_route_clean.log")) == 0


def test_a_report_that_disagrees_with_the_log_fails():
    with pytest.raises(FlowError, match="27 violations in the DRC report, 0 in the log"):
        read_route_violations(route("sequencer_drc_27.rpt"), route("sequencer_route_clean.log"))
    with pytest.raises(FlowError, match="0 violations in the DRC report, 27"):
        read_route_violations("", route("sequencer_route_27.log"))


def test_a_garbled_report_or_unfinished_log_fails():
    report = route("sequencer_drc_27.rpt").replace("bbox = (25.9750", "box (25.9750", 1)
    with pytest.raises(FlowError, match="26 located"):
        read_route_violations(report, route("sequencer_route_27.log"))
    log = route("sequencer_route_clean.log").replace("Complete detail routing", "Stopped")
    with pytest.raises(FlowError, match="did not complete"):
        read_route_violations("", log)
    log = route("sequencer_route_clean.log").replace("Number of violations", "Violations")
    with pytest.raises(FlowError, match="no count"):
        read_route_violations("", log)


def test_slacks_are_read_at_each_corner():
    assert read_sta(route("sequencer_sta_slow.log"), "slow") == pytest.approx((29.6843, 0.4200))
    assert read_sta(route("sequencer_sta_fast.log"), "fast") == pytest.approx((30.1724, 0.1465))


def test_the_worst_of_setup_and_hold_is_taken_in_either_order():
    assert corner_slack(29.68, 0.42) == pytest.approx(0.42)
    assert corner_slack(-0.3, 0.42) == pytest.approx(-0.3)


def test_a_swapped_corner_fails():
    with pytest.raises(FlowError, match="asked for fast"):
        read_sta(route("sequencer_sta_slow.log"), "fast")


def test_missing_garbled_or_untimed_slack_fails():
    text = route("sequencer_sta_slow.log")
    with pytest.raises(FlowError, match="hold slack printed 0 times"):
        read_sta(text.replace("sequencer_sta hold 0.4200\n", ""), "slow")
    with pytest.raises(FlowError, match="unreadable setup"):
        read_sta(text.replace("setup 29.6843", "setup 29.6x43"), "slow")
    with pytest.raises(FlowError, match="no path timed"):
        read_sta(text.replace("setup 29.6843", "setup 1.0e+30"), "slow")
    with pytest.raises(FlowError, match="no path timed"):
        read_sta(text.replace("hold 0.4200", "hold inf"), "slow")


def test_unannotated_nets_an_unclean_setup_or_an_error_fails():
    text = route("sequencer_sta_slow.log")
    with pytest.raises(FlowError, match="3 unannotated"):
        read_sta(text.replace("Found 0 unannotated", "Found 3 unannotated"), "slow")
    with pytest.raises(FlowError, match="no count of partially"):
        read_sta(text.replace("Found 0 partially unannotated drivers.\n", ""), "slow")
    with pytest.raises(FlowError, match="unconstrained"):
        read_sta(text.replace("check_setup begin\n", "check_setup begin\nWarning: 2 unconstrained endpoints.\n"),
                 "slow")
    with pytest.raises(FlowError, match="did not run"):
        read_sta(text.replace("sequencer_sta check_setup end\n", ""), "slow")
    with pytest.raises(FlowError, match="Error"):
        read_sta("Error: sta_slow.tcl, 4 cannot open 6_final.spef\n" + text, "slow")
