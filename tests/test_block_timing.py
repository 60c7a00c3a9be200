"""Central block timing and its path check."""

import json
import re
import shutil

import pytest

from block import timing
from block.timing import Compared, Stage, TimingError
from conftest import ROOT
from corvane import tables

CASES = ROOT / "tests" / "cases"
TT, SS = timing.CORNERS
LIBERTY = {TT: CASES / f"block_timing_{TT}.lib", SS: CASES / f"block_timing_{SS}.lib"}
SUM0 = {TT: CASES / "block_timing_sum0_tt.rpt", SS: CASES / "block_timing_sum0_ss.rpt"}
SUM1 = CASES / "block_timing_sum1_tt.rpt"
STAGES = {TT: ["u_nand0", "u_nand2", "u_nand3", "u_nand4", "u_nand5", "u_nand7", "u_buf0"],
          SS: ["u_nand0", "u_nand1", "u_nand3", "u_nand4", "u_nand5", "u_nand7", "u_buf0"]}
SMALL = "block_timing_small"

# Worst slack (ns) of the small design, from OpenSTA on the committed files
SMALL_SLACK = {TT: 5.783194, SS: 5.658049}


def columns(text):
    """Start and end of each number column, from the report's header."""
    header = next(line for line in text.splitlines() if line.split()[:1] == ["Cap"])
    ends = {match.group(): match.end() for match in re.finditer(r"\S+", header)}
    starts = {"Cap": 0, "Slew": ends["Cap"], "Delay": ends["Slew"], "Time": ends["Delay"]}
    return {name: (starts[name], ends[name]) for name in starts}


def line_of(lines, pin):
    found = [index for index, line in enumerate(lines) if re.search(rf"\s{re.escape(pin)} \(", line)]
    assert len(found) == 1, f"{pin} is on {len(found)} lines"
    return found[0]


def edit(text, pin, column, value):
    """The report with one figure of a pin's line replaced; a changed delay moves every later arrival."""
    lines, spans = text.splitlines(), columns(text)

    def figure(line, name):
        start, end = spans[name]
        return float(line[start:end])

    def put(line, name, number):
        start, end = spans[name]
        return line[:start] + f"{number:.6f}".rjust(end - start) + line[end:]

    at = line_of(lines, pin)
    change = value - figure(lines[at], column)
    lines[at] = put(lines[at], column, value)
    if column == "Delay":
        for index in range(at, len(lines)):
            lines[index] = put(lines[index], "Time", figure(lines[index], "Time") + change)
            if lines[index].endswith("data arrival time"):
                break
    return "\n".join(lines) + "\n"


def swap_edge(text, pin):
    lines, spans = text.splitlines(), columns(text)
    at = line_of(lines, pin)
    end = spans["Time"][1]
    mark = lines[at][end:end + 3]
    assert mark in (" ^ ", " v "), f"no edge mark on {pin}"
    lines[at] = lines[at][:end] + (" v " if mark == " ^ " else " ^ ") + lines[at][end + 3:]
    return "\n".join(lines) + "\n"


def written(folder, text, name="report.rpt"):
    path = folder / name
    path.write_text(text)
    return path


def liberty_at(corner, cell, output, related, kind, slew, load):
    library = tables.read(LIBERTY[corner])
    return tables.at(tables.table(library, cell, output, related, kind), slew, load)


def failures_of(report, corner=TT):
    return timing.check_report(report, LIBERTY[corner]).failures


# Reports that match

