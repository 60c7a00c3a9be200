"""Central block timing."""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from decimal import Decimal
from pathlib import Path
from typing import NamedTuple

from corvane import tables
from corvane.tables import TablesError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "block" / "sta.tcl"
CORNERS = ("tt_1p20V_25C", "ss_1p08V_125C")
TOP = "corvane_block"
RESULTS = ROOT / "build/block/results/corvane/block/base"
OUT = ROOT / "build/block/timing"
FINAL = {"verilog": "6_final.v", "sdc": "6_final.sdc", "spef": "6_final.spef"}
STA_TIMEOUT = 600

FMAX = ("fmax = 1 / (period - worst setup slack), with the input and output delays held at their SDC "
        "values in ns, as OpenSTA's report_clock_min_period -include_port_paths and ORFS compute it")

# OpenSTA times each driver against the effective capacitance of its SPEF net, which is at most the total
# load that the report prints and that this check looks up. On the worst paths of both corners this moved
# no stage by more than 0.53 % in delay or 4.8 % in slew, while the other edge's table moves the nearest
# stage by 7.0 % in delay and 11 % in slew, so the bars sit between the two.
DELAY_BAR = 0.02
SLEW_BAR = 0.08

# Every report figure is printed with DIGITS decimals, so two figures that should add up may differ by
# up to two units of the last place.
DIGITS = 6
PRINTED = 2 * 10 ** -DIGITS

COLUMNS = ("Fanout", "Cap", "Slew", "Delay", "Time")
NEEDED = ("Cap", "Slew", "Delay", "Time")
NUMBER = re.compile(r"-?\d+\.(\d+)")
CLOCK_EDGE = re.compile(r"clock \S+ \((rise|fall) edge\)")
NETWORK = re.compile(r"clock network delay \((ideal|propagated)\)")
PORT_IN = re.compile(r"(\S+) \(in\)")
PORT_OUT = re.compile(r"(\S+) \(out\)")
PIN = re.compile(r"(\S+)/([^/\s]+) \((\S+)\)")
SLACK = re.compile(r"slack \((MET|VIOLATED)\)")
REQUIRED = ("clock reconvergence pessimism", "clock uncertainty", "output external delay",
            "data required time", "data arrival time")


class TimingError(RuntimeError):
    pass


class Layout(NamedTuple):
    numbers: list
    description: int


class Row(NamedTuple):
    where: str
    values: dict
    edge: str
    text: str


class Stage(NamedTuple):
    instance: str
    cell: str
    related: str
    output: str
    edge: str
    slew: float
    load: float
    delay: float
    out_slew: float


class TimedPath(NamedTuple):
    source: str
    startpoint: str
    endpoint: str
    input_time: float
    drive: float
    stages: list
    wires: float
    arrival: float
    slack: float


class Compared(NamedTuple):
    stage: Stage
    delay: float
    slew: float

    @property
    def delay_ratio(self):
        return (self.delay - self.stage.delay) / self.stage.delay

    @property
    def slew_ratio(self):
        return (self.slew - self.stage.out_slew) / self.stage.out_slew

    @property
    def name(self):
        edge = "rise" if self.stage.edge == "^" else "fall"
        return f"{self.stage.instance} {self.stage.related} to {self.stage.output} ({edge})"


class Check(NamedTuple):
    path: Path
    compared: list
    liberty_total: float
    failures: list

    @property
    def reported_total(self):
        return self.path.arrival - self.path.input_time

    @property
    def total_ratio(self):
        return (self.liberty_total - self.reported_total) / self.reported_total


def layout(line, where):
    """Right edges of the number columns and the left edge of the description, from the header."""
    words = {match.group(): match for match in re.finditer(r"\S+", line)}
    unknown = [word for word in words if word not in COLUMNS + ("Description",)]
    if unknown or "Description" not in words:
        raise TimingError(f"{where}: not a report_checks column header: {line.strip()}")
    missing = [name for name in NEEDED if name not in words]
    if missing:
        raise TimingError(f"{where}: the report has no {' or '.join(missing)} column; "
                          f"run report_checks with -fields {{slew cap input_pins}}")
    numbers = sorted(((name, words[name].end()) for name in COLUMNS if name in words), key=lambda item: item[1])
    return Layout(numbers, words["Description"].start())


