"""Measurement functions of the characteriser."""

import numpy as np
import pytest

from conftest import ROOT
from corvane.char import measure

CASES = ROOT / "tests" / "cases"
VDD = 1.2


def waves(time, **columns):
    return measure.Waves(np.array(time, float), {name: np.array(values, float) for name, values in columns.items()})


def test_crossing_interpolates():
    print("crossing between two samples")
    assert measure.crossing(np.array([0.0, 1.0]), np.array([0.0, 1.2]), 0.6, True) == pytest.approx(0.5)


@pytest.mark.parametrize("peak, crosses", [(0.6 + 1e-6, True), (0.6 - 1e-6, False)])
def test_crossing_just_past_and_short_of_the_threshold(peak, crosses):
    print(f"peak {peak} against a 0.6 V threshold")
    time, values = np.array([0.0, 1.0, 2.0]), np.array([0.0, peak, 0.0])
    if crosses:
        assert measure.crossing(time, values, 0.6, True) < 1.0
    else:
        with pytest.raises(measure.MeasureError):
            measure.crossing(time, values, 0.6, True)


def test_crossing_takes_the_edge_asked_for():
    print("a falling edge is not taken for a rising one")
    with pytest.raises(measure.MeasureError):
        measure.crossing(np.array([0.0, 1.0]), np.array([1.2, 0.0]), 0.6, True)


def test_crossing_takes_the_last_of_a_glitch():
    print("a glitch through 50 % before the real edge")
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 0.7, 0.0, 0.0, 1.2])
    assert measure.crossing(time, values, 0.6, True) == pytest.approx(3.5)


def test_delay_and_slew_of_straight_edges():
    print("input rises 0-1 ns, output falls 2-4 ns")
    found = waves([0, 1, 2, 4, 5], a=[0, VDD, VDD, VDD, VDD], y=[VDD, VDD, VDD, 0, 0])
    assert measure.delay(found, "a", "y", VDD, True, False) == pytest.approx(3.0 - 0.5)
    assert measure.slew(found, "y", VDD, False) == pytest.approx(2.0 * 0.6)


@pytest.mark.parametrize("final, settled", [(VDD * 0.99 + 1e-6, True), (VDD * 0.99 - 1e-6, False)])
def test_settled_just_inside_and_past(final, settled):
    print(f"output ends at {final}")
    found = waves([0, 1], y=[0, final])
    assert measure.settled(found, "y", VDD, True) is settled


def test_charge_leaves_out_the_standing_current():
    print("1 A for 1 s on top of 0.5 A standing")
    time = np.array([0.0, 1.0, 1.0 + 1e-9, 3.0])
    current = np.array([1.5, 1.5, 0.5, 0.5])
    assert measure.charge(time, current) == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("values, expected", [({"a": 1.0, "b": 2.0}, "b"), ({"b": 2.0, "a": 1.0}, "b"),
                                              ({"a": 2.0, "b": 1.0}, "a"), ({"b": 1.0, "a": 2.0}, "a")])
def test_slowest_in_both_orders(values, expected):
    print(f"slowest of {values}")
    assert measure.slowest(values) == expected


def test_slowest_refuses_nan_and_nothing():
    print("NaN and an empty choice")
    with pytest.raises(measure.MeasureError):
        measure.slowest({"a": float("nan"), "b": 1.0})
    with pytest.raises(measure.MeasureError):
        measure.slowest({})


def test_reads_wrdata():
    print("a good file")
    path = CASES / "wrdata_wrong_vector.txt"
    found = measure.read_wrdata(path, ["v(a)", "v(z)"])
    assert list(found["v(z)"]) == [1.2, 0.6, 0.0]


@pytest.mark.parametrize("case", ["wrdata_garbled.txt", "wrdata_not_finite.txt", "wrdata_wrong_vector.txt",
                                  "wrdata_short_row.txt", "wrdata_one_row.txt", "wrdata_time_back.txt",
                                  "no_such_file.txt"])
def test_bad_wrdata_fails(case):
    print(f"reading {case}")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / case, ["v(a)", "v(y)"])


def test_operating_point_wants_one_row(tmp_path):
    print("an operating point file with two rows")
    path = tmp_path / "op.txt"
    path.write_text(" y  i(vvdd)\n 1.2 -1e-11\n 1.2 -1e-11\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["i(vvdd)"], scale=None, rows=1)
    path.write_text(" y  i(vvdd)\n 1.2 -1e-11\n")
    assert measure.read_wrdata(path, ["i(vvdd)"], scale=None, rows=1)["i(vvdd)"][0] == -1e-11