@pytest.mark.parametrize("corner", [TT, SS])
def test_matching_report_passes(corner):
    check = timing.check_report(SUM0[corner], LIBERTY[corner])
    assert check.failures == []
    assert (check.path.startpoint, check.path.endpoint) == ("b[0]", "sum[0]")
    assert [item.stage.instance for item in check.compared] == STAGES[corner]
    assert check.reported_total == pytest.approx(check.path.arrival - 2.0, abs=1e-9)

    # the second stage falls from A2, so its delay and slew come from the fall tables
    second = check.compared[1]
    assert (second.stage.related, second.stage.output, second.stage.edge) == ("A2", "Y", "v")
    slew, load = second.stage.slew, second.stage.load
    assert second.delay == pytest.approx(
        liberty_at(corner, "corvane_a21oi_1", "Y", "A2", "cell_fall", slew, load), abs=1e-12)
    assert second.slew == pytest.approx(
        liberty_at(corner, "corvane_a21oi_1", "Y", "A2", "fall_transition", slew, load), abs=1e-12)

    # the total is the drive, the wires and the Liberty delays
    assert check.liberty_total == pytest.approx(
        check.path.drive + check.path.wires + sum(item.delay for item in check.compared), abs=1e-12)
    print(f"{corner}: {len(check.compared)} stages within the bars, Liberty sum {check.liberty_total:.6f} ns "
          f"against {check.reported_total:.6f} ns")


def test_matching_report_exits_zero(capsys):
    assert timing.main(["check", str(SUM0[TT]), "--liberty", str(LIBERTY[TT])]) == 0
    assert "pass" in capsys.readouterr().out
    print("the check command exits 0 on a matching report")


# Reports that miss the bars

def test_doubled_stage_fails(tmp_path):
    text = SUM0[TT].read_text()
    report = written(tmp_path, edit(text, "u_nand3/Y", "Delay", 2 * 0.137987))
    failures = failures_of(report)
    assert any(failure.startswith("u_nand3 A2 to Y (rise): Liberty delay") for failure in failures)
    assert not any(failure.startswith("u_nand2") or failure.startswith("u_nand4") for failure in failures)
    print(f"doubled u_nand3 delay fails: {failures[0]}")


def test_swapped_edge_fails(tmp_path):
    report = written(tmp_path, swap_edge(SUM0[TT].read_text(), "u_nand2/Y"))
    failures = failures_of(report)
    assert any(failure.startswith("u_nand2 A2 to Y (rise): Liberty delay") for failure in failures)
    assert any(failure.startswith("u_nand2 A2 to Y (rise): Liberty slew") for failure in failures)
    print(f"u_nand2 read as rising fails: {failures[0]}")


def test_swapped_edge_fails_on_command_line(tmp_path, capsys):
    report = written(tmp_path, swap_edge(SUM0[TT].read_text(), "u_buf0/X"))
    assert timing.main(["check", str(report), "--liberty", str(LIBERTY[TT])]) == 1
    output = capsys.readouterr()
    assert "FAIL u_buf0 A to X (rise)" in output.out
    assert "block timing: FAIL" in output.err
    print("u_buf0 read as rising exits 1")


BAR_EDGES = [("delay", "Delay", "cell_rise", ratio, fails)
             for ratio, fails in [(0.0205, True), (-0.0205, True), (0.0195, False), (-0.0195, False)]]
BAR_EDGES += [("slew", "Slew", "rise_transition", ratio, fails)
              for ratio, fails in [(0.0805, True), (-0.0805, True), (0.0795, False), (-0.0795, False)]]


@pytest.mark.parametrize("figure, column, kind, ratio, fails", BAR_EDGES,
                         ids=[f"{figure}-{'past' if fails else 'inside'}-{'above' if ratio > 0 else 'below'}"
                              for figure, _, _, ratio, fails in BAR_EDGES])
def test_stage_bar_edge(tmp_path, figure, column, kind, ratio, fails):
    liberty = liberty_at(TT, "corvane_a21oi_1", "Y", "A2", kind, 0.048099, 0.014013)
    report = written(tmp_path, edit(SUM0[TT].read_text(), "u_nand3/Y", column, liberty / (1 + ratio)))
    failures = failures_of(report)
    assert any(failure.startswith(f"u_nand3 A2 to Y (rise): Liberty {figure}") for failure in failures) == fails
    assert (failures != []) == fails
    print(f"u_nand3 {figure} at {ratio:+.2%} of its Liberty {figure}: {'fails' if fails else 'passes'}")


@pytest.mark.parametrize("ratio, fails", [(0.0205, True), (-0.0205, True), (0.0195, False), (-0.0195, False)],
                         ids=["past-above", "past-below", "inside-above", "inside-below"])
