"""Assembly of the characteriser's results."""

import numpy as np
import pytest

from corvane.char import characterise as char
from corvane.char import jobs, logic

CORNER = jobs.Corner("tt_1p20V_25C", "tt", 1.2, 25.0)
SUPPLIES = {"VDD": 1.0, "VSS": 0.0}
DRIVE = 3.0
INVERTER = jobs.Cell("corvane_inv_3", "unused.spice", ["A"], ["Y"], SUPPLIES, DRIVE, {"Y": logic.Function("!A")})
NOR = jobs.Cell("corvane_nor2_3", "unused.spice", ["A", "B"], ["Y"], SUPPLIES, DRIVE,
                {"Y": logic.Function("!(A|B)")})
PICO, FEMTO = 1e-12, 1e-15
TABLES = {"cell_rise": ("delay", True), "rise_transition": ("slew", True), "rise_power": ("energy", True),
          "cell_fall": ("delay", False), "fall_transition": ("slew", False), "fall_power": ("energy", False)}


def made_up(job, offset=0.0, ohms=3e3, farads=4e-15):
    """Results of one run in which every slew and load gives its own value.

    The input charge is farads * vdd at the fastest slew into the lightest load and grows away from it."""
    slews = np.array(job.slews)[:, np.newaxis]
    loads = np.array(job.loads)[np.newaxis, :]
    charge = farads * CORNER.vdd * (1 + (slews - job.slews[0]) / 1e-9 + (loads - job.loads[0]) / 0.1e-12)
    return {"delay": 20e-12 + offset + 0.4 * slews + ohms * loads,
            "slew": 10e-12 + offset / 2 + 0.3 * slews + 2 * ohms * loads,
            "energy": (2e-15 + 1e-6 * slews + 1e-6 * offset) * ohms / 1e3 + 0.05 * CORNER.vdd ** 2 * loads,
            "charge": charge if job.input_rises else -charge}


def results_of(work, rise_farads=4e-15, fall_farads=4e-15):
    results = {}
    for job in work:
        if isinstance(job, jobs.LeakageJob):
            results[job] = [(levels, 30e-12 + 20e-12 * at) for at, levels in enumerate(job.states())]
        else:
            results[job] = made_up(job, farads=rise_farads if job.input_rises else fall_farads)
    return results


def input_pin(entry, name="A"):
    return next(pin for pin in entry["inputs"] if pin["name"] == name)


def second_state(work, input_rises):
    """A's run for the given input edge and a copy of it in a made-up second side state (B high)."""
    found = [job for job in work if isinstance(job, jobs.TableJob) and job.related == "A"
             and job.input_rises == input_rises]
    assert len(found) == 1
    job = found[0]
    other = jobs.TableJob(job.cell, job.corner, job.output, job.related, job.output_rises, job.input_rises,
                          (("B", 1),), job.slews, job.loads)
    return job, other


def test_load_axis_scales_with_drive():
    print(f"load axis of a drive-{DRIVE:g} cell")

    # lightest load as the kit's, middle and heaviest scaled by the drive
    for drive, middle, heaviest in ((1, 0.0648, 0.3), (DRIVE, 0.1944, 0.9)):
        found = np.array(char.loads(drive)) / PICO
        assert found[0] == pytest.approx(0.001, rel=1e-9, abs=0)
        assert found[-1] == pytest.approx(heaviest, rel=1e-9, abs=0)
        assert np.isclose(found, middle, rtol=1e-9, atol=0).sum() == 1
    expected = np.array(char.loads(DRIVE))
    tables = [job for job in char.plan(NOR, CORNER) if isinstance(job, jobs.TableJob)]
    assert len(tables) == 4
    for job in tables:
        assert np.array(job.loads) / PICO == pytest.approx(expected / PICO, rel=1e-9, abs=0)


def test_max_capacitance_is_the_heaviest_load():
    print(f"max_capacitance of a drive-{DRIVE:g} inverter")
    work = char.plan(INVERTER, CORNER)
    entry = char.assemble(INVERTER, 1.0, CORNER, work, results_of(work))
    output = entry["outputs"][0]
    assert output["max_capacitance"] / PICO == pytest.approx(DRIVE * 0.3, rel=1e-9, abs=0)
    for arc in output["arcs"]:
        assert output["max_capacitance"] / PICO == pytest.approx(arc["loads"][-1] / PICO)


def test_tables_keep_every_point_in_place():
    print(f"{len(char.SLEWS)} slews by {len(char.loads(DRIVE))} loads, each point its own value")
    work = char.plan(INVERTER, CORNER)
    results = results_of(work)
    entry = char.assemble(INVERTER, 1.0, CORNER, work, results)
    arcs = entry["outputs"][0]["arcs"]
    assert len(arcs) == 1
    arc = arcs[0]
    for kind, (name, output_rises) in TABLES.items():
        run = next(job for job in work if isinstance(job, jobs.TableJob) and job.output_rises == output_rises)
        scale = FEMTO if name == "energy" else PICO
        assert arc[kind].shape == (len(char.SLEWS), len(char.loads(DRIVE)))
        assert arc[kind] / scale == pytest.approx(results[run][name] / scale, rel=1e-9, abs=0)


