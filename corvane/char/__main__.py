"""Characterise Corvane cells into NLDM Liberty."""

import argparse
import sys
from pathlib import Path

from corvane.char import characterise as char
from corvane.char import liberty


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise Corvane cells with ngspice")
    char.cell_arguments(parser, "build/char")
    parser.add_argument("--out", default="build/lib")
    args = parser.parse_args(argv)

    chosen = char.corners(args.corners_file, args.corner)
    outputs = {corner: Path(args.out) / f"corvane_{corner.name}.lib" for corner in chosen}

    # remove old Liberty first, so a failed run leaves none behind
    for path in outputs.values():
        path.unlink(missing_ok=True)

    described = [char.describe(name, args.extracted, args.lef) for name in args.cells]
    work = {(cell.name, corner): char.plan(cell, corner) for cell, _ in described for corner in chosen}
    every = [job for batch in work.values() for job in batch]
    print(f"char: {len(every)} ngspice runs on {args.jobs} workers", flush=True)
    results = char.run_all(every, args.work, max(1, args.jobs))

    for corner, path in outputs.items():
        cells = [char.assemble(cell, cell_area, corner, work[cell.name, corner], results)
                 for cell, cell_area in described]
        library = liberty.library(f"corvane_{corner.name}", corner, char.SLEWS, char.loads(1), cells, char.SOURCE)
        char.write(path, library)


if __name__ == "__main__":
    try:
        main()
    except char.ERRORS as error:
        sys.exit(f"char: {error}")
