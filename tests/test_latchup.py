"""Our latch-up rules (rules/latchup.drc) on edited cells and frame-only cells."""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from corvane import template
from tests.cases import latchup_blocks as blocks
from tests.cases import latchup_cases as cases
from tests.cases import latchup_frames as frames
from tests.cases import plain_inv_2

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "rules" / "latchup.drc"
GDS = ROOT / "build/gds"
INV_2 = GDS / "corvane_inv_2.gds"
TAP = GDS / "corvane_tap.gds"
RULES = ["LU1", "LU2", "LU3", "LU4", "LU5", "LU6"]
BLOCK = ["-rd", "block=1"]
LINE = re.compile(r"^(LU\d) (pass|FAIL) (\S+): markers (\d+) \(([^)]*)\); ")


def klayout():
    path = shutil.which("klayout")
    if path is None:
        pytest.fail("klayout is not on PATH")
    return path


def rd_options(values=None):
    values = template.latchup_values(template.load()) if values is None else values
    return [arg for key, value in values.items() for arg in ("-rd", f"{key}={value!r}")]


def run_deck(gds, folder, options=None):
    """Run the deck on one GDS in its own folder; return (exit code, output)."""
    folder.mkdir(parents=True, exist_ok=True)
    command = [klayout(), "-b", "-r", str(DECK), "-rd", f"input={gds}",
               "-rd", f"report={folder / 'report.lyrdb'}"] + (rd_options() if options is None else options)
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def counts(output):
    """Per rule: verdict, total and {part: count}; fails on a missing, doubled or garbled rule line."""
    found = {}
    for line in output.splitlines():
        if not line.startswith("LU"):
            continue
        match = LINE.match(line)
        assert match, f"unparsed deck line: {line}"
        rule, verdict, _, total, detail = match.groups()
        assert rule not in found, f"{rule} printed twice"
        parts = {}
        for item in detail.split(", "):
            part, _, number = item.rpartition(" ")
            parts[part] = int(number)
        assert sum(parts.values()) == int(total), line
        assert (verdict == "pass") == (int(total) == 0), line
        found[rule] = parts
    assert sorted(found) == RULES, f"rules printed: {sorted(found)}"
    return found


def need(gds):
    if not gds.is_file():
        pytest.fail(f"{gds} is missing: run make cells first")


@pytest.fixture(scope="session")
def plain(tmp_path_factory):
    """plain_inv_2 drawn once, from the device cache that make cells fills."""
    path = tmp_path_factory.mktemp("plain") / "plain_inv_2.gds"
    plain_inv_2.build(path)
    return path


@pytest.fixture(scope="module")
def results(tmp_path_factory, plain):
    """Every edited cell and frame made and run once, in parallel, each in its own folder."""
    need(TAP)
    need(INV_2)
    sources = {"plain_inv_2": plain, "corvane_tap": TAP, "corvane_inv_2": INV_2}
    base = tmp_path_factory.mktemp("latchup")

    def one(name):
        folder = base / name
        folder.mkdir()
        if name in frames.FRAMES:
            gds = frames.make(name, folder / f"{name}.gds")
        else:
            gds = cases.make(name, sources[cases.source_cell(name)], folder / f"{name}.gds")
        return name, run_deck(gds, folder)

    names = list(cases.CASES) + list(frames.FRAMES)
    print(f"running the deck on {len(names)} cells")
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        return dict(pool.map(one, names))


def check_verdict(code, output, cell, want):
    got = {rule: {part for part, n in parts.items() if n} for rule, parts in counts(output).items()}
    got = {rule: parts for rule, parts in got.items() if parts}
    assert got == want, output
    if want:
        assert code != 0, output
        assert f"latchup FAIL {cell}: " + " ".join(sorted(want)) in output
    else:
        assert code == 0, output
        assert f"latchup PASS {cell}" in output


@pytest.mark.parametrize("name", list(cases.CASES))
def test_case(results, name):
    code, output = results[name]
    check_verdict(code, output, cases.source_cell(name), cases.expected(name))


@pytest.mark.parametrize("name", list(frames.FRAMES))
def test_frame(results, name):
    code, output = results[name]
    check_verdict(code, output, name, frames.expected(name))


def test_tap_passes(tmp_path):
    need(TAP)
    code, output = run_deck(TAP, tmp_path)
    assert code == 0, output
    assert all(sum(parts.values()) == 0 for parts in counts(output).values())


