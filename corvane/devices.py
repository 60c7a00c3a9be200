"""Transistors from Magic's SG13G2 device generators."""

import hashlib
import os
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CACHE = ROOT / "build" / "devices"
KINDS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
GRID = 0.005

# Name the raw folder by a placeholder in the cache version, because every run has its own folder
RAW_PLACEHOLDER = Path("RAW")

# Any edit of this module also renames the cache entries, so no stale device is reused
SOURCE = Path(__file__).read_bytes()

ACTIV = (1, 0)
GATPOLY = (5, 0)

# Magic prints generator faults and still exits 0, so its output is read
ERROR_TEXT = re.compile(r"error|can't|cannot|wrong # args|invalid|not found|unknown", re.IGNORECASE)


class DeviceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    """One transistor: total W and L in um, nf fingers."""
    kind: str
    w: float
    l: float
    nf: int = 1

    @property
    def finger_w(self):
        return self.w / self.nf

    @property
    def key(self):
        return f"{self.kind}_w{_nm(self.w)}_l{_nm(self.l)}_nf{self.nf}"

    def params(self):
        return (f"w {self.finger_w:.3f} l {self.l:.3f} nf {self.nf} m 1 "
                "topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0")


def _nm(value):
    return int(round(value * 1000))


def _on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def validate(device):
    if device.kind not in KINDS:
        raise DeviceError(f"{device.kind}: not one of {', '.join(KINDS)}")
    if isinstance(device.nf, bool) or not isinstance(device.nf, int) or device.nf < 1:
        raise DeviceError(f"{device.key}: finger count must be a positive integer")
    if device.w <= 0 or device.l <= 0:
        raise DeviceError(f"{device.key}: W and L must be positive")
    if not _on_grid(device.finger_w) or not _on_grid(device.l):
        raise DeviceError(f"{device.key}: finger W {device.finger_w:.4f} or L {device.l} is off the 5 nm grid")


def magic_command(script):
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    if not rcfile.is_file():
        raise DeviceError(f"no Magic rc file at {rcfile}")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)]


def tcl_script(devices, outdir):
    # A box must exist first, or the generator's first call complains on stderr.
    lines = ["box 0 0 0 0"]
    for device in devices:
        gds = outdir / f"{device.key}.gds"
        lines += [
            f"if {{[catch {{set dev [magic::gencell_makecell sg13g2::{device.kind} {device.params()}]}} err]}} {{",
            f"    puts stderr \"CORVANE generator error for {device.key}: $err\"",
            "} else {",
            "    load $dev",
            "    set limits [cellname list property $dev parameters]",
            f"    puts \"CORVANE limits {device.key} lmin [dict get $limits lmin] wmin [dict get $limits wmin]\"",
            f"    gds write {gds}",
            "}",
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def cache_path(device, cache=CACHE):
    """Cache file of a device, named by its key and a hash of this module and the Magic script."""
    script = tcl_script([device], RAW_PLACEHOLDER)
    version = hashlib.sha256(SOURCE + script.encode()).hexdigest()[:12]
    return Path(cache) / f"{device.key}_{version}.gds"


def read_output(stdout, stderr, script=None):
    """Limits Magic reports for each device; raise on any error text."""
    bad = [line for line in stderr.splitlines() if line.strip()]
    # Drop the script's own path first, so that a run folder named like an error is no error
    for line in stdout.splitlines():
        text = line.replace(str(script), "") if script else line
        if ERROR_TEXT.search(text):
            bad.append(line)
    if bad:
        raise DeviceError("Magic reported: " + " | ".join(bad[:5]))
    limits = {}
    for line in stdout.splitlines():
        if not line.startswith("CORVANE limits"):
            continue
        match = re.match(r"CORVANE limits (\S+) lmin ([0-9.eE+-]+) wmin ([0-9.eE+-]+)$", line.strip())
        try:
            limits[match.group(1)] = (float(match.group(2)), float(match.group(3)))
        except (AttributeError, ValueError):
            raise DeviceError(f"unreadable generator limits: {line.strip()}") from None
    return limits


def measure(layout, cell):
    """Drawn (finger W, L, nf) from the gate regions of one device cell."""
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV)))
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*GATPOLY)))
    gates = list((activ & poly).merged().each())
    if not gates:
        raise DeviceError(f"{cell.name}: no gate drawn")
    sizes = set()
    for gate in gates:
        box = gate.bbox()
        sizes.add((box.height() * layout.dbu, box.width() * layout.dbu))
    if len(sizes) != 1:
        raise DeviceError(f"{cell.name}: fingers of unequal size {sorted(sizes)}")
    finger_w, length = sizes.pop()
    return finger_w, length, len(gates)


def strip_texts(layout):
    count = 0
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            shapes = cell.shapes(index)
            texts = [shape for shape in shapes.each() if shape.is_text()]
            for shape in texts:
                shapes.erase(shape)
            count += len(texts)
    return count


def finish(device, raw_gds, limits, target):
    """Strip text, compare the drawn device with the request, then rename into the cache."""
    if device.key not in limits:
        raise DeviceError(f"{device.key}: Magic wrote no limits, so the device was not generated")
    lmin, wmin = limits[device.key]
    if device.l < lmin - 1e-9:
        raise DeviceError(f"{device.key}: L {device.l} is below the generator's minimum {lmin}")
    if device.finger_w < wmin - 1e-9:
        raise DeviceError(f"{device.key}: finger W {device.finger_w} is below the generator's minimum {wmin}")
    if not raw_gds.is_file():
        raise DeviceError(f"{device.key}: Magic wrote no GDS")

    layout = db.Layout()
    layout.read(str(raw_gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise DeviceError(f"{device.key}: expected one top cell, found {len(tops)}")
    strip_texts(layout)
    tops[0].name = device.key
    finger_w, length, fingers = measure(layout, tops[0])
    drawn = (round(finger_w, 3), round(length, 3), fingers)
    wanted = (round(device.finger_w, 3), round(device.l, 3), device.nf)
    if drawn != wanted:
        raise DeviceError(f"{device.key}: drawn W/L/nf {drawn} differ from the request {wanted}")

    return write_gds(layout, target)


def write_gds(layout, target):
    """Write a layout under a temporary name, then rename it into place."""
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{target.stem}.", suffix=".gds", dir=target.parent)
    os.close(handle)
    try:
        layout.write(temporary)
        os.replace(temporary, target)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)
    return target


def generate(devices, run_dir, cache=CACHE):
    """Return {device: cached GDS path}, running one Magic process for the missing ones."""
    devices = list(dict.fromkeys(devices))
    for device in devices:
        validate(device)
    cache = Path(cache)
    paths = {device: cache_path(device, cache) for device in devices}
    missing = [device for device in devices if not paths[device].is_file()]
    if not missing:
        return paths

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    raw = run_dir / "raw"
    raw.mkdir(exist_ok=True)
    script = run_dir / "devices.tcl"
    script.write_text(tcl_script(missing, raw.resolve()))
    try:
        result = subprocess.run(magic_command(script.resolve()), cwd=run_dir, capture_output=True,
                                text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise DeviceError("magic is not installed") from None
    (run_dir / "magic.out").write_text(result.stdout + "\n--- stderr\n" + result.stderr)
    if result.returncode != 0:
        raise DeviceError(f"magic exited {result.returncode}; see {run_dir / 'magic.out'}")
    limits = read_output(result.stdout, result.stderr, script.resolve())
    for device in missing:
        finish(device, raw / f"{device.key}.gds", limits, paths[device])
    return paths
