"""Liberty writer of the characteriser."""

import numpy as np
import pytest
from liberty.parser import parse_liberty

from corvane.char import jobs, liberty

CORNER = jobs.Corner("tt_1p20V_25C", "tt", 1.2, 25.0)
SLEWS = (10e-12, 100e-12)
LOADS = (1e-15, 5e-15, 20e-15)


def small_cell():
    grid = np.arange(6.0).reshape(2, 3)
    arc = {"related": "A", "sense": "negative_unate", "slews": SLEWS, "loads": LOADS,
           "cell_rise": (grid + 1) * 1e-11, "rise_transition": (grid + 1) * 2e-11,
           "cell_fall": (grid + 1) * 3e-11, "fall_transition": (grid + 1) * 4e-11,
           "rise_power": (grid + 1) * 1e-15, "fall_power": (grid + 1) * 2e-15}
    return {"name": "corvane_small", "area": 2.5,
            "leakage": [({"A": 0}, 50e-12), ({"A": 1}, 150e-12)],
            "inputs": [{"name": "A", "capacitance": 2e-15, "rise_capacitance": 1.5e-15,
                        "fall_capacitance": 2.5e-15, "max_transition": SLEWS[-1]}],
            "outputs": [{"name": "Y", "function": "!A", "max_capacitance": LOADS[-1], "arcs": [arc]}]}


def parsed():
    text = liberty.library("corvane_test", CORNER, SLEWS, LOADS, [small_cell()], "a test")
    return parse_liberty(text).get_group("cell", "corvane_small")


def test_units_of_every_figure():
    print("writing a small library and reading it back")
    cell = parsed()
    assert float(cell["cell_leakage_power"]) == pytest.approx(100.0)  # pW
    pin = cell.get_group("pin", "A")
    assert float(pin["capacitance"]) == pytest.approx(0.002)  # pF
    assert float(pin["max_transition"]) == pytest.approx(0.1)  # ns
    timing = cell.get_group("pin", "Y").get_groups("timing")[0]
    rise = timing.get_group("cell_rise")
    assert [float(value) for value in rise.get_array("index_1")[0]] == pytest.approx([0.01, 0.1])
    assert [float(value) for value in rise.get_array("index_2")[0]] == pytest.approx([0.001, 0.005, 0.02])
    assert rise.get_array("values")[1][2] == pytest.approx(0.06)  # 6e-11 s in ns
    power = cell.get_group("pin", "Y").get_groups("internal_power")[0]
    assert power.get_group("fall_power").get_array("values")[0][1] == pytest.approx(0.004)  # 4 fJ in pJ


def test_table_shape_is_slews_by_loads():
    print("table shape")
    timing = parsed().get_group("pin", "Y").get_groups("timing")[0]
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        assert timing.get_group(kind).get_array("values").shape == (len(SLEWS), len(LOADS))


def test_edges_are_not_swapped():
    print("rise and fall tables hold their own values")
    timing = parsed().get_group("pin", "Y").get_groups("timing")[0]
    assert timing.get_group("cell_rise").get_array("values")[0][0] == pytest.approx(0.01)
    assert timing.get_group("cell_fall").get_array("values")[0][0] == pytest.approx(0.03)


def test_leakage_states_are_named():
    print("leakage when strings")
    whens = [group["when"] for group in parsed().get_groups("leakage_power")]
    assert [str(when).strip('"') for when in whens] == ["!A", "A"]


def test_wrong_table_shape_fails():
    print("a table transposed against its indices")
    cell = small_cell()
    cell["outputs"][0]["arcs"][0]["cell_rise"] = np.zeros((3, 2))
    with pytest.raises(liberty.LibertyError):
        liberty.library("corvane_test", CORNER, SLEWS, LOADS, [cell], "a test")
