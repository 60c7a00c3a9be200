"""Liberty writer of the characteriser."""

import inspect

import numpy as np
import pytest
from liberty.parser import parse_liberty

from corvane import tables
from corvane.char import jobs, liberty, measure

CORNER = jobs.Corner("tt_1p20V_25C", "tt", 1.2, 25.0)
PICO, FEMTO = 1e-12, 1e-15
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


def written():
    return liberty.library("corvane_test", CORNER, SLEWS, LOADS, [small_cell()], "a test")


def parsed():
    return parse_liberty(written()).get_group("cell", "corvane_small")


def read_back(folder):
    path = folder / "corvane_test.lib"
    path.write_text(written())
    return tables.read(path)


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


def test_every_table_keeps_its_own_values(tmp_path):
    print("six tables read back through corvane/tables.py, each against its own values")
    library = read_back(tmp_path)
    unit = tables.units(library)
    arc = small_cell()["outputs"][0]["arcs"][0]
    for kind in tables.TIMING:
        found = np.array(tables.table(library, "corvane_small", "Y", "A", kind).values) * unit["time"]
        assert found / PICO == pytest.approx(arc[kind] / PICO, rel=1e-6, abs=0), kind
    for kind in tables.POWER:
        found = np.array(tables.table(library, "corvane_small", "Y", "A", kind).values)
        found *= unit["capacitance"] * unit["voltage"] ** 2
        assert found / FEMTO == pytest.approx(arc[kind] / FEMTO, rel=1e-6, abs=0), kind


def test_thresholds_are_those_measured():
    delay = inspect.signature(measure.delay).parameters
    slew = inspect.signature(measure.slew).parameters
    shares = {"input_threshold_pct": delay["input_share"].default,
              "output_threshold_pct": delay["output_share"].default,
              "slew_lower_threshold_pct": slew["lower"].default,
              "slew_upper_threshold_pct": slew["upper"].default}
    print(f"header thresholds against the measured shares {shares}")
    assert shares == {"input_threshold_pct": 0.5, "output_threshold_pct": 0.5,
                      "slew_lower_threshold_pct": 0.2, "slew_upper_threshold_pct": 0.8}
    header = parse_liberty(written())
    for name, share in shares.items():
        for edge in ("rise", "fall"):
            assert float(header[f"{name}_{edge}"]) == pytest.approx(100 * share, abs=1e-9), f"{name}_{edge}"
    assert float(header["slew_derate_from_library"]) == 1


def test_units_read_back_in_si(tmp_path):
    print("units and pin figures of the written library read back in SI")
    library = read_back(tmp_path)
    unit = tables.units(library)
    assert unit == {"time": 1e-9, "capacitance": 1e-12, "voltage": 1.0, "leakage": 1e-12}
    entry = small_cell()
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        found = float(tables.pin(library, "corvane_small", "A")[name]) * unit["capacitance"]
        assert found / FEMTO == pytest.approx(entry["inputs"][0][name] / FEMTO, rel=1e-6, abs=0), name
    found = float(tables.pin(library, "corvane_small", "Y")["max_capacitance"]) * unit["capacitance"]
    assert found / FEMTO == pytest.approx(LOADS[-1] / FEMTO, rel=1e-6, abs=0)
    table = tables.table(library, "corvane_small", "Y", "A", "cell_rise")
    assert np.array(table.index_1) * unit["time"] / PICO == pytest.approx(np.array(SLEWS) / PICO, rel=1e-6, abs=0)
    assert np.array(table.index_2) * unit["capacitance"] / FEMTO == pytest.approx(np.array(LOADS) / FEMTO,
                                                                                  rel=1e-6, abs=0)
    leakage = float(tables.cell(library, "corvane_small")["cell_leakage_power"]) * unit["leakage"]
    assert leakage / PICO == pytest.approx(100.0, rel=1e-6, abs=0)
