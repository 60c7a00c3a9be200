"""Device generator tests."""

import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest

from corvane import devices
from corvane.devices import Device, DeviceError

NMOS = Device("sg13_lv_nmos", 0.74, 0.13, 2)

# Each writer waits for the go file so that both Magic runs overlap.
WRITER = """
import sys, time
from pathlib import Path
sys.path.insert(0, sys.argv[1])
from corvane.devices import Device, generate
go = Path(sys.argv[4])
while not go.exists():
    time.sleep(0.01)
paths = generate([Device("sg13_lv_nmos", 0.74, 0.13, 2)], sys.argv[2], sys.argv[3])
print(list(paths.values())[0])
"""


def read_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def count_texts(layout):
    count = 0
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            count += sum(1 for shape in cell.shapes(index).each() if shape.is_text())
    return count


def test_generated_device_is_clean(tmp_path):
    run = tmp_path / "run"
    paths = devices.generate([NMOS], run, tmp_path / "cache")
    path = paths[NMOS]
    print(f"generated {path.name}")
    assert path == devices.cache_path(NMOS, tmp_path / "cache")

    # Report texts in the raw Magic output
    raw = read_gds(run / "raw" / f"{NMOS.key}.gds")
    print(f"raw Magic GDS holds {count_texts(raw)} text shapes")

    # Check the cached copy
    layout = read_gds(path)
    tops = layout.top_cells()
    assert len(tops) == 1
    assert tops[0].name == NMOS.key
    assert count_texts(layout) == 0
    finger_w, length, fingers = devices.measure(layout, tops[0])
    print(f"cached GDS holds no text, drawn finger W {finger_w}, L {length}, nf {fingers}")
    assert finger_w * fingers == pytest.approx(NMOS.w)
    assert length == pytest.approx(NMOS.l)
    assert fingers == NMOS.nf


def test_strip_texts_leaves_shapes():
    layout = db.Layout()
    top = layout.create_cell("top")
    child = layout.create_cell("child")
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    metal = layout.layer(8, 0)
    label = layout.layer(8, 25)
    top.shapes(metal).insert(db.Box(0, 0, 100, 100))
    top.shapes(label).insert(db.Text("D", db.Trans(50, 50)))
    child.shapes(metal).insert(db.Text("G", db.Trans(10, 10)))
    assert devices.strip_texts(layout) == 2
    assert count_texts(layout) == 0
    assert top.shapes(metal).size() == 1
    print("texts stripped from both cells, the box kept")


def test_hv_nmos_below_lmin_fails(tmp_path):
    device = Device("sg13_hv_nmos", 0.74, 0.13, 2)
    with pytest.raises(DeviceError) as caught:
        devices.generate([device], tmp_path / "run", tmp_path / "cache")
    assert "below the generator's minimum" in str(caught.value)
    assert not list((tmp_path / "cache").glob("*"))
    print(f"refused: {caught.value}")


@pytest.mark.parametrize("device, text", [
    (Device("nokit_nmos", 0.74, 0.13, 2), "not one of"),
    (Device("sg13_lv_nmos", 0.743, 0.13, 1), "off the 5 nm grid"),
    (Device("sg13_lv_nmos", 0.745, 0.13, 2), "off the 5 nm grid"),
    (Device("sg13_lv_nmos", 0.74, 0.1325, 2), "off the 5 nm grid"),
    (Device("sg13_lv_nmos", 0.74, 0.13, 0), "positive integer"),
], ids=["kind", "W", "finger W", "L", "nf"])
def test_bad_request_fails(tmp_path, device, text):
    with pytest.raises(DeviceError, match=text):
        devices.generate([device], tmp_path / "run", tmp_path / "cache")
    assert not (tmp_path / "run").exists(), "Magic was started for a bad request"
    print(f"refused before Magic: {device}")


def test_two_writers_share_cache(tmp_path):
    cache = tmp_path / "cache"
    go = tmp_path / "go"
    writers = []
    for name in ("first", "second"):
        command = [sys.executable, "-c", WRITER, str(devices.ROOT), str(tmp_path / name), str(cache), str(go)]
        writers.append(subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True))

    # Release both writers at once
    time.sleep(0.5)
    go.touch()
    results = [writer.communicate(timeout=120) for writer in writers]
    for writer, (stdout, stderr) in zip(writers, results):
        print(f"writer exited {writer.returncode}: {stdout.strip()} {stderr.strip()[-300:]}")
        assert writer.returncode == 0

    # Check that both ran Magic and left one good file
    for name in ("first", "second"):
        assert (tmp_path / name / "magic.out").is_file(), f"{name} writer found the cache filled"
    path = devices.cache_path(NMOS, cache)
    assert sorted(entry.name for entry in cache.iterdir()) == [path.name]
    layout = read_gds(path)
    assert len(layout.top_cells()) == 1
    assert layout.top_cells()[0].name == NMOS.key
    assert count_texts(layout) == 0
    print(f"cache holds only {path.name} with one top cell")


