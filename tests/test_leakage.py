from pathlib import Path

import pytest

from nonquad.leakage import (LeakageError, deck, device_current, mos_devices, over_limit,
                             own_includes, read_shown, read_subcircuits)

CASES = Path(__file__).parent / "cases"
FIRST_N = "n.xdut.xfirst.xn1.nsg13_lv_nmos"
FIRST_P = "n.xdut.xfirst.xp1.nsg13_lv_pmos"


def netlist():
    return read_subcircuits((CASES / "leak_netlist.spice").read_text())


def test_every_mos_device_is_found_in_netlist_order():
    assert mos_devices(netlist(), "nonquad", "xdut") == [
        FIRST_N, FIRST_P, "n.xdut.xm9.nsg13_lv_nmos",
        "n.xdut.xsecond.xn1.nsg13_lv_nmos", "n.xdut.xsecond.xp1.nsg13_lv_pmos"]


def test_an_unknown_subcircuit_fails():
    subcircuits = read_subcircuits((CASES / "leak_unknown.spice").read_text())
    with pytest.raises(LeakageError, match="missing_block"):
        mos_devices(subcircuits, "nonquad", "xdut")


def test_a_missing_top_or_ends_fails():
    with pytest.raises(LeakageError):
        mos_devices(netlist(), "nokit_top", "xdut")
    with pytest.raises(LeakageError):
        read_subcircuits(".subckt nonquad a b\nxm1 a b a a sg13_lv_nmos w=1u l=1u\n")


def test_shown_currents_are_read_in_the_order_asked():
    table = read_shown((CASES / "leak_show.txt").read_text(), [FIRST_N, FIRST_P])
    assert table[FIRST_N]["ids"] == pytest.approx(25e-9)
    assert table[FIRST_P]["igd"] == pytest.approx(-9e-9)


def test_a_swapped_or_short_listing_fails():
    text = (CASES / "leak_show.txt").read_text()
    with pytest.raises(LeakageError, match="asked for"):
        read_shown(text, [FIRST_P, FIRST_N])
    with pytest.raises(LeakageError):
        read_shown(text, [FIRST_N])


def test_a_garbled_or_missing_current_fails():
    text = (CASES / "leak_show.txt").read_text()
    with pytest.raises(LeakageError, match="unreadable"):
        read_shown(text.replace("2.50000e-08", "2.5x-08"), [FIRST_N, FIRST_P])
    with pytest.raises(LeakageError, match="idb"):
        read_shown(text.replace("idb", "iqq"), [FIRST_N, FIRST_P])


def test_device_current_takes_the_largest_path_in_either_order():
    channel = {"ids": -25e-9, "igs": 1e-9, "igd": 2e-9, "idb": 1e-12, "isb": 0.0}
    gate = {"ids": 1e-9, "igs": 6e-9, "igd": -9e-9, "idb": 4e-12, "isb": 0.0}
    assert device_current(channel) == pytest.approx(25e-9)
    assert device_current(gate) == pytest.approx(15e-9)


def test_only_devices_above_ten_nanoamperes_are_listed_largest_first():
    table = read_shown((CASES / "leak_show.txt").read_text(), [FIRST_N, FIRST_P])
    assert over_limit(table) == [(pytest.approx(25e-9), FIRST_N), (pytest.approx(15e-9), FIRST_P)]
    assert over_limit(table, 20e-9) == [(pytest.approx(25e-9), FIRST_N)]
    assert over_limit(table, 30e-9) == []


def test_deck_shows_each_device_after_an_operating_point():
    stimulus = "title\nvdd vdda 0 1.2\n.control\ntran 1p 1n\n.endc\n.end\n"
    text = deck(stimulus, "header.spice", "cells.spice", Path("/root"), [FIRST_N, FIRST_P])
    lines = text.splitlines()
    assert lines[0] == "title"
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    tail = lines[lines.index("tran 1p 1n") + 1:]
    assert tail[:3] == ["op", f"show {FIRST_N} : ids igs igd idb isb",
                        f"show {FIRST_P} : ids igs igd idb isb"]
    with pytest.raises(LeakageError):
        deck("title\nvdd vdda 0 1.2\n.end\n", "h", "c", Path("/root"), [FIRST_N])


def test_the_stimulus_includes_are_read_and_made_absolute():
    stimulus = "title\n.include leak_netlist.spice\n.control\nop\n.endc\n.end\n"
    assert own_includes(stimulus, CASES) == [(CASES / "leak_netlist.spice").resolve()]
    text = deck(stimulus, "h", "c", Path("/root"), [FIRST_N], CASES)
    assert f".include {(CASES / 'leak_netlist.spice').resolve()}" in text.splitlines()
    with pytest.raises(LeakageError, match="missing"):
        own_includes("title\n.include nokit.spice\n", CASES)
