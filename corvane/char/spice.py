"""ngspice decks and runs for characterisation."""

import os
import re
import subprocess
from pathlib import Path

MODEL_FILES = ("cornerMOSlv.lib", "cornerMOShv.lib")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
SOLVER = "method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16"
ERRORS = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|"
                    r"singular matrix|model issue|unknown model|could not find|can't find|"
                    r"unable to find|no such file|cannot open|undefined|too few parameters|"
                    r"too many parameters|is not a valid", re.IGNORECASE | re.MULTILINE)


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / "ihp-sg13g2").is_dir():
        raise SpiceError(f"no ihp-sg13g2 under {root}")
    return root


def ports(netlist, cell):
    """Port order of the extracted subcircuit."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SpiceError(f"{netlist}: no extracted netlist; run signoff extract first")
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", netlist.read_text(),
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise SpiceError(f"{netlist}: no .subckt {cell}")
    return match.group(1).split()


def header(title, corner, netlist):
    """Title, models of the corner's process, the cell's netlist and the temperature."""
    folder = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    lines = [f"* {title}"]
    lines += [f'.lib "{folder / name}" mos_{corner.process}' for name in MODEL_FILES]
    lines += [f'.include "{Path(netlist).resolve()}"', f".temp {corner.temp:g}", f".option {SOLVER}"]
    return lines


def spiceinit():
    folder = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi"
    return "\n".join(["set num_threads=1", "set rndseed=1",
                      *(f"osdi '{folder / name}'" for name in OSDI)]) + "\n"


def prepare(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    return folder


def run(folder, stem, deck):
    """Run one deck in a worker's folder; any error text or exit status fails."""
    folder = Path(folder)
    (folder / f"{stem}.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))
    result = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{stem}.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"{folder / stem}.sp: ngspice exited with {result.returncode}")
    found = ERRORS.search(log)
    if found:
        line = log[log.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip()
        raise SpiceError(f"{folder / stem}.sp: ngspice says '{line}'")
    return log


def pwl(points):
    return " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points)


def ramp(vdd, rising, start, duration):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return [(0.0, low), (start, low), (start + duration, high)]