def test_total_bar_edge(ratio, fails):
    library = tables.read(LIBERTY[TT])
    path = timing.worst_path(timing.read_paths(SUM0[TT]))
    liberty_total = timing.check_path(path, library).liberty_total
    moved = path._replace(arrival=path.input_time + liberty_total / (1 + ratio))
    check = timing.check_path(moved, library)
    assert check.total_ratio == pytest.approx(ratio, abs=1e-9)
    assert [failure.startswith("path total") for failure in check.failures] == ([True] if fails else [])
    print(f"path total at {ratio:+.2%} of the Liberty sum: {'fails' if fails else 'passes'}")


# Reports that cannot be checked

def test_point_outside_the_table_fails(tmp_path):
    report = written(tmp_path, edit(SUM0[TT].read_text(), "u_nand2/Y", "Cap", 0.0009))
    with pytest.raises(TimingError, match=r"u_nand2 A2 to Y: cell_fall: load 0.0009 lies outside"):
        timing.check_report(report, LIBERTY[TT])
    print("a load of 0.0009 pF, below the table's 0.001 pF, is refused")


@pytest.mark.parametrize("missing", ["report", "liberty"])
def test_missing_file_fails(tmp_path, capsys, missing):
    report = tmp_path / "absent.rpt" if missing == "report" else SUM0[TT]
    liberty = tmp_path / "absent.lib" if missing == "liberty" else LIBERTY[TT]
    assert timing.main(["check", str(report), "--liberty", str(liberty)]) == 1
    error = capsys.readouterr().err
    assert f"block timing: FAIL: {tmp_path / ('absent.rpt' if missing == 'report' else 'absent.lib')}: no such" in error
    print(f"a missing {missing} exits 1: {error.strip()}")


def test_garbled_line_fails():
    with pytest.raises(TimingError, match=r"block_timing_garbled.rpt:13: cannot read '0.12625l' in the Slew column"):
        timing.check_report(CASES / "block_timing_garbled.rpt", LIBERTY[TT])
    print("a slew of 0.12625l is refused with its line number")


def test_unknown_line_fails(tmp_path):
    text = SUM0[TT].read_text().replace("Path Type: max\n", "Path Type: max\nPath Weight: 1\n")
    with pytest.raises(TimingError, match=r"report.rpt:\d+: not a report_checks column header"):
        timing.check_report(written(tmp_path, text), LIBERTY[TT])
    print("an unknown line inside a path is refused")


def test_time_that_does_not_add_up_fails(tmp_path):
    text = SUM0[TT].read_text().replace("    2.220161 v u_nand2/Y", "    2.221161 v u_nand2/Y")
    with pytest.raises(TimingError, match=r"time 2.221161 is not 2.132084 plus delay 0.088078"):
        timing.check_report(written(tmp_path, text), LIBERTY[TT])
    print("an arrival 1 ps off its delay is refused")


@pytest.mark.parametrize("case, message", [
    ("block_timing_no_path.rpt", r"holds no path \(OpenSTA found none\)"),
    ("empty", r"holds no path$"),
], ids=["no-paths-found", "empty"])
def test_report_without_a_path_fails(tmp_path, case, message):
    report = CASES / case if case != "empty" else written(tmp_path, "")
    with pytest.raises(TimingError, match=message):
        timing.check_report(report, LIBERTY[TT])
    print(f"{case}: refused")


def test_report_cut_inside_a_path_fails(tmp_path):
    text = SUM0[TT].read_text().split("data arrival time")[0].rsplit("\n", 1)[0] + "\n"
    with pytest.raises(TimingError, match=r"the report ends inside the path to sum\[0\]"):
        timing.check_report(written(tmp_path, text), LIBERTY[TT])
    print("a report cut before its arrival time is refused")


@pytest.mark.parametrize("case, message", [
    ("block_timing_no_cap.rpt", r"the report has no Cap column"),
    ("block_timing_no_input_pins.rpt", r"no input pin line of u_nand0 before u_nand0/Y"),
    ("block_timing_two_digits.rpt", r"Slew 0.00 has 2 decimals, not 6"),
], ids=["no-cap", "no-input-pins", "two-digits"])
def test_report_without_a_field_fails(case, message):
    with pytest.raises(TimingError, match=message):
        timing.check_report(CASES / case, LIBERTY[TT])
    print(f"{case}: refused")