def row(line, columns, where):
    values, start = {}, 0
    for name, end in columns.numbers:
        field = line[start:end].strip()
        start = end
        if not field:
            values[name] = None
            continue
        match = NUMBER.fullmatch(field)
        if not match:
            raise TimingError(f"{where}: cannot read '{field}' in the {name} column of: {line.strip()}")
        if len(match.group(1)) != DIGITS:
            raise TimingError(f"{where}: {name} {field} has {len(match.group(1))} decimals, not {DIGITS}; "
                              f"run report_checks with -digits {DIGITS}")
        values[name] = float(field)
    edge = line[start:columns.description].strip()
    text = line[columns.description:].strip()
    if edge not in ("", "^", "v") or not text:
        raise TimingError(f"{where}: cannot parse the line: {line.strip()}")
    return Row(where, values, edge, text)


def need(found, name):
    value = found.values.get(name)
    if value is None:
        raise TimingError(f"{found.where}: no {name} figure on the line for {found.text}")
    return value


def arrival_part(rows, where):
    """Drive delay, cell stages and wire delays of the rows up to the data arrival time."""
    if len(rows) < 4 or not CLOCK_EDGE.fullmatch(rows[0].text) or not NETWORK.fullmatch(rows[1].text):
        raise TimingError(f"{where}: the path does not begin with a clock edge and its network delay")
    if rows[2].text != "input external delay" or not PORT_IN.fullmatch(rows[3].text):
        raise TimingError(f"{where}: the path does not start at an input port; "
                          f"the check covers port-to-port paths only")

    # check that every line's time is the last time plus its delay
    for before, after in zip(rows, rows[1:]):
        if abs(need(before, "Time") + need(after, "Delay") - need(after, "Time")) > PRINTED:
            raise TimingError(f"{after.where}: time {need(after, 'Time'):.6f} is not "
                              f"{need(before, 'Time'):.6f} plus delay {need(after, 'Delay'):.6f}")

    # pair each cell's input pin line with its output pin line
    stages, wires, pending = [], 0.0, None
    for found in rows[4:]:
        pin = PIN.fullmatch(found.text)
        if PORT_OUT.fullmatch(found.text) and found is rows[-1] and pending is None:
            wires += need(found, "Delay")
        elif pin and found.values.get("Cap") is None:
            if pending is not None:
                raise TimingError(f"{found.where}: two input pin lines in a row ({pending[0].text}, {found.text})")
            pending = (found, pin)
            wires += need(found, "Delay")
        elif pin:
            if pending is None or pending[1].group(1) != pin.group(1):
                raise TimingError(f"{found.where}: no input pin line of {pin.group(1)} before {found.text}; "
                                  f"run report_checks with -fields {{slew cap input_pins}}")
            before, related = pending
            if not before.edge or not found.edge:
                raise TimingError(f"{found.where}: no rise or fall mark on {before.text} or {found.text}")
            stages.append(Stage(pin.group(1), pin.group(3), related.group(2), pin.group(2), found.edge,
                                need(before, "Slew"), need(found, "Cap"), need(found, "Delay"), need(found, "Slew")))
            pending = None
        else:
            raise TimingError(f"{found.where}: cannot parse the path line: {found.text}")
    if not PORT_OUT.fullmatch(rows[-1].text) or pending is not None:
        raise TimingError(f"{where}: the path does not end at an output port")
    if not stages:
        raise TimingError(f"{where}: the path has no cell stage")
    return need(rows[2], "Time"), need(rows[3], "Delay"), stages, wires


