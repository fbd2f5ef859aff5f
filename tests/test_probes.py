import subprocess
from pathlib import Path

import pytest

from nonquad.command import CommandError, without_parameters
from nonquad.probes import ProbeError, expand

CASES = Path(__file__).resolve().parent / "cases" / "probes"


def probed(tmp_path, name="deck.sp"):
    deck = expand((CASES / name).read_text(), CASES, tmp_path)
    copy = (tmp_path / "top.probed.spice").read_text()
    return deck, copy


def branch_currents(folder, deck):
    (folder / "run.sp").write_text(deck)
    output = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True).stdout
    return {line.split("=")[0].strip(): float(line.split("=")[1])
            for line in output.splitlines() if "#branch =" in line}


def test_each_probe_is_a_zero_volt_source_in_series_with_its_terminal(tmp_path):
    deck, copy = probed(tmp_path)
    assert "\n.probe" not in deck
    assert f".include {tmp_path / 'top.probed.spice'}" in deck
    assert "vprobe_xfirst_2 mid mid__probe_xfirst_2 0" in copy
    assert "xfirst vdd mid__probe_xfirst_2 pair" in copy
    assert "vprobe_xsecond_1 mid mid__probe_xsecond_1 0" in copy
    assert "xsecond mid__probe_xsecond_1 out pair" in copy


def test_probed_deck_reads_the_terminal_currents(tmp_path):
    deck, _ = probed(tmp_path)
    deck = deck.replace("\nop\n", "\nop\nprint v.xdut.vprobe_xfirst_2#branch v.xdut.vprobe_xsecond_1#branch\n")
    values = branch_currents(tmp_path, deck)
    # no dc path beyond the pair of resistors, so both read zero; the signs are
    # checked with a load below
    assert values == {"v.xdut.vprobe_xfirst_2#branch": 0.0, "v.xdut.vprobe_xsecond_1#branch": 0.0}
    loaded = deck.replace("vdd vdd 0 1.2", "vdd vdd 0 1.2\nrload out 0 1k")
    values = branch_currents(tmp_path, loaded)
    # 1.2 V over three 1 kohm: out of xfirst's second terminal, into xsecond's first
    assert values["v.xdut.vprobe_xfirst_2#branch"] == pytest.approx(-0.4e-3, rel=1e-6)
    assert values["v.xdut.vprobe_xsecond_1#branch"] == pytest.approx(0.4e-3, rel=1e-6)


@pytest.mark.parametrize("name", ["deck_terminal.sp", "deck_instance.sp", "deck_garbled.sp"])
def test_a_probe_that_cannot_be_placed_fails(tmp_path, name):
    with pytest.raises(ProbeError):
        expand((CASES / name).read_text(), CASES, tmp_path)


def test_header_parameters_replace_the_deck_own():
    lines = ["title", ".param vgate=0.45", ".param other=1", "r1 a b 1k"]
    assert without_parameters(lines, {"vgate", "vdd"}) == ["title", ".param other=1", "r1 a b 1k"]
    assert without_parameters(lines, set()) == lines
    with pytest.raises(CommandError):
        without_parameters(["title", ".param vgate=0.45 other=1"], {"vgate"})
