"""Choice of the slowest side state and of the input capacitance."""

import numpy as np
import pytest

from corvane.char import __main__ as char
from corvane.char import jobs, logic

CORNER = jobs.Corner("tt_1p20V_25C", "tt", 1.2, 25.0)
CELL = jobs.Cell("corvane_nor", "unused.spice", ["A", "B"], ["Y"], {"VDD": 1.0, "VSS": 0.0}, 1.0,
                 {"Y": logic.Function("!(A|B)")})


def fake(delay, charge, mark):
    grid = np.full((len(char.SLEWS), 7), 1.0)
    return {"delay": grid * delay, "slew": grid * mark, "energy": grid * mark * 1e-15, "charge": grid * charge}


def with_second_state(input_rises):
    """The planned runs with plain results, and a made-up second side state (B high) for A's run."""
    work = char.plan(CELL, CORNER)
    results = {job: fake(1e-10, 5e-15, 1e-10) for job in work if isinstance(job, jobs.TableJob)}
    results[next(job for job in work if isinstance(job, jobs.LeakageJob))] = [({"A": 0, "B": 0}, 1e-12)]
    real = [job for job in results if getattr(job, "related", "") == "A" and job.input_rises == input_rises]
    assert len(real) == 1
    job = real[0]
    other = jobs.TableJob(job.cell, job.corner, job.output, job.related, job.output_rises, job.input_rises,
                          (("B", 1),), job.slews, job.loads)
    return work + [other], results, job, other


@pytest.mark.parametrize("order", [(1e-10, 2e-10), (2e-10, 1e-10)])
def test_slowest_side_state_sets_every_table(order):
    print(f"two side states of B with delays {order}")
    _, results, job, other = with_second_state(False)
    results[job] = fake(order[0], 1e-15, 1.0e-10)
    results[other] = fake(order[1], 1e-15, 3.0e-10)
    slow = np.argmax(order)
    arc = char.ArcRuns(logic.arcs(CELL.functions, CELL.inputs)[0], [job, other])
    entry = char.pin_entry(CELL, "Y", [arc], results)
    timing = entry["arcs"][0]
    assert timing["cell_rise"][0, 0] == pytest.approx(max(order))
    assert timing["rise_transition"][0, 0] == pytest.approx([1.0e-10, 3.0e-10][slow])
    assert timing["rise_power"][0, 0] == pytest.approx([1.0e-10, 3.0e-10][slow] * 1e-15)


@pytest.mark.parametrize("charges", [(6e-15, 7e-15), (7e-15, 6e-15)])
def test_input_capacitance_takes_the_greatest_state(charges):
    print(f"input charges {charges} in two runs of A rising")
    work, results, job, other = with_second_state(True)
    results[job] = fake(1e-10, charges[0], 1e-10)
    results[other] = fake(1e-10, charges[1], 1e-10)
    entry = char.assemble(CELL, 1.0, CORNER, work, results)
    pin = next(pin for pin in entry["inputs"] if pin["name"] == "A")
    assert pin["rise_capacitance"] == pytest.approx(max(charges) / CORNER.vdd)
    assert pin["fall_capacitance"] == pytest.approx(5e-15 / CORNER.vdd)