@pytest.mark.parametrize("first", [0, 1], ids=["steep state first", "shallow state first"])
def test_each_table_takes_its_slowest_side_state(first):
    print("two side states of B whose delays, transitions and energies cross at different loads")
    work = char.plan(NOR, CORNER)
    job, other = second_state(work, False)
    results = results_of(work)
    results[job] = made_up(job, offset=0.0, ohms=3e3)
    results[other] = made_up(other, offset=0.18e-9, ohms=2e3)
    states = [job, other] if first == 0 else [other, job]
    arc = char.ArcRuns(logic.arcs(NOR.functions, NOR.inputs)[0], states)
    timing = char.pin_entry(NOR, "Y", [arc], results)["arcs"][0]

    # expect every point of every table from the state that is greatest in that table
    for kind, name, scale in (("cell_rise", "delay", PICO), ("rise_transition", "slew", PICO),
                              ("rise_power", "energy", FEMTO)):
        greater = results[job][name] > results[other][name]
        print(f"  {kind}: the steep state is greater at {greater.sum()} of {greater.size} points")
        expected = np.where(greater, results[job][name], results[other][name])
        assert timing[kind] / scale == pytest.approx(expected / scale, rel=1e-9, abs=0)

    # the states must cross somewhere, and not where the delays do
    slower = results[job]["delay"] > results[other]["delay"]
    larger = results[job]["slew"] > results[other]["slew"]
    assert slower.any() and not slower.all()
    assert (slower != larger).any()


@pytest.mark.parametrize("charges", [(6e-15, 7e-15), (7e-15, 6e-15)])
def test_input_capacitance_takes_the_greatest_state(charges):
    print(f"input capacitance {charges[0] / FEMTO:g} and {charges[1] / FEMTO:g} fF in two runs of A rising")
    work = char.plan(NOR, CORNER)
    job, other = second_state(work, True)
    results = results_of(work + [other], fall_farads=5e-15)
    results[job] = made_up(job, farads=charges[0])
    results[other] = made_up(other, farads=charges[1])
    pin = input_pin(char.assemble(NOR, 1.0, CORNER, work + [other], results))
    assert pin["rise_capacitance"] / FEMTO == pytest.approx(max(charges) / FEMTO, rel=1e-9, abs=0)
    assert pin["fall_capacitance"] / FEMTO == pytest.approx(5.0, rel=1e-9, abs=0)


@pytest.mark.parametrize("rise, fall", [(6e-15, 3e-15), (3e-15, 6e-15)], ids=["rise greater", "fall greater"])
def test_capacitance_of_each_input_edge(rise, fall):
    print(f"{rise / FEMTO:g} fF on a rising input, {fall / FEMTO:g} fF on a falling one")
    work = char.plan(INVERTER, CORNER)
    pin = input_pin(char.assemble(INVERTER, 1.0, CORNER, work, results_of(work, rise, fall)))
    assert pin["rise_capacitance"] / FEMTO == pytest.approx(rise / FEMTO, rel=1e-9, abs=0)
    assert pin["fall_capacitance"] / FEMTO == pytest.approx(fall / FEMTO, rel=1e-9, abs=0)


@pytest.mark.parametrize("rise, fall", [(6e-15, 3e-15), (3e-15, 6e-15)], ids=["rise greater", "fall greater"])
def test_pin_capacitance_is_the_mean_of_both_edges(rise, fall):
    print(f"pin capacitance of {rise / FEMTO:g} fF rising and {fall / FEMTO:g} fF falling")
    work = char.plan(INVERTER, CORNER)
    pin = input_pin(char.assemble(INVERTER, 1.0, CORNER, work, results_of(work, rise, fall)))
    assert pin["capacitance"] / FEMTO == pytest.approx((rise + fall) / 2 / FEMTO, rel=1e-9, abs=0)


def test_input_capacitance_at_the_lightest_load_and_fastest_slew():
    print("input charge that grows with slew and load, read at the first point of the table")
    work = char.plan(INVERTER, CORNER)
    results = results_of(work, 5e-15, 4e-15)
    for job in results:
        if isinstance(job, jobs.TableJob):
            assert abs(results[job]["charge"][-1, -1]) > 2 * abs(results[job]["charge"][0, 0])
            assert abs(results[job]["charge"][0, -1]) > 2 * abs(results[job]["charge"][0, 0])
    pin = input_pin(char.assemble(INVERTER, 1.0, CORNER, work, results))
    assert pin["rise_capacitance"] / FEMTO == pytest.approx(5.0, rel=1e-9, abs=0)
    assert pin["fall_capacitance"] / FEMTO == pytest.approx(4.0, rel=1e-9, abs=0)


def test_input_capacitance_is_charge_over_the_full_swing():
    print(f"5 fF at {CORNER.vdd} V moves {5 * CORNER.vdd:g} fC")
    work = char.plan(INVERTER, CORNER)
    pin = input_pin(char.assemble(INVERTER, 1.0, CORNER, work, results_of(work, 5e-15, 5e-15)))
    for name in ("rise_capacitance", "fall_capacitance", "capacitance"):
        assert pin[name] / FEMTO == pytest.approx(5.0, rel=1e-9, abs=0)