def test_hold_path_fails(tmp_path):
    text = SUM0[TT].read_text().replace("Path Type: max", "Path Type: min")
    with pytest.raises(TimingError, match=r"path type min is not a setup \(max\) path"):
        timing.check_report(written(tmp_path, text), LIBERTY[TT])
    print("a hold path is refused")


# Worst and largest picks

@pytest.mark.parametrize("order", [(SUM0[TT], SUM1), (SUM1, SUM0[TT])], ids=["sum0-first", "sum1-first"])
def test_worst_path_is_the_least_slack(tmp_path, order):
    report = written(tmp_path, "".join(path.read_text() for path in order))
    paths = timing.read_paths(report)
    assert sorted(path.slack for path in paths) == pytest.approx([4.996055, 5.240233], abs=1e-9)
    check = timing.check_report(report, LIBERTY[TT])
    assert check.path.endpoint == "sum[1]"
    assert check.path.slack == pytest.approx(4.996055, abs=1e-9)
    print(f"{order[0].name} first: picks sum[1] at 4.996055 ns over sum[0] at 5.240233 ns")


def compared(delays, slews):
    stage = Stage("u_x", "corvane_a21oi_1", "A1", "Y", "^", 0.1, 0.01, 0.1, 0.1)
    return [Compared(stage._replace(instance=f"u_{index}"), delay, slew)
            for index, (delay, slew) in enumerate(zip(delays, slews))]


@pytest.mark.parametrize("delays", [(0.101, 0.0985), (0.0985, 0.101)], ids=["small-first", "large-first"])
def test_worst_stage_is_the_largest_difference(delays):
    items = compared(delays, (0.1, 0.1))
    worst = timing.worst_stage(items)
    assert worst.delay == pytest.approx(0.0985, abs=1e-12)
    assert worst.delay_ratio == pytest.approx(-0.015, abs=1e-9)
    print(f"{delays}: picks -1.5 % over +1.0 %")


@pytest.mark.parametrize("slews", [(0.103, 0.096), (0.096, 0.103)], ids=["small-first", "large-first"])
def test_largest_slew_difference(slews):
    path = timing.worst_path(timing.read_paths(SUM0[TT]))
    check = timing.Check(path, compared((0.1, 0.1), slews), 0.76, [])
    assert timing.check_summary(check)["largest_slew_difference"] == pytest.approx(0.04, abs=1e-9)
    print(f"{slews}: largest slew difference 4 % over 3 %")


@pytest.mark.parametrize("slacks", [(2.5, 3.5), (3.5, 2.5)], ids=["worst-first", "worst-second"])
def test_worst_corner_is_the_least_slack(slacks):
    figures = {corner: {"worst_slack_ns": slack} for corner, slack in zip(("first", "second"), slacks)}
    assert timing.worst_corner(figures) == ("first" if slacks[0] < slacks[1] else "second")
    print(f"slacks {slacks}: picks the 2.5 ns corner")


# Agreement with ORFS

def orfs_report(folder, slack, fmax):
    path = folder / "6_report.json"
    path.write_text(f'{{\n\t"finish__timing__setup__ws": {slack},\n\t"finish__timing__fmax": {fmax}\n}}\n')
    return path


FIGURES = {"worst_slack_ns": 3.535782, "period_min_ns": 6.464218, "fmax_mhz": 154.697753}


@pytest.mark.parametrize("slack, fmax, agrees", [
    ("3.53578", "1.54698e+08", True),
    ("3.53579", "1.54698e+08", False),
    ("3.53578", "1.54697e+08", False),
    ("3.54", "1.547e+08", True),
    ("3.53", "1.547e+08", False),
], ids=["six-digits", "slack-off", "fmax-off", "two-decimals", "two-decimals-off"])
def test_orfs_agreement(tmp_path, slack, fmax, agrees):
    found = timing.compare_orfs(orfs_report(tmp_path, slack, fmax), FIGURES)
    assert found["agrees"] == agrees
    assert len(found["failures"]) == (0 if agrees else 1)
    print(f"ORFS slack {slack} ns and fmax {fmax} Hz against 3.535782 ns and 154.697753 MHz: "
          f"{'agree' if agrees else 'disagree'}")


