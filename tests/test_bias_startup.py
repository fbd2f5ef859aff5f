"""The bias start-up bench's own measurement, run by ngspice on stand-in
sources with the bench's names, whose 95% instants are known."""

import re
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "bias_startup.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def rise(start, end, level):
    """PWL from 0 at start to level at end, so 95% falls at start + 0.95 (end - start)."""
    return f"pwl(0 0 {start} 0 {end} {level} 12u {level})"


def gate(start, end, held=1):
    """0 to 1 from start to end in the transient; held is its value in the dc run."""
    if start is None:
        return f"pwl(0 {held} 1n 0 12u 0)"
    return f"pwl(0 {held} 1n 0 {start} 0 {end} 1 12u 1)"


def control_block():
    text = BENCH.read_text()
    begin, end = text.index(".control"), text.index(".endc")
    return text[begin:end + len(".endc")]


def run_bench(tmp_path, vdd, enable, ramp, held=1, off=0.0, drop=None):
    """The ramp case's tia current and vcm_bb are proportional to the ramp's supply,
    times a gate that opens from ramp[0] to ramp[1]: at 1.08 V held, 20 uA * 1.08 / vdd."""
    lines = [
        "bias start-up measurement on stand-in sources",
        f"vsupply vdda 0 {vdd}",
        f"vramp vdda_ramp 0 pwl(0 0 10u {vdd})",
        f"vgate gate 0 {gate(*ramp, held=held)}",
        f"iload_i ib_tia_i load_i pwl(0 {off} {enable[0]} {off} {enable[1]} 20u 12u 20u)",
        f"bload_i_ramp ib_tia_i_ramp load_i_ramp i=20u*v(vdda_ramp)/{vdd}*v(gate)",
        f"iload_l load_l ib_lnta {rise(100e-9, 200e-9, '88u')}",
        f"iload_l_ramp load_l_ramp ib_lnta_ramp {rise(5e-6, 9e-6, '88u')}",
        f"icm 0 vcm_bb {rise(100e-9, 300e-9, '30u')}",
        f"bcm_ramp 0 vcm_bb_ramp i=30u*v(vdda_ramp)/{vdd}*v(gate)",
        "rcm vcm_bb 0 10k",
        "rcm_ramp vcm_bb_ramp 0 10k",
    ]
    for meter, plus, minus in (("vmeter", "ib_tia_i", "load_i"), ("vmeter_ramp", "ib_tia_i_ramp", "load_i_ramp"),
                               ("vmeter_l", "ib_lnta", "load_l"), ("vmeter_l_ramp", "ib_lnta_ramp", "load_l_ramp")):
        if meter != drop:
            lines.append(f"{meter} {plus} {minus} 0")
        lines.append(f"r_{meter} {plus} 0 1k")
    deck = tmp_path / "bias_startup.sp"
    deck.write_text("\n".join(lines) + "\n" + control_block() + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures


def test_enable_case_is_timed_from_the_enable(tmp_path):
    code, figures = run_bench(tmp_path, 1.2, enable=(100e-9, 500e-9), ramp=(8.0e-6, 8.2e-6))
    assert code == 0
    assert figures["settle_enable_ns"] == pytest.approx(380, abs=2)
    assert figures["settle_lnta_ns"] == pytest.approx(95, abs=2)
    assert figures["settle_vcm_enable_ns"] == pytest.approx(190, abs=2)
    assert figures["itia_ua"] == pytest.approx(20, rel=1e-3)


def test_ramp_case_counts_from_the_lowest_supply_against_its_level(tmp_path):
    # 95% of the 18 uA held at 1.08 V is reached at 10.342 us, 1342 ns after the
    # ramp passes 1.08 V at 9 us; 95% of the final 20 uA at 10.38 us
    code, figures = run_bench(tmp_path, 1.2, enable=(100e-9, 500e-9), ramp=(10.0e-6, 10.4e-6))
    assert code == 0
    assert figures["itia_low_supply_ua"] == pytest.approx(18, rel=1e-3)
    assert figures["supply_valid_us"] == pytest.approx(9.0, abs=1e-3)
    assert figures["settle_ramp_ns"] == pytest.approx(1342, abs=3)
    assert figures["ramp_lead_ns"] == pytest.approx(-1342, abs=3)
    assert figures["ramp_to_final_ns"] == pytest.approx(1380, abs=3)
    assert figures["settle_ns"] == pytest.approx(1342, abs=3)


def test_worst_case_is_taken_in_either_order(tmp_path):
    code, figures = run_bench(tmp_path, 1.2, enable=(100e-9, 1.6e-6), ramp=(9.2e-6, 9.3e-6))
    assert code == 0
    assert figures["settle_ramp_ns"] == pytest.approx(292.0, abs=3)
    assert figures["settle_enable_ns"] == pytest.approx(1425, abs=3)
    assert figures["settle_ns"] == pytest.approx(1425, abs=3)


@pytest.mark.parametrize("vdd, ramp, valid_us, settle_ns, lead_ns", [
    (1.32, (8.0e-6, 8.4e-6), 8.1818, 189.6, -189.6),
    (1.08, (9.0e-6, 9.4e-6), 10.0, 0.0, 500.0),
])
def test_supply_valid_instant_follows_the_corner_supply(tmp_path, vdd, ramp, valid_us, settle_ns, lead_ns):
    code, figures = run_bench(tmp_path, vdd, enable=(100e-9, 300e-9), ramp=ramp)
    assert code == 0
    assert figures["supply_valid_us"] == pytest.approx(valid_us, abs=1e-3)
    assert figures["settle_ramp_ns"] == pytest.approx(settle_ns, abs=3)
    assert figures["ramp_lead_ns"] == pytest.approx(lead_ns, abs=3)


def test_bias_up_before_the_supply_is_valid_reads_zero_and_its_lead(tmp_path):
    # 95% of the held level is reached when the ramp passes 1.026 V, at 8.55 us
    code, figures = run_bench(tmp_path, 1.2, enable=(100e-9, 300e-9), ramp=(8.0e-6, 8.2e-6))
    assert code == 0
    assert figures["settle_ramp_ns"] == 0
    assert figures["ramp_lead_ns"] == pytest.approx(450, abs=3)
    assert figures["settle_ns"] == pytest.approx(190, abs=2)


def test_current_before_the_enable_fails(tmp_path):
    code, _ = run_bench(tmp_path, 1.2, enable=(100e-9, 500e-9), ramp=(8.0e-6, 8.2e-6), off=5e-6)
    assert code != 0


def test_bias_that_never_starts_on_the_ramp_fails(tmp_path):
    code, _ = run_bench(tmp_path, 1.2, enable=(100e-9, 500e-9), ramp=(None, None))
    assert code != 0


def test_bias_off_at_the_held_supply_fails(tmp_path):
    code, _ = run_bench(tmp_path, 1.2, enable=(100e-9, 500e-9), ramp=(8.0e-6, 8.2e-6), held=0)
    assert code != 0


def test_missing_meter_fails(tmp_path):
    code, _ = run_bench(tmp_path, 1.2, enable=(100e-9, 500e-9), ramp=(8.0e-6, 8.2e-6), drop="vmeter_ramp")
    assert code != 0
