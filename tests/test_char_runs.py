"""Characteriser runs against hand calculations, and failed runs."""

import math
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from corvane.char import __main__ as command
from corvane.char import characterise as char
from corvane.char import jobs, logic, measure, spice

CASES = ROOT / "tests" / "cases"
VDD = 1.2
OHMS, FARADS = 10e3, 100e-15
RC = OHMS * FARADS
SUPPLIES = {"VDD": 1.0, "VSS": 0.0}
CORNER = jobs.Corner("tt_1p20V_25C", "tt", VDD, 25.0)
PICO, FEMTO, MICRO = 1e-12, 1e-15, 1e-6


@pytest.fixture(scope="module")
def rc_waves(tmp_path_factory):
    print("running the RC step deck")
    folder = spice.prepare(tmp_path_factory.mktemp("rc"))
    spice.run(folder, "rc_step", (CASES / "rc_step.sp").read_text())
    names = ["v(in)", "v(out)", "i(vsupply)"]
    return measure.read_wrdata(folder / "rc_rise.txt", names), measure.read_wrdata(folder / "rc_both.txt", names)


def test_rc_delay_is_0p69_rc(rc_waves):
    rise, _ = rc_waves
    found = measure.delay(rise, "v(in)", "v(out)", VDD, True, True)
    print(f"RC step delay {found * 1e12:.2f} ps, ln 2 RC is {math.log(2) * RC * 1e12:.2f} ps")
    assert found / PICO == pytest.approx(math.log(2) * RC / PICO, rel=0.01)


def test_rc_slew_is_ln4_rc(rc_waves):
    rise, _ = rc_waves
    found = measure.slew(rise, "v(out)", VDD, True)
    print(f"RC 20-80 % slew {found * 1e12:.2f} ps, ln 4 RC is {math.log(4) * RC * 1e12:.2f} ps")
    assert found / PICO == pytest.approx(math.log(4) * RC / PICO, rel=0.01)


def test_capacitor_draws_cv2_on_charge(rc_waves):
    rise, _ = rc_waves
    energy = VDD * measure.delivered(rise, "i(vsupply)")
    print(f"supply energy charging the capacitor {energy * 1e15:.2f} fJ, C V^2 is {FARADS * VDD ** 2 * 1e15:.2f} fJ")
    assert energy / FEMTO == pytest.approx(FARADS * VDD ** 2 / FEMTO, rel=0.01)
    assert measure.delivered(rise, "i(vsupply)") / VDD / FEMTO == pytest.approx(FARADS / FEMTO, rel=0.01)


def test_charge_and_discharge_return_the_charge(rc_waves):
    _, both = rc_waves
    print("a whole charge and discharge leaves no net charge")
    assert abs(measure.delivered(both, "i(vsupply)")) < 0.01 * FARADS * VDD


def switch_job(output_rises):
    cell = jobs.Cell("corvane_switch_inv", str(CASES / "switch_inverter.spice"), ["A"], ["Y"], SUPPLIES, drive=0.5)
    return jobs.TableJob(cell, CORNER, "Y", "A", output_rises, not output_rises, (), (20e-12, 200e-12),
                         (FARADS, 2 * FARADS))


@pytest.mark.parametrize("output_rises", [True, False])
def test_switch_inverter_table(tmp_path, output_rises):
    print(f"ideal switch inverter, output {'rising' if output_rises else 'falling'}")
    job = switch_job(output_rises)
    found = job.run(spice.prepare(tmp_path))
    for load_at, load in enumerate(job.loads):
        for slew_at in range(len(job.slews)):
            print(f"  load {load * 1e15:.0f} fF: delay {found['delay'][slew_at, load_at] * 1e12:.1f} ps, "
                  f"internal energy {found['energy'][slew_at, load_at] * 1e15:.3f} fJ")
            delay, slew = found["delay"][slew_at, load_at], found["slew"][slew_at, load_at]
            assert delay / PICO == pytest.approx(math.log(2) * OHMS * load / PICO, rel=0.01)
            assert slew / PICO == pytest.approx(math.log(4) * OHMS * load / PICO, rel=0.01)
            # the load's C V^2 is switching energy, so an ideal switch has no internal energy on either edge
            assert abs(found["energy"][slew_at, load_at]) < 0.02 * load * VDD ** 2


def test_failed_ngspice_run_writes_no_liberty(tmp_path):
    print("characterising a netlist whose device has no model")
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    shutil.copy(CASES / "broken_netlist.spice", extracted / "corvane_inv_2.spice")
    out = tmp_path / "lib"
    out.mkdir()
    stale = out / "corvane_tt_1p20V_25C.lib"
    stale.write_text("old\n")
    with pytest.raises(spice.SpiceError):
        command.main(["--corner", "tt_1p20V_25C", "--extracted", str(extracted), "--lef", str(ROOT / "lef"),
                      "--work", str(tmp_path / "work"), "--out", str(out), "--jobs", "2",
                      "--corners-file", str(ROOT / "signoff" / "corvane_corners.limits.toml"), "inv_2"])
    assert not stale.exists()


