"""Proof that the block's netlist equals its behavioural RTL."""

import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
GOLD = "corvane_block_rtl"
GATE = "corvane_block"
PROVED = "SAT proof finished - no model found: SUCCESS!"


class EquivalenceError(RuntimeError):
    pass


def script(models, netlist, rtl):
    reads = [f"read_verilog {path}" for path in models]
    return "\n".join(reads + [
        f"read_verilog {netlist}",
        f"read_verilog {rtl}",
        "proc; flatten; opt_clean",
        f"miter -equiv -flatten -make_outputs {GOLD} {GATE} miter",
        "hierarchy -top miter",
        "sat -verify -prove trigger 0 -show-ports miter",
        "",
    ])


def prove(netlist, rtl=HERE / f"{GOLD}.v", models=None, timeout=300):
    """Run Yosys SAT on the miter of RTL and netlist over every input; return its log."""
    models = models or sorted(ROOT.glob("cells/*/corvane_*.v"))
    for path in [netlist, rtl, *models]:
        if not Path(path).is_file():
            raise EquivalenceError(f"{path} is missing")
    with tempfile.TemporaryDirectory(prefix="corvane_equiv_") as folder:
        commands = Path(folder) / "prove.ys"
        commands.write_text(script(models, netlist, rtl))
        try:
            run = subprocess.run(["yosys", "-q", "-l", str(Path(folder) / "yosys.out"), "-s", str(commands)],
                                 capture_output=True, text=True, timeout=timeout)
        except FileNotFoundError as err:
            raise EquivalenceError("yosys is not on PATH") from err
        except subprocess.TimeoutExpired as err:
            raise EquivalenceError(f"yosys did not finish in {timeout} s") from err
        log = (Path(folder) / "yosys.out").read_text() if (Path(folder) / "yosys.out").exists() else ""
    if run.returncode != 0 or PROVED not in log:
        raise EquivalenceError(f"netlist {netlist} differs from {rtl} or the proof did not finish:\n"
                               + (log or run.stdout + run.stderr)[-3000:])
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(description="Prove the block netlist equal to its RTL.")
    parser.add_argument("--netlist", default=str(HERE / f"{GATE}.v"))
    parser.add_argument("--rtl", default=str(HERE / f"{GOLD}.v"))
    args = parser.parse_args(argv)
    try:
        prove(args.netlist, args.rtl)
    except EquivalenceError as err:
        print(f"equivalence: FAIL {err}", file=sys.stderr)
        return 1
    print(f"equivalence: {args.netlist} equals {args.rtl} for every input")
    return 0


if __name__ == "__main__":
    sys.exit(main())