def test_real_inv_2_passes(tmp_path):
    need(INV_2)
    code, output = run_deck(INV_2, tmp_path)
    assert code == 0, output
    assert all(sum(parts.values()) == 0 for parts in counts(output).values())
    assert "latchup PASS corvane_inv_2" in output


def test_plain_inv_2_rings_closed(results):
    _, output = results["lu1_real_cell"]
    assert "rings closed in plain_inv_2: P+ 1 N+ 1" in output


# inputs that must fail


def test_missing_gds(tmp_path):
    code, output = run_deck(tmp_path / "none.gds", tmp_path)
    assert code != 0
    assert "is missing" in output


def test_empty_gds(tmp_path):
    gds = tmp_path / "empty.gds"
    gds.write_bytes(b"")
    code, output = run_deck(gds, tmp_path)
    assert code != 0
    assert "is empty" in output


def test_garbled_gds(tmp_path):
    gds = tmp_path / "junk.gds"
    gds.write_bytes(bytes(range(256)) * 4)
    code, output = run_deck(gds, tmp_path)
    assert code != 0
    assert "latchup PASS" not in output


def test_truncated_gds(tmp_path, plain):
    data = plain.read_bytes()
    gds = tmp_path / "cut.gds"
    gds.write_bytes(data[: len(data) // 2])
    code, output = run_deck(gds, tmp_path)
    assert code != 0
    assert "latchup PASS" not in output


def orphan_gds(tmp_path, plain):
    """plain_inv_2 with a second, empty top cell beside it."""
    layout, _ = cases.read(plain)
    layout.create_cell("stray")
    gds = tmp_path / "two.gds"
    layout.write(str(gds))
    return gds


def test_two_top_cells(tmp_path, plain):
    code, output = run_deck(orphan_gds(tmp_path, plain), tmp_path)
    assert code != 0
    assert "multiple top cells" in output


def test_named_top_cell_beside_an_orphan(tmp_path, plain):
    options = rd_options() + ["-rd", "topcell=plain_inv_2"]
    code, output = run_deck(orphan_gds(tmp_path, plain), tmp_path, options)
    assert code == 0, output
    assert "latchup PASS plain_inv_2" in output


def test_unknown_top_cell(tmp_path, plain):
    code, output = run_deck(plain, tmp_path, rd_options() + ["-rd", "topcell=no_such_cell"])
    assert code != 0
    assert "latchup PASS" not in output


def test_not_a_row_cell(tmp_path, plain):
    layout, cell = cases.read(plain)
    shapes = cell.shapes(layout.layer(*cases.BOUNDARY))
    shapes.clear()
    shapes.insert(db.Box(0, 0, cases.WIDTH, 5460 - cases.GRID))
    gds = tmp_path / "short.gds"
    layout.write(str(gds))
    code, output = run_deck(gds, tmp_path)
    assert code != 0
    assert "is not a row cell" in output


@pytest.mark.parametrize("name", ["ring_width", "ring_reach"])
def test_missing_variable(tmp_path, plain, name):
    values = template.latchup_values(template.load())
    del values[name]
    code, output = run_deck(plain, tmp_path, rd_options(values))
    assert code != 0
    assert f"variable '{name}' missing" in output
    assert "latchup PASS" not in output


@pytest.mark.parametrize("name, text", [("n_to_p_min", "2.6x"), ("ring_reach", "6.0um")])
def test_garbled_variable(tmp_path, plain, name, text):
    options = rd_options() + ["-rd", f"{name}={text}"]
    code, output = run_deck(plain, tmp_path, options)
    assert code != 0
    assert f"variable '{name}' is not a number" in output
    assert "latchup PASS" not in output


# the -rd options the Makefile writes from the template


def run_rd(*args):
    return subprocess.run([sys.executable, "-m", "corvane.template", "rd", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_rd_options_are_the_template():
    done = run_rd()
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == rd_options()
    values = dict(arg.split("=") for arg in done.stdout.split() if arg != "-rd")
    t = template.load()
    assert float(values["n_to_p_min"]) == t.n_to_p_min == pytest.approx(t.pmos[0] - t.nmos[1])
    assert float(values["psd_window_low"]) == t.psd_window[0]


def test_rd_options_missing_template(tmp_path):
    done = run_rd(str(tmp_path / "none.toml"))
    assert done.returncode == 1
    assert "no such template" in done.stderr
    assert done.stdout == ""


def test_rd_options_garbled_template():
    done = run_rd(str(ROOT / "tests/cases/garbled.toml"))
    assert done.returncode == 1
    assert done.stdout == ""


# blocks of placed row cells, in block mode


def markers(report):
    """Every marker of a report as (category, bounding box in um)."""
    database = rdb.ReportDatabase("")
    database.load(str(report))
    found = []
    for item in database.each_item():
        category = database.category_by_id(item.category_id()).name()
        for value in item.each_value():
            assert value.is_polygon(), f"{category}: marker is not a polygon"
            found.append((category, value.polygon().bbox()))
    return found


def touches(box, window):
    x1, y1, x2, y2 = window
    return box.right >= x1 and box.left <= x2 and box.top >= y1 and box.bottom <= y2


@pytest.fixture(scope="module")
def block_runs(tmp_path_factory):
    """Each block drawn and run once in block mode, in parallel, each in its own folder."""
    for name in blocks.LOGIC + [blocks.TAP]:
        need(GDS / f"{name}.gds")
    base = tmp_path_factory.mktemp("blocks")
    makers = {"small": blocks.small, "faults": blocks.faults, "placement": blocks.placement_faults,
              "no_row_cell": blocks.no_row_cell}

    def one(name):
        folder = base / name
        folder.mkdir()
        gds = folder / f"{name}.gds"
        made = makers[name](gds)
        code, output = run_deck(gds, folder, rd_options() + BLOCK)
        return name, (made, code, output, folder / "report.lyrdb")

    print(f"running the deck on {len(makers)} blocks")
    with ThreadPoolExecutor(max_workers=len(makers)) as pool:
        return dict(pool.map(one, makers))


def test_small_block_passes(block_runs):
    _, code, output, report = block_runs["small"]
    assert code == 0, output
    assert all(sum(parts.values()) == 0 for parts in counts(output).values())
    assert "block corvane_block: 46 row cells in 4 rows, 0 gaps" in output
    assert "latchup PASS corvane_block" in output
    assert markers(report) == []


def test_fault_block_verdict(block_runs):
    _, code, output, _ = block_runs["faults"]
    assert code != 0, output
    wanted = sorted({rule for parts in blocks.FAULTS.values() for rule in parts})
    assert "latchup FAIL corvane_block: " + " ".join(wanted) in output
    found = {rule for rule, parts in counts(output).items() if sum(parts.values())}
    assert sorted(found) == wanted


@pytest.mark.parametrize("fault", list(blocks.FAULTS))
def test_block_fault(block_runs, fault):
    windows, _, output, report = block_runs["faults"]
    seen = {category for category, box in markers(report) if touches(box, windows[fault])}
    want = {f"{rule} {part}" for rule, parts in blocks.FAULTS[fault].items() for part in parts}
    assert seen == want, output


def test_block_markers_lie_in_fault_windows(block_runs):
    windows, _, _, report = block_runs["faults"]
    found = markers(report)
    assert found
    for category, box in found:
        homes = [fault for fault, parts in blocks.FAULTS.items()
                 if touches(box, windows[fault]) and category in {f"{rule} {part}" for rule, items in parts.items()
                                                                  for part in items}]
        assert homes, f"{category} marker at {box} lies in no fault window that expects it"


@pytest.mark.parametrize("fault", blocks.PLACEMENTS)
def test_block_placement_fault(block_runs, fault):
    messages, code, output, _ = block_runs["placement"]
    assert code != 0, output
    assert messages[fault] in output
    assert "placement problems (listed above)" in output
    assert "latchup PASS" not in output
    assert not any(line.startswith("LU") for line in output.splitlines())


def test_block_without_row_cell(block_runs):
    _, code, output, _ = block_runs["no_row_cell"]
    assert code != 0
    assert "corvane_block holds no row-cell instance" in output
    assert "latchup PASS" not in output


def test_block_missing(tmp_path):
    code, output = run_deck(tmp_path / "6_final.gds", tmp_path, rd_options() + BLOCK)
    assert code != 0
    assert "is missing" in output
    assert "latchup PASS" not in output


def test_block_cut_short(block_runs, tmp_path):
    _, _, _, report = block_runs["small"]
    data = (report.parent / "small.gds").read_bytes()
    gds = tmp_path / "6_final.gds"
    gds.write_bytes(data[: len(data) // 2])
    code, output = run_deck(gds, tmp_path, rd_options() + BLOCK)
    assert code != 0
    assert "latchup PASS" not in output