def read_block(lines, at, source):
    """One path from its Startpoint line; returns the path and the index of the line after it."""
    heads = {}
    for key in ("Startpoint", "Endpoint", "Path Group", "Path Type"):
        match = re.fullmatch(rf"{key}: (\S+)(?: \(.*\))?", lines[at].strip()) if at < len(lines) else None
        if not match:
            raise TimingError(f"{source}:{at + 1}: expected the {key} line of a path")
        heads[key] = match.group(1)
        at += 1
    if heads["Path Type"] != "max":
        raise TimingError(f"{source}:{at}: path type {heads['Path Type']} is not a setup (max) path")

    # read the header and the rule below it
    while at < len(lines) and not lines[at].strip():
        at += 1
    if at >= len(lines):
        raise TimingError(f"{source}: the report ends before the path's column header")
    columns = layout(lines[at], f"{source}:{at + 1}")
    at += 1
    if at >= len(lines) or not re.fullmatch(r"-+", lines[at].strip()):
        raise TimingError(f"{source}:{at + 1}: expected a rule under the column header")
    at += 1

    # read the rows up to the slack
    arrival_rows, arrival, slack = [], None, None
    while slack is None:
        if at >= len(lines):
            raise TimingError(f"{source}: the report ends inside the path to {heads['Endpoint']}")
        line, where = lines[at], f"{source}:{at + 1}"
        at += 1
        if not line.strip() or re.fullmatch(r"-+", line.strip()):
            continue
        found = row(line, columns, where)
        if arrival is None:
            if found.text == "data arrival time":
                arrival = need(found, "Time")
            else:
                arrival_rows.append(found)
        elif SLACK.fullmatch(found.text):
            slack = need(found, "Time")
        elif found.text not in REQUIRED and not CLOCK_EDGE.fullmatch(found.text) \
                and not NETWORK.fullmatch(found.text):
            raise TimingError(f"{where}: cannot parse the required time line: {found.text}")

    input_time, drive, stages, wires = arrival_part(arrival_rows, f"{source} (path to {heads['Endpoint']})")
    if abs(arrival - need(arrival_rows[-1], "Time")) > PRINTED:
        raise TimingError(f"{source}: data arrival time {arrival:.6f} is not the last line's time")
    return TimedPath(source, heads["Startpoint"], heads["Endpoint"], input_time, drive, stages, wires,
                arrival, slack), at


def read_paths(report):
    report = Path(report)
    if not report.is_file():
        raise TimingError(f"{report}: no such report")
    lines = report.read_text().splitlines()
    paths, none_found, at = [], False, 0
    while at < len(lines):
        text = lines[at].strip()
        if text.startswith("Startpoint:"):
            path, at = read_block(lines, at, str(report))
            paths.append(path)
            continue
        if text == "No paths found.":
            none_found = True
        elif text:
            raise TimingError(f"{report}:{at + 1}: cannot parse the line: {text}")
        at += 1
    if not paths:
        raise TimingError(f"{report}: the report holds no path" + (" (OpenSTA found none)" if none_found else ""))
    return paths


def worst_path(paths):
    return min(paths, key=lambda path: path.slack)


def worst_stage(compared):
    return max(compared, key=lambda item: abs(item.delay_ratio))


def lookup(library, stage, kind):
    try:
        return tables.at(tables.table(library, stage.cell, stage.output, stage.related, kind),
                         stage.slew, stage.load)
    except TablesError as err:
        raise TimingError(f"{stage.instance} {stage.related} to {stage.output}: {kind}: {err}") from None


def check_path(path, library):
    compared, failures = [], []
    for stage in path.stages:
        rise = stage.edge == "^"
        if stage.delay <= 0 or stage.out_slew <= 0:
            raise TimingError(f"{path.source}: {stage.instance} has a delay or slew that is not positive")
        item = Compared(stage, lookup(library, stage, "cell_rise" if rise else "cell_fall"),
                        lookup(library, stage, "rise_transition" if rise else "fall_transition"))
        compared.append(item)
        if abs(item.delay_ratio) > DELAY_BAR:
            failures.append(f"{item.name}: Liberty delay {item.delay:.6f} against OpenSTA's {stage.delay:.6f} "
                            f"is {item.delay_ratio:+.2%}, past the {DELAY_BAR:.0%} bar")
        if abs(item.slew_ratio) > SLEW_BAR:
            failures.append(f"{item.name}: Liberty slew {item.slew:.6f} against OpenSTA's {stage.out_slew:.6f} "
                            f"is {item.slew_ratio:+.2%}, past the {SLEW_BAR:.0%} bar")

    # add the drive and wire delays as reported
    # The SDC's driving cell starts from a 0 ns transition, below every table's first slew, where OpenSTA
    # extrapolates. Its delay is therefore taken as reported and never looked up.
    total = path.drive + path.wires + sum(item.delay for item in compared)
    check = Check(path, compared, total, failures)
    if abs(check.total_ratio) > DELAY_BAR:
        failures.append(f"path total: Liberty sum {total:.6f} against OpenSTA's {check.reported_total:.6f} "
                        f"is {check.total_ratio:+.2%}, past the {DELAY_BAR:.0%} bar")
    return check


def check_report(report, liberty):
    try:
        library = tables.read(liberty)
    except TablesError as err:
        raise TimingError(str(err)) from None
    return check_path(worst_path(read_paths(report)), library)


