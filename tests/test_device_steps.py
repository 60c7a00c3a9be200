"""Device measuring and finishing steps."""

import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from corvane import devices
from corvane.devices import Device, DeviceError

# Generator limits (lmin, wmin) in um, as Magic reports them for SG13G2
LIMITS = {"sg13_lv_nmos": (0.13, 0.15), "sg13_hv_nmos": (0.45, 0.15)}

NMOS = Device("sg13_lv_nmos", 0.30, 0.13, 2)


def draw(path, gates, poly=True, stray=False):
    """Write a GDS with one Activ box per gate, crossed by a GatPoly bar, gates given as (W, L) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("magic_fet")
    activ = layout.layer(*devices.ACTIV)
    gatpoly = layout.layer(*devices.GATPOLY)
    for index, (width, length) in enumerate(gates):
        x = index * 2000
        width, length = round(width * 1000), round(length * 1000)
        top.shapes(activ).insert(db.Box(x, 0, x + length + 600, width))
        if poly:
            top.shapes(gatpoly).insert(db.Box(x + 300, -180, x + 300 + length, width + 180))
    top.shapes(layout.layer(8, 25)).insert(db.Text("G", db.Trans(0, 0)))

    # Add a second top cell with a Metal1 box, so the writer keeps it
    if stray:
        layout.create_cell("stray").shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 100, 100))

    layout.write(str(path))
    return path


def draw_request(path, device):
    return draw(path, [(device.finger_w, device.l)] * device.nf)


def limits_for(device):
    return {device.key: LIMITS[device.kind]}


def read_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


# measure

def test_measure_equal_fingers(tmp_path):
    layout = read_gds(draw(tmp_path / "raw.gds", [(0.15, 0.13), (0.15, 0.13)]))
    finger_w, length, fingers = devices.measure(layout, layout.top_cells()[0])
    assert (round(finger_w, 3), round(length, 3), fingers) == (0.15, 0.13, 2)
    print(f"measured finger W {finger_w}, L {length}, nf {fingers}")


def test_measure_unequal_fingers_fails(tmp_path):
    layout = read_gds(draw(tmp_path / "raw.gds", [(0.15, 0.13), (0.155, 0.13)]))
    with pytest.raises(DeviceError, match="fingers of unequal size"):
        devices.measure(layout, layout.top_cells()[0])
    print("refused fingers of 0.15 and 0.155 um")


def test_measure_no_gate_fails(tmp_path):
    layout = read_gds(draw(tmp_path / "raw.gds", [(0.15, 0.13)], poly=False))
    with pytest.raises(DeviceError, match="no gate drawn"):
        devices.measure(layout, layout.top_cells()[0])
    print("refused Activ without GatPoly")


# finish

@pytest.mark.parametrize("device", [
    Device("sg13_lv_nmos", 0.15, 0.13, 1),
    Device("sg13_lv_nmos", 0.30, 0.13, 2),
    Device("sg13_hv_nmos", 0.15, 0.45, 1),
], ids=["lv", "lv two fingers", "hv"])
def test_finish_on_limits(tmp_path, device):
    raw = draw_request(tmp_path / "raw.gds", device)
    target = devices.finish(device, raw, limits_for(device), tmp_path / "cache" / "device.gds")
    layout = read_gds(target)
    assert [top.name for top in layout.top_cells()] == [device.key]
    assert devices.strip_texts(layout) == 0
    print(f"{device.key} on lmin and wmin {LIMITS[device.kind]} accepted and cached without text")


@pytest.mark.parametrize("device, text", [
    (Device("sg13_lv_nmos", 0.15, 0.125, 1), "L 0.125 is below"),
    (Device("sg13_lv_nmos", 0.145, 0.13, 1), "finger W 0.145 is below"),
    (Device("sg13_lv_nmos", 0.29, 0.13, 2), "finger W 0.145 is below"),
    (Device("sg13_hv_nmos", 0.15, 0.445, 1), "L 0.445 is below"),
], ids=["lv L", "lv W", "lv finger W", "hv L"])
def test_finish_one_step_below_limit_fails(tmp_path, device, text):
    raw = draw_request(tmp_path / "raw.gds", device)
    target = tmp_path / "cache" / "device.gds"
    with pytest.raises(DeviceError, match=text):
        devices.finish(device, raw, limits_for(device), target)
    assert not target.exists()
    print(f"refused 5 nm below the limit: {device.key}")


@pytest.mark.parametrize("gates", [
    [(0.155, 0.13), (0.155, 0.13)],
    [(0.15, 0.135), (0.15, 0.135)],
    [(0.15, 0.13)],
], ids=["W", "L", "nf"])
def test_finish_drawn_differs_fails(tmp_path, gates):
    raw = draw(tmp_path / "raw.gds", gates)
    target = tmp_path / "cache" / "device.gds"
    with pytest.raises(DeviceError, match="differ from the request"):
        devices.finish(NMOS, raw, limits_for(NMOS), target)
    assert not target.exists()
    print(f"refused {NMOS.key} drawn as {gates}")


def test_finish_two_top_cells_fails(tmp_path):
    raw = draw(tmp_path / "raw.gds", [(0.15, 0.13)] * 2, stray=True)
    target = tmp_path / "cache" / "device.gds"
    with pytest.raises(DeviceError, match="expected one top cell, found 2"):
        devices.finish(NMOS, raw, limits_for(NMOS), target)
    assert not target.exists()
    print("refused a GDS with two top cells")


def test_finish_missing_gds_fails(tmp_path):
    with pytest.raises(DeviceError, match="Magic wrote no GDS"):
        devices.finish(NMOS, tmp_path / "raw.gds", limits_for(NMOS), tmp_path / "cache" / "device.gds")
    print("refused a device without its GDS")


@pytest.mark.parametrize("limits", [{}, {"sg13_lv_nmos_w150_l130_nf1": (0.13, 0.15)}], ids=["none", "other device"])
def test_finish_missing_limits_fails(tmp_path, limits):
    raw = draw_request(tmp_path / "raw.gds", NMOS)
    target = tmp_path / "cache" / "device.gds"
    with pytest.raises(DeviceError, match="Magic wrote no limits"):
        devices.finish(NMOS, raw, limits, target)
    assert not target.exists()
    print(f"refused {NMOS.key} with limits {limits}")


# validate

@pytest.mark.parametrize("device", [
    Device("sg13_lv_nmos", 0.0, 0.13, 1),
    Device("sg13_lv_nmos", 0.15, 0.0, 1),
], ids=["W", "L"])
def test_zero_size_fails(device):
    with pytest.raises(DeviceError, match="W and L must be positive"):
        devices.validate(device)
    print(f"refused zero size: {device}")


# Magic output

LIMITS_LINE = f"CORVANE limits {NMOS.key} lmin 0.13 wmin 0.15"


@pytest.mark.parametrize("line", [
    "can't read \"dev\": no such variable",
    f"Cell {NMOS.key} not found",
], ids=["can't", "not found"])
def test_error_words_fail(line):
    with pytest.raises(DeviceError, match="Magic reported"):
        devices.read_output(f"{LIMITS_LINE}\n{line}\n", "")
    print(f"refused: {line}")


@pytest.mark.parametrize("line", [
    f"CORVANE limits {NMOS.key} lmin 0.13",
    f"CORVANE limits {NMOS.key} lmin 0.13 wmin 0.15 wmax 10",
    f"CORVANE limits {NMOS.key} lmin 1e wmin 0.15",
    f"CORVANE limits {NMOS.key} lmin  wmin 0.15",
    "CORVANE limits",
], ids=["no wmin", "extra field", "bad exponent", "empty lmin", "no key"])
def test_garbled_limits_fail(line):
    with pytest.raises(DeviceError, match="unreadable generator limits"):
        devices.read_output(line + "\n", "")
    print(f"refused: {line}")


# generate with a stand-in for Magic

def fake_magic(monkeypatch, returncode, stdout):
    """Replace Magic by a process that draws every requested device and prints the given stdout."""
    requested = []

    def run(command, cwd, **options):
        for device in requested:
            draw_request(Path(cwd) / "raw" / f"{device.key}.gds", device)
        return subprocess.CompletedProcess(command, returncode, stdout=stdout, stderr="")

    monkeypatch.setattr(devices, "magic_command", lambda script: ["magic", str(script)])
    monkeypatch.setattr(devices.subprocess, "run", run)
    return requested


def test_fake_magic_run_caches(tmp_path, monkeypatch):
    fake_magic(monkeypatch, 0, LIMITS_LINE + "\n").append(NMOS)
    paths = devices.generate([NMOS], tmp_path / "run", tmp_path / "cache")
    assert paths[NMOS] == devices.cache_path(NMOS, tmp_path / "cache")
    layout = read_gds(paths[NMOS])
    assert [top.name for top in layout.top_cells()] == [NMOS.key]
    print(f"stand-in run cached {paths[NMOS].name}")


def test_magic_exit_status_fails(tmp_path, monkeypatch):
    fake_magic(monkeypatch, 1, LIMITS_LINE + "\n").append(NMOS)
    with pytest.raises(DeviceError, match="magic exited 1"):
        devices.generate([NMOS], tmp_path / "run", tmp_path / "cache")
    assert not (tmp_path / "cache").exists()
    print("refused a Magic run that exited 1 with clean output")


def test_empty_stdout_fails(tmp_path, monkeypatch):
    assert devices.read_output("", "") == {}
    fake_magic(monkeypatch, 0, "").append(NMOS)
    with pytest.raises(DeviceError, match="Magic wrote no limits"):
        devices.generate([NMOS], tmp_path / "run", tmp_path / "cache")
    assert not (tmp_path / "cache").exists()
    print("refused a Magic run with empty stdout")