def test_missing_rc_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    cache = tmp_path / "cache"
    with pytest.raises(DeviceError, match="no Magic rc file"):
        devices.generate([NMOS], tmp_path / "run", cache)
    assert not list(cache.glob("*"))
    print("refused without the Magic rc file")


class TornLayout:
    """Stands in for a layout whose write stops part-way through the file."""

    def write(self, path):
        Path(path).write_bytes(b"\x00\x06\x00\x02")
        raise OSError("disk full")


def test_torn_write_leaves_no_file(tmp_path):
    cache = tmp_path / "cache"
    target = cache / f"{NMOS.key}.gds"
    with pytest.raises(OSError, match="disk full"):
        devices.write_gds(TornLayout(), target)
    assert not target.exists()
    assert not list(cache.iterdir())
    print("torn write raised and left neither the target nor a temporary file")


def test_cache_path_is_stable(tmp_path):
    first = devices.cache_path(NMOS, tmp_path)
    assert first == devices.cache_path(Device("sg13_lv_nmos", 0.74, 0.13, 2), tmp_path)
    assert first.parent == tmp_path
    assert first.name.startswith(NMOS.key + "_")
    print(f"same request, same cache file {first.name}")


def test_cache_path_follows_module_source(tmp_path, monkeypatch):
    before = devices.cache_path(NMOS, tmp_path)
    monkeypatch.setattr(devices, "SOURCE", devices.SOURCE + b"\n# edited\n")
    after = devices.cache_path(NMOS, tmp_path)
    assert after != before
    print(f"devices.py edited: cache file {before.name} became {after.name}")


@pytest.mark.parametrize("edit", ["params", "script"])
def test_cache_path_follows_script(tmp_path, monkeypatch, edit):
    before = devices.cache_path(NMOS, tmp_path)
    if edit == "params":
        params = Device.params
        monkeypatch.setattr(Device, "params", lambda device: params(device).replace("doports 0", "doports 1"))
    else:
        script = devices.tcl_script
        monkeypatch.setattr(devices, "tcl_script", lambda *args: script(*args).replace("box 0 0 0 0", "box 0 0 1 1"))
    after = devices.cache_path(NMOS, tmp_path)
    assert after != before
    assert after.name.startswith(NMOS.key + "_")
    print(f"{edit} edited: cache file {before.name} became {after.name}")


LIMITS_LINE = f"CORVANE limits {NMOS.key} lmin 0.13 wmin 0.15"


def test_read_output_limits():
    limits = devices.read_output(f"Loading ihp-sg13g2 Device Generator Menu ...\n{LIMITS_LINE}\n", "")
    assert limits == {NMOS.key: (0.13, 0.15)}
    print(f"limits read: {limits}")


@pytest.mark.parametrize("stdout", [
    'invalid command name "magic::gencell_makecell"',
    'wrong # args: should be "box ?value?"',
    "Error while reading cell sg13_lv_nmos",
    "Cannot open file devices.tcl",
    f"{LIMITS_LINE}\nunknown parameter topc",
    f"CORVANE limits {NMOS.key} lmin 0.l3 wmin 0.15",
], ids=["invalid", "args", "error", "cannot", "unknown", "garbled number"])
def test_read_output_stdout_fails(stdout):
    with pytest.raises(DeviceError) as caught:
        devices.read_output(stdout, "")
    print(f"refused: {caught.value}")


def test_read_output_stderr_fails():
    with pytest.raises(DeviceError, match="Magic reported"):
        devices.read_output(LIMITS_LINE, "   \nsome warning from the generator\n")
    print("refused on a stderr line")


def test_read_output_ignores_run_path():
    # Magic echoes the script path, and pytest names tmp_path after the test
    stdout = f'Loading "/tmp/invalid_unknown_error/devices.tcl" from command line.\n{LIMITS_LINE}\n'
    script = "/tmp/invalid_unknown_error/devices.tcl"
    assert devices.read_output(stdout, "", script) == {NMOS.key: (0.13, 0.15)}
    print("script path with error words accepted")