def print_check(check, label):
    path = check.path
    print(f"path check {label}: {path.startpoint} to {path.endpoint}, {len(check.compared)} cell stages")
    print(f"  {'':28} {'input':>9} {'output':>9} {'delay':>9} {'delay':>9} {'delay':>8}"
          f" {'slew':>9} {'slew':>9} {'slew':>8}")
    print(f"  {'stage':28} {'slew':>9} {'load':>9} {'OpenSTA':>9} {'Liberty':>9} {'diff':>8}"
          f" {'OpenSTA':>9} {'Liberty':>9} {'diff':>8}")
    for item in check.compared:
        stage = item.stage
        print(f"  {item.name:28} {stage.slew:9.6f} {stage.load:9.6f} {stage.delay:9.6f} {item.delay:9.6f}"
              f" {item.delay_ratio:+8.2%} {stage.out_slew:9.6f} {item.slew:9.6f} {item.slew_ratio:+8.2%}")
    print(f"  {'drive at ' + path.startpoint + ' (as reported)':48} {path.drive:9.6f}")
    print(f"  {'wires (as reported)':48} {path.wires:9.6f}")
    print(f"  {'arrival - input delay':48} {check.reported_total:9.6f} {check.liberty_total:9.6f}"
          f" {check.total_ratio:+8.2%}")
    worst = worst_stage(check.compared)
    verdict = "pass" if not check.failures else "FAIL"
    print(f"path check {label}: {verdict}, largest stage difference {worst.delay_ratio:+.2%} at "
          f"{worst.stage.instance}, total {check.liberty_total - check.reported_total:+.6f} "
          f"({check.total_ratio:+.2%}), bars {DELAY_BAR:.0%} in delay and {SLEW_BAR:.0%} in slew")
    for failure in check.failures:
        print(f"  FAIL {failure}")


def check_summary(check):
    worst = worst_stage(check.compared)
    return {"stages": len(check.compared), "delay_bar": DELAY_BAR, "slew_bar": SLEW_BAR,
            "drive_ns": round(check.path.drive, DIGITS), "wires_ns": round(check.path.wires, DIGITS),
            "reported_ns": round(check.reported_total, DIGITS), "liberty_ns": round(check.liberty_total, DIGITS),
            "total_difference_ns": round(check.liberty_total - check.reported_total, DIGITS),
            "total_difference": round(check.total_ratio, DIGITS), "worst_stage": worst.stage.instance,
            "worst_stage_difference": round(worst.delay_ratio, DIGITS),
            "largest_slew_difference": round(max(abs(item.slew_ratio) for item in check.compared), DIGITS),
            "failures": check.failures, "passed": not check.failures}


