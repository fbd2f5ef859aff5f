from pathlib import Path

import pytest

from nonquad.baseband import CHANNELS, FitError, conversion_gm, window_disagreement
from nonquad.records import RecordError, read_record

CASES = Path(__file__).resolve().parent / "cases"
F_LO = 2.14e9
NAMES = ("v(rf_p)", "v(rf_n)", *CHANNELS)


def gc(name, f_rf=F_LO):
    time, columns = read_record(CASES / name, NAMES)
    currents = {n: columns[n] for n in CHANNELS}
    value, image = conversion_gm(time, columns["v(rf_p)"], columns["v(rf_n)"], currents,
                                 f_rf, f_rf - F_LO, 0.5e-9, time[-1])
    return value


@pytest.mark.parametrize("name", ["gc_phase0.txt", "gc_phase37.txt", "gc_phase90.txt"])
def test_same_figure_at_any_rf_to_lo_phase(name):
    assert gc(name) == pytest.approx(26.7e-3, rel=0.01)


def test_half_the_currents_give_half_the_figure():
    assert gc("gc_half.txt") == pytest.approx(26.7e-3 / 2, rel=0.01)


def test_p_and_n_swapped_give_the_same_figure():
    assert gc("gc_swap_pn.txt") == pytest.approx(26.7e-3, rel=0.01)


def test_offset_tone_gives_the_same_figure():
    assert gc("gc_offset.txt", F_LO + 200e6) == pytest.approx(26.7e-3, rel=0.01)


def test_swapped_i_and_q_are_caught_with_an_offset_tone():
    with pytest.raises(FitError):
        gc("gc_offset_iq_swapped.txt", F_LO + 200e6)


def test_missing_channel_fails():
    with pytest.raises(RecordError):
        gc("gc_missing.txt")


def test_window_disagreement_picks_the_worst_in_either_order():
    assert window_disagreement([1.0, 2.0], [1.01, 2.1]) == pytest.approx(0.1 / 2.1)
    assert window_disagreement([1.0, 2.1], [1.01, 2.0]) == pytest.approx(0.1 / 2.1)
    assert window_disagreement([2.0, 1.0], [2.1, 1.01]) == pytest.approx(0.1 / 2.1)
