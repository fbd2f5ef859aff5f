from pathlib import Path

import pytest

from nonquad.gates import GatesError, cell_pins, convert

CASES = Path(__file__).resolve().parent / "cases" / "gates"
PINS = cell_pins((CASES / "cells.spice").read_text())


def test_cells_take_the_kit_pin_order_and_the_supplies():
    text = convert((CASES / "tiny.v").read_text(), PINS)
    assert text.splitlines() == [
        ".subckt tiny clk d q VDD VSS",
        "xstate_0__DFF_ state_0 clk d d VDD VSS kit_dff",
        "x_1_ q state_0 VDD VSS kit_inv",
        ".ends tiny",
    ]


@pytest.mark.parametrize("name", ["unknown_cell.v", "open_pin.v", "extra_pin.v"])
def test_a_netlist_that_does_not_fit_the_cells_fails(name):
    with pytest.raises(GatesError):
        convert((CASES / name).read_text(), PINS)


def test_no_module_and_assignments_fail():
    with pytest.raises(GatesError):
        convert("wire a;", PINS)
    with pytest.raises(GatesError):
        convert("module m (a, b);\n input a;\n output b;\n assign b = a;\nendmodule\n", PINS)