def run_sta(corner, liberty, files, top, out):
    sta = shutil.which("sta")
    if sta is None:
        raise TimingError("sta (OpenSTA) is not on PATH")
    log, report = out / f"{corner}.log", out / f"{corner}.path.rpt"
    report.unlink(missing_ok=True)
    env = dict(os.environ, BLOCK_LIBERTY=str(liberty), BLOCK_VERILOG=str(files["verilog"]),
               BLOCK_SDC=str(files["sdc"]), BLOCK_SPEF=str(files["spef"]), BLOCK_TOP=top,
               BLOCK_PATH_REPORT=str(report))
    command = [sta, "-no_init", "-no_splash", "-threads", "1", "-exit", str(SCRIPT)]
    try:
        done = subprocess.run(command, env=env, cwd=out, capture_output=True, text=True, timeout=STA_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise TimingError(f"{corner}: sta did not finish within {STA_TIMEOUT} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        last = (done.stdout + done.stderr).strip().splitlines() or ["no output"]
        raise TimingError(f"{corner}: sta exited with {done.returncode} ({last[-1]}); see {log}")
    return log, report


def one_match(pattern, text, log, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise TimingError(f"{log}: expected one {what} line, found {len(found)}")
    return found[0]


def read_log(log):
    text = log.read_text()
    problems = [line.strip() for line in text.splitlines() if re.match(r"\s*(Warning|Error)\b", line)]
    if problems:
        raise TimingError(f"{log}: sta reported {len(problems)} warnings or errors, the first: {problems[0]}")
    for what in ("unannotated", "partially unannotated"):
        count = one_match(rf"^Found (\d+) {what} drivers\.$", text, log, f"{what} drivers")
        if int(count) != 0:
            raise TimingError(f"{log}: {count} {what} drivers; the SPEF does not cover the netlist")
    for unit, expected in (("time", "1ns"), ("capacitance", "1pF")):
        printed = one_match(rf"^\s*{unit} (\S+)$", text, log, f"{unit} unit")
        if printed != expected:
            raise TimingError(f"{log}: report {unit} unit is {printed}, not {expected}")
    slack = float(one_match(r"^worst slack max (-?\d+\.\d+)$", text, log, "worst slack"))
    clocks = re.findall(r"^block clock (\S+) (\S+) (\S+)$", text, re.MULTILINE)
    if len(clocks) != 1:
        raise TimingError(f"{log}: the block must have exactly one clock, found {len(clocks)}")
    name, period, min_period = clocks[0]
    return slack, name, float(period), float(min_period) * 1e9


def time_corner(corner, liberty, files, top, out):
    log, report = run_sta(corner, liberty, files, top, out)
    slack, clock, period, sta_min_period = read_log(log)
    path = worst_path(read_paths(report))
    if abs(path.slack - slack) > PRINTED:
        raise TimingError(f"{report}: worst path slack {path.slack:.6f} is not the worst slack {slack:.6f}")
    period_min = period - slack
    if abs(period_min - sta_min_period) > PRINTED:
        raise TimingError(f"{corner}: period - worst slack = {period_min:.6f} ns but OpenSTA's minimum period "
                          f"is {sta_min_period:.6f} ns; the fmax definition does not hold for these constraints")
    if period_min <= 0:
        raise TimingError(f"{corner}: minimum period {period_min:.6f} ns is not positive")
    try:
        library = tables.read(liberty)
    except TablesError as err:
        raise TimingError(str(err)) from None
    return {"liberty": str(liberty), "clock": clock, "period_ns": period, "worst_slack_ns": slack,
            "period_min_ns": round(period_min, DIGITS), "fmax_mhz": round(1e3 / period_min, DIGITS),
            "startpoint": path.startpoint, "endpoint": path.endpoint, "arrival_ns": path.arrival,
            "input_delay_ns": path.input_time, "report": str(report), "log": str(log)}, check_path(path, library)


def worst_corner(figures):
    return min(figures, key=lambda corner: figures[corner]["worst_slack_ns"])


def half_unit(printed):
    """Half a unit of the last digit of a number as printed."""
    return 0.5 * 10.0 ** Decimal(printed).as_tuple().exponent


def orfs_figures(report):
    report = Path(report)
    if not report.is_file():
        raise TimingError(f"{report}: no such ORFS report")
    try:
        metrics = json.loads(report.read_text(), parse_float=str, parse_int=str)
    except json.JSONDecodeError as err:
        raise TimingError(f"{report}: not a JSON file ({err})") from None
    found = {}
    for key in ("finish__timing__setup__ws", "finish__timing__fmax"):
        if key not in metrics:
            raise TimingError(f"{report}: no {key}")
        found[key] = metrics[key]
    return found


def compare_orfs(report, figures):
    """Our figures at ORFS's corner against its metrics, to the digits each side prints."""
    orfs = orfs_figures(report)
    slack, fmax = orfs["finish__timing__setup__ws"], orfs["finish__timing__fmax"]
    ours_slack, ours_fmax = figures["worst_slack_ns"], figures["fmax_mhz"] * 1e6
    slack_bar = half_unit(slack) + 0.5 * 10 ** -DIGITS
    fmax_bar = half_unit(fmax) + ours_fmax * 0.5 * 10 ** -DIGITS / figures["period_min_ns"]
    failures = []
    if abs(ours_slack - float(slack)) > slack_bar:
        failures.append(f"worst slack {ours_slack:.6f} ns against ORFS's {slack} ns differs by more than "
                        f"{slack_bar:.2g} ns")
    if abs(ours_fmax - float(fmax)) > fmax_bar:
        failures.append(f"fmax {ours_fmax:.0f} Hz against ORFS's {fmax} Hz differs by more than {fmax_bar:.3g} Hz")
    return {"report": str(report), "worst_slack_ns": float(slack), "fmax_mhz": float(fmax) / 1e6,
            "slack_difference_ns": round(ours_slack - float(slack), DIGITS),
            "fmax_difference_mhz": round((ours_fmax - float(fmax)) / 1e6, DIGITS),
            "failures": failures, "agrees": not failures}


def time_block(results, liberty_dir, corners, top, out, orfs=None, orfs_corner=CORNERS[0]):
    results, liberty_dir, out = Path(results).resolve(), Path(liberty_dir).resolve(), Path(out).resolve()
    files = {kind: results / name for kind, name in FINAL.items()}
    liberty = {corner: liberty_dir / f"corvane_{corner}.lib" for corner in corners}
    for path in list(files.values()) + list(liberty.values()) + [SCRIPT]:
        if not path.is_file():
            raise TimingError(f"{path}: no such file")
    if orfs is not None and orfs_corner not in corners:
        raise TimingError(f"ORFS's corner {orfs_corner} is not among the corners timed")
    out.mkdir(parents=True, exist_ok=True)
    result = out / "timing.json"
    result.unlink(missing_ok=True)

    # time every corner in its own single-threaded sta
    print(f"block timing: {top} from {results} at {', '.join(corners)}, one sta thread per corner")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        runs = {corner: pool.submit(time_corner, corner, liberty[corner], files, top, out) for corner in corners}
        timed = {corner: run.result() for corner, run in runs.items()}
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"block timing: sta CPU time {used:.2f} s over {len(corners)} runs")

    # check each corner's worst path against the Liberty tables
    figures, passed = {}, True
    for corner, (corner_figures, check) in timed.items():
        print_check(check, corner)
        corner_figures["path_check"] = check_summary(check)
        figures[corner] = corner_figures
        passed &= not check.failures

    # compare with ORFS at its corner
    agreement = None
    if orfs is not None:
        agreement = compare_orfs(orfs, figures[orfs_corner])
        agreement["corner"] = orfs_corner
        verdict = "agrees" if agreement["agrees"] else "DISAGREES"
        print(f"block timing: {orfs_corner} {verdict} with ORFS: worst slack {agreement['worst_slack_ns']} ns "
              f"({agreement['slack_difference_ns']:+.6f}), fmax {agreement['fmax_mhz']:.6g} MHz "
              f"({agreement['fmax_difference_mhz']:+.6f})")
        for failure in agreement["failures"]:
            print(f"  FAIL {failure}")
        passed &= agreement["agrees"]

    # write the result and the summary
    worst = worst_corner(figures)
    result.write_text(json.dumps({"fmax_definition": FMAX, "corners": figures, "worst_corner": worst,
                                  "orfs": agreement, "passed": passed}, indent=2) + "\n")
    print(f"block timing: {FMAX}")
    print(f"  {'corner':15} {'slack ns':>9} {'arrival ns':>10} {'period_min ns':>13} {'fmax MHz':>9}  critical path")
    for corner, found in figures.items():
        print(f"  {corner:15} {found['worst_slack_ns']:9.6f} {found['arrival_ns']:10.6f} {found['period_min_ns']:13.6f}"
              f" {found['fmax_mhz']:9.3f}  {found['startpoint']} to {found['endpoint']}")
    print(f"block timing: worst corner {worst}; {'pass' if passed else 'FAIL'}; written {result}")
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time the routed central block with OpenSTA.")
    commands = parser.add_subparsers(dest="command", required=True)
    timing = commands.add_parser("time", help="time every corner, check each worst path, write timing.json")
    timing.add_argument("--results", default=RESULTS, help="folder of 6_final.v, 6_final.sdc and 6_final.spef")
    timing.add_argument("--liberty-dir", default=ROOT / "lib", help="folder of corvane_CORNER.lib")
    timing.add_argument("--corner", action="append", help="corner to time (default: the CI corners)")
    timing.add_argument("--top", default=TOP)
    timing.add_argument("--out", default=OUT)
    timing.add_argument("--orfs", help="ORFS's 6_report.json, to compare with at --orfs-corner")
    timing.add_argument("--orfs-corner", default=CORNERS[0])
    check = commands.add_parser("check", help="check the worst path of a report against a Liberty")
    check.add_argument("report")
    check.add_argument("--liberty", required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "time":
            passed = time_block(args.results, args.liberty_dir, args.corner or list(CORNERS), args.top,
                                args.out, args.orfs, args.orfs_corner)
        else:
            found = check_report(args.report, args.liberty)
            print_check(found, args.report)
            passed = not found.failures
    except TimingError as err:
        print(f"block timing: FAIL: {err}", file=sys.stderr)
        return 1
    if not passed:
        print("block timing: FAIL: see the lines marked FAIL above", file=sys.stderr)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