def test_orfs_report_without_fmax_fails(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text('{"finish__timing__setup__ws": 3.53578}\n')
    with pytest.raises(TimingError, match="no finish__timing__fmax"):
        timing.compare_orfs(path, FIGURES)
    print("an ORFS report without fmax is refused")


# Timing the small design with OpenSTA

@pytest.fixture
def small(tmp_path):
    """Results and Liberty folders of the two-cell design, as ORFS and make views lay them out."""
    if shutil.which("sta") is None:
        pytest.fail("sta (OpenSTA) is not on PATH")
    results, liberty = tmp_path / "results", tmp_path / "lib"
    results.mkdir()
    liberty.mkdir()
    for name in timing.FINAL.values():
        shutil.copy(CASES / f"{SMALL}{name.removeprefix('6_final')}", results / name)
    for corner, path in LIBERTY.items():
        shutil.copy(path, liberty / f"corvane_{corner}.lib")
    return tmp_path


def test_small_design_at_both_corners(small, monkeypatch):
    orfs = orfs_report(small, "5.78319", "2.37146e+08")
    monkeypatch.chdir(small)
    assert timing.time_block("results", "lib", timing.CORNERS, SMALL, "out", "6_report.json")
    found = json.loads((small / "out" / "timing.json").read_text())
    assert found["passed"] and found["orfs"]["agrees"]
    assert found["worst_corner"] == SS
    for corner, slack in SMALL_SLACK.items():
        figures = found["corners"][corner]
        assert figures["worst_slack_ns"] == pytest.approx(slack, abs=1e-9)
        assert figures["period_min_ns"] == pytest.approx(10.0 - slack, abs=1e-9)
        assert figures["fmax_mhz"] == pytest.approx(1e3 / (10.0 - slack), abs=1e-5)
        assert (figures["startpoint"], figures["endpoint"]) == ("b", "y")
        assert figures["path_check"]["stages"] == 2 and figures["path_check"]["passed"]
    print(f"two-cell design: slack {SMALL_SLACK[TT]} ns at tt and {SMALL_SLACK[SS]} ns at ss, both paths checked")


def test_small_design_against_other_orfs_figures(small):
    orfs = orfs_report(small, "5.78419", "2.37146e+08")
    assert not timing.time_block(small / "results", small / "lib", timing.CORNERS, SMALL, small / "out", orfs)
    found = json.loads((small / "out" / "timing.json").read_text())
    assert not found["passed"] and not found["orfs"]["agrees"]
    print("ORFS slack 1 ps off fails the run")


def test_small_design_without_spef_fails(small):
    (small / "results" / "6_final.spef").unlink()
    with pytest.raises(TimingError, match=r"6_final.spef: no such file"):
        timing.time_block(small / "results", small / "lib", timing.CORNERS, SMALL, small / "out")
    assert not (small / "out" / "timing.json").exists()
    print("a missing SPEF stops the run before sta")


def test_small_design_with_an_unannotated_net_fails(small):
    spef = small / "results" / "6_final.spef"
    text = spef.read_text()
    spef.write_text(text[:text.index("*D_NET n0")] + text[text.index("*D_NET y"):])
    with pytest.raises(TimingError, match=r"1 unannotated drivers"):
        timing.time_block(small / "results", small / "lib", timing.CORNERS, SMALL, small / "out")
    print("a SPEF without net n0 is refused")


def test_small_design_with_a_bad_cell_fails(small):
    verilog = small / "results" / "6_final.v"
    verilog.write_text(verilog.read_text().replace("corvane_buf_8 u_buf0", "corvane_buf_4 u_buf0"))
    with pytest.raises(TimingError, match=r"warnings or errors, the first: Warning .*corvane_buf_4 not found"):
        timing.time_block(small / "results", small / "lib", timing.CORNERS, SMALL, small / "out")
    print("a netlist with a cell the Liberty lacks is refused")
