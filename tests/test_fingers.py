"""Finger split of wide devices"""

import pytest

from lusgen import fingers


def test_exact_split_keeps_the_total():
    print("checking exact splits of binary-scaled widths")
    cases = [(64.0, 16.0, (4, 16.0)), (192.0, 12.0, (16, 12.0)), (1.5, 12.0, (1, 1.5)),
             (96.0, 12.0, (8, 12.0)), (24.32, 12.0, (4, 6.08))]
    for total, cap, expected in cases:
        count, width = fingers.split_exact(total, cap)
        assert (count, width) == pytest.approx(expected), (total, cap)
        assert count * width == pytest.approx(total, abs=1e-9)
        assert width <= cap


def test_exact_split_just_past_the_cap():
    print("checking that a width one grid step over the cap takes two fingers")
    assert fingers.split_exact(12.0, 12.0) == (1, 12.0)
    assert fingers.split_exact(12.02, 12.0) == (2, 6.01)


def test_width_off_the_grid_is_refused():
    print("checking that a width off the 10 nm grid is refused")
    with pytest.raises(ValueError, match="grid"):
        fingers.split_exact(1.005, 12.0)
    with pytest.raises(ValueError, match="positive"):
        fingers.split_exact(4.0, 0.0)


def test_near_split_keeps_the_minimum():
    print("checking that a near split never draws a finger under the minimum")
    assert fingers.split_near(0.1, 12.0, 0.42) == (1, 0.42)
    count, width = fingers.split_near(40.0, 12.0, 0.42)
    assert count == 4 and width == pytest.approx(10.0)
    count, width = fingers.split_near(12.001, 12.0, 0.42)
    assert count == 2 and width == pytest.approx(6.0)
    with pytest.raises(ValueError, match="minimum"):
        fingers.split_near(4.0, 0.3, 0.42)
