"""Slew and load index."""

import math

import numpy as np
import pytest

from corvane.char import index
from corvane.char.index import GridError

NANO, PICO = 1e-9, 1e-12


def ratios(values):
    return np.array(values[1:]) / np.array(values[:-1])


def test_slews_span_the_kit_range_through_its_middle():
    slews = np.array(index.slews()) / NANO
    print(f"{len(slews)} slews (ns): {', '.join(f'{value:.4g}' for value in slews)}")
    assert len(slews) == 11
    assert slews[0] == pytest.approx(0.0186, rel=1e-12, abs=0)
    assert slews[-1] == pytest.approx(2.5074, rel=1e-12, abs=0)

    # 0.3294 ns is the seventh point: 6 steps of 1.614 below it and 4 of 1.661 above
    assert slews[6] == pytest.approx(0.3294, rel=1e-12, abs=0)
    assert ratios(slews[:7]) == pytest.approx([(0.3294 / 0.0186) ** (1 / 6)] * 6, rel=1e-3, abs=0)
    assert ratios(slews[6:]) == pytest.approx([(2.5074 / 0.3294) ** (1 / 4)] * 4, rel=1e-3, abs=0)


def test_drive_2_loads_keep_the_coarser_ratio_least():
    # 7 steps below 0.1296 pF (ratio 2.004) and 3 above (1.667); 8 and 2 would give 1.837 and 2.152
    loads = np.array(index.loads(2)) / PICO
    print(f"drive-2 loads (pF): {', '.join(f'{value:.4g}' for value in loads)}")
    assert loads[0] == pytest.approx(0.001, rel=1e-12, abs=0)
    assert loads[7] == pytest.approx(0.1296, rel=1e-12, abs=0)
    assert loads[-1] == pytest.approx(0.6, rel=1e-12, abs=0)
    assert ratios(loads[:8]) == pytest.approx([2.004] * 7, rel=1e-3, abs=0)
    assert ratios(loads[7:]) == pytest.approx([1.667] * 3, rel=1e-3, abs=0)


def test_inner_points_are_rounded_to_four_digits():
    for value in (*index.slews(), *index.loads(2)):
        digits = value / 10 ** math.floor(math.log10(value))
        assert digits == pytest.approx(round(digits, 4), rel=0, abs=1e-9)
    print("every index value has at most five significant digits")


def test_centres_are_midpoints():
    assert index.centres((1.0, 3.0, 7.0)) == (2.0, 5.0)
    print("centres of 1, 3, 7 are 2 and 5")


@pytest.mark.parametrize("low, middle, high, points, text", [
    (0.3, 0.3, 2.5, 11, "need 0 <"),
    (0.0, 0.3, 2.5, 11, "need 0 <"),
    (0.1, 2.6, 2.5, 11, "need 0 <"),
    (0.1, 0.3, 2.5, 2, "2 points cannot hold"),
], ids=["middle at the low end", "zero", "middle past the high end", "two points"])
def test_impossible_index_fails(low, middle, high, points, text):
    with pytest.raises(GridError, match=text):
        index.geometric(low, middle, high, points)
    print(f"refused: {text}")
