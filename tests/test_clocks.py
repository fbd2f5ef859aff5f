import numpy as np
import pytest

from nonquad.clocks import ClockError, longest_low, low_intervals

TIME = np.arange(0.0, 101e-12, 1e-12)


def ramp(start, stop, high_first):
    """A clock that is high, falls over 2 ps at start, and rises over 2 ps at stop."""
    wave = np.interp(TIME, [0, start, start + 2e-12, stop, stop + 2e-12, 1],
                     [1.0, 1.0, 0.0, 0.0, 1.0, 1.0])
    return wave if high_first else 1.0 - wave


def test_one_interval_with_interpolated_ends():
    ck = ramp(20e-12, 50e-12, True)
    ckb = ramp(30e-12, 40e-12, True)
    assert low_intervals(TIME, ck, ckb, 0.5) == [(pytest.approx(31e-12), pytest.approx(41e-12))]


def pulses(*lows):
    """High with a sharp low pulse over each (start, stop)."""
    wave = np.ones_like(TIME)
    for start, stop in lows:
        wave[(TIME >= start) & (TIME < stop)] = 0.0
    return wave


def test_the_longest_interval_is_found_in_either_order():
    ck = pulses((10e-12, 70e-12))
    short_first = pulses((20e-12, 25e-12), (45e-12, 65e-12))
    long_first = pulses((20e-12, 40e-12), (55e-12, 60e-12))
    assert longest_low(TIME, ck, short_first, 0.5, 0, 1) == pytest.approx(20e-12, abs=1e-12)
    assert longest_low(TIME, ck, long_first, 0.5, 0, 1) == pytest.approx(20e-12, abs=1e-12)


def test_complementary_clocks_are_never_both_low():
    ck = ramp(20e-12, 60e-12, True)
    assert low_intervals(TIME, ck, 1.0 - ck, 0.4) == []
    assert longest_low(TIME, ck, 1.0 - ck, 0.4, 0, 1) == 0.0


def test_the_window_clips_an_interval():
    ck = ramp(20e-12, 80e-12, True)
    ckb = ramp(20e-12, 80e-12, True)
    assert longest_low(TIME, ck, ckb, 0.5, 50e-12, 1) == pytest.approx(31e-12, abs=0.5e-12)


def test_a_garbled_or_short_input_fails():
    ck = ramp(20e-12, 50e-12, True)
    bad = ck.copy()
    bad[30] = np.nan
    with pytest.raises(ClockError):
        low_intervals(TIME, ck, bad, 0.5)
    with pytest.raises(ClockError):
        low_intervals(TIME, ck, ck[:-1], 0.5)
