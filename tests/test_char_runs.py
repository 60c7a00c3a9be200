"""Characteriser runs against hand calculations, and failed runs."""

import math
import shutil

import pytest

from conftest import ROOT
from corvane.char import __main__ as char
from corvane.char import jobs, measure, spice

CASES = ROOT / "tests" / "cases"
VDD = 1.2
OHMS, FARADS = 10e3, 100e-15
RC = OHMS * FARADS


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
    assert found == pytest.approx(math.log(2) * RC, rel=0.01)


def test_rc_slew_is_ln4_rc(rc_waves):
    rise, _ = rc_waves
    found = measure.slew(rise, "v(out)", VDD, True)
    print(f"RC 20-80 % slew {found * 1e12:.2f} ps, ln 4 RC is {math.log(4) * RC * 1e12:.2f} ps")
    assert found == pytest.approx(math.log(4) * RC, rel=0.01)


def test_capacitor_draws_cv2_on_charge(rc_waves):
    rise, _ = rc_waves
    energy = VDD * measure.delivered(rise, "i(vsupply)")
    print(f"supply energy charging the capacitor {energy * 1e15:.2f} fJ, C V^2 is {FARADS * VDD ** 2 * 1e15:.2f} fJ")
    assert energy == pytest.approx(FARADS * VDD ** 2, rel=0.01)
    assert measure.delivered(rise, "i(vsupply)") / VDD == pytest.approx(FARADS, rel=0.01)


def test_charge_and_discharge_return_the_charge(rc_waves):
    _, both = rc_waves
    print("a whole charge and discharge leaves no net charge")
    assert abs(measure.delivered(both, "i(vsupply)")) < 0.01 * FARADS * VDD


def switch_job(output_rises):
    cell = jobs.Cell("corvane_switch_inv", str(CASES / "switch_inverter.spice"), ["A"], ["Y"],
                     {"VDD": 1.0, "VSS": 0.0}, drive=0.5)
    corner = jobs.Corner("tt_1p20V_25C", "tt", VDD, 25.0)
    return jobs.TableJob(cell, corner, "Y", "A", output_rises, not output_rises, (), (20e-12, 200e-12), (FARADS, 2 * FARADS))


@pytest.mark.parametrize("output_rises", [True, False])
def test_switch_inverter_table(tmp_path, output_rises):
    print(f"ideal switch inverter, output {'rising' if output_rises else 'falling'}")
    job = switch_job(output_rises)
    found = job.run(spice.prepare(tmp_path))
    for load_at, load in enumerate(job.loads):
        for slew_at in range(len(job.slews)):
            print(f"  load {load * 1e15:.0f} fF: delay {found['delay'][slew_at, load_at] * 1e12:.1f} ps, "
                  f"internal energy {found['energy'][slew_at, load_at] * 1e15:.3f} fJ")
            assert found["delay"][slew_at, load_at] == pytest.approx(math.log(2) * OHMS * load, rel=0.01)
            assert found["slew"][slew_at, load_at] == pytest.approx(math.log(4) * OHMS * load, rel=0.01)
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
        char.main(["--corner", "tt_1p20V_25C", "--extracted", str(extracted), "--lef", str(ROOT / "lef"),
                   "--work", str(tmp_path / "work"), "--out", str(out), "--jobs", "2",
                   "--corners-file", str(ROOT / "signoff" / "corvane_corners.limits.toml"), "inv_2"])
    assert not stale.exists()


def test_missing_netlist_fails(tmp_path):
    print("characterising with no extracted netlist")
    with pytest.raises(spice.SpiceError):
        char.main(["--corner", "tt_1p20V_25C", "--extracted", str(tmp_path), "--lef", str(ROOT / "lef"),
                   "--work", str(tmp_path / "work"), "--out", str(tmp_path / "lib"), "--jobs", "1",
                   "--corners-file", str(ROOT / "signoff" / "corvane_corners.limits.toml"), "inv_2"])
    assert not (tmp_path / "lib" / "corvane_tt_1p20V_25C.lib").exists()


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