def test_missing_netlist_fails(tmp_path):
    print("characterising with no extracted netlist")
    netlist = re.escape(str(tmp_path / "corvane_inv_2.spice"))
    with pytest.raises(spice.SpiceError, match=rf"^{netlist}: no extracted netlist; run signoff extract first$"):
        command.main(["--corner", "tt_1p20V_25C", "--extracted", str(tmp_path), "--lef", str(ROOT / "lef"),
                      "--work", str(tmp_path / "work"), "--out", str(tmp_path / "lib"), "--jobs", "1",
                      "--corners-file", str(ROOT / "signoff" / "corvane_corners.limits.toml"), "inv_2"])
    assert not (tmp_path / "lib" / "corvane_tt_1p20V_25C.lib").exists()


def test_missing_netlist_ends_the_command_with_its_message(tmp_path):
    print("python -m corvane.char with no extracted netlist")
    result = subprocess.run([sys.executable, "-m", "corvane.char", "--corner", "tt_1p20V_25C", "--extracted",
                             str(tmp_path), "--lef", str(ROOT / "lef"), "--work", str(tmp_path / "work"),
                             "--out", str(tmp_path / "lib"), "--jobs", "1", "inv_2"],
                            cwd=ROOT, capture_output=True, text=True)
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode == 1
    assert result.stderr == f"char: {tmp_path / 'corvane_inv_2.spice'}: no extracted netlist; " \
                            "run signoff extract first\n"


def test_unknown_corner_fails(tmp_path):
    print("a corner that the corners file does not hold")
    with pytest.raises(char.CharError):
        char.corners(ROOT / "signoff" / "corvane_corners.limits.toml", ["nokit_corner"])


def test_error_text_fails_a_run(tmp_path):
    print("a deck that ngspice cannot read")
    folder = spice.prepare(tmp_path)
    with pytest.raises(spice.SpiceError):
        spice.run(folder, "bad", "* bad deck\nr1 a 0\n.control\nop\nquit\n.endc\n.end\n")


def test_short_settle_time_fails(tmp_path):
    print("a run that ends before the output settles")
    job = switch_job(True)
    fast = jobs.Cell(job.cell.name, job.cell.netlist, ["A"], ["Y"], job.cell.supplies, drive=1000.0)
    job = jobs.TableJob(fast, job.corner, "Y", "A", True, False, (), (20e-12,), (FARADS,))
    with pytest.raises(measure.MeasureError, match="did not settle"):
        job.run(spice.prepare(tmp_path))


@pytest.mark.parametrize("input_rises", [True, False], ids=["rising input", "falling input"])
def test_input_ramp_has_the_slew_asked_for(input_rises):
    print(f"20-80 % slew of every {'rising' if input_rises else 'falling'} ramp in a table deck")
    cell = jobs.Cell("corvane_switch_inv", str(CASES / "switch_inverter.spice"), ["A"], ["Y"], SUPPLIES, drive=3.0)
    job = jobs.TableJob(cell, CORNER, "Y", "A", not input_rises, input_rises, (), char.SLEWS, char.loads(3.0))
    ramps = [line for line in job.deck().splitlines() if line.startswith("alter @va[pwl]")]
    assert len(ramps) == len(char.SLEWS) * len(job.loads)

    # measure each ramp as written into the deck
    for at, line in enumerate(ramps):
        slew = char.SLEWS[at // len(job.loads)]
        numbers = [float(word) for word in line.partition("= [")[2].strip(" ]").split()]
        ramp = measure.Waves(np.array(numbers[0::2]), {"v(a)": np.array(numbers[1::2])})
        assert ramp["v(a)"][-1] == pytest.approx(VDD if input_rises else 0.0, abs=1e-9)
        found = measure.slew(ramp, "v(a)", VDD, input_rises)
        assert found / PICO == pytest.approx(slew / PICO, rel=1e-4, abs=0)


def test_leakage_of_two_resistors(tmp_path):
    # A low: 1.2^2 / 100k + 1.2^2 / 50k = 14.4 + 28.8 uW drawn from VDD; A high: 14.4 uW through the rail resistor
    print("leakage of 100 kohm across the rails and 50 kohm from A to VDD")
    cell = jobs.Cell("corvane_leak_resistors", str(CASES / "leakage_resistors.spice"), ["A"], [], SUPPLIES)
    found = jobs.LeakageJob(cell, CORNER).run(spice.prepare(tmp_path))
    expected = {0: VDD ** 2 / 100e3 + VDD ** 2 / 50e3, 1: VDD ** 2 / 100e3}
    assert [levels for levels, _ in found] == [{"A": 0}, {"A": 1}]
    for levels, watts in found:
        print(f"  A = {levels['A']}: {watts / MICRO:.3f} uW")
        assert watts / MICRO == pytest.approx(expected[levels["A"]] / MICRO, rel=1e-6, abs=0)


def test_input_capacitance_of_a_known_capacitor(tmp_path):
    print("characterising a drive-3 switch inverter with 5 fF on its input")
    cell = jobs.Cell("corvane_cap_inv", str(CASES / "input_cap_inverter.spice"), ["A"], ["Y"], SUPPLIES, 3.0,
                     {"Y": logic.Function("!A")})
    work = char.plan(cell, CORNER)
    entry = char.assemble(cell, 1.0, CORNER, work, char.run_all(work, tmp_path, 2))
    pin = entry["inputs"][0]
    for name in ("rise_capacitance", "fall_capacitance", "capacitance"):
        print(f"  {name} {pin[name] / FEMTO:.4f} fF")
        assert pin[name] / FEMTO == pytest.approx(5.0, rel=0.01, abs=0)
    assert entry["outputs"][0]["max_capacitance"] / PICO == pytest.approx(0.9, rel=1e-9, abs=0)
