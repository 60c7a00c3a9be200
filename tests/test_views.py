"""Committed specify delays and datasheets agree with the committed Liberty."""

from conftest import ROOT
from corvane import datasheet, verilog

CELLS = sorted(folder.name for folder in (ROOT / "cells").iterdir() if folder.is_dir())


def test_specify_delays_are_current():
    print("regenerating every specify block from lib/ without writing")
    models = [str(ROOT / "cells" / name / f"corvane_{name}.v") for name in CELLS]
    verilog.main(["--check", "--typical", str(ROOT / "lib/corvane_tt_1p20V_25C.lib"),
                  "--corner", str(ROOT / "lib/corvane_ss_1p08V_125C.lib"), *models])


def test_datasheets_are_current():
    for name in CELLS:
        print(f"regenerating the datasheet of corvane_{name}")
        committed = ROOT / "doc" / "cells" / f"corvane_{name}.md"
        fresh = datasheet.build(name, ROOT / "doc" / "cells")
        assert fresh == committed.read_text(), f"{committed} is out of date; run make datasheets"
