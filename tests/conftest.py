"""Test setup."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Import corvane from this checkout, not from an installed copy
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def in_picoseconds(source, target):
    """Copy of a Liberty file in ns, rewritten with every time figure in ps."""
    timing = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    number = re.compile(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")

    def thousand(text):
        return number.sub(lambda match: f"{float(match.group()) * 1000:.10g}", text)

    lines, kind, scaled = [], None, 0
    for line in Path(source).read_text().splitlines():
        opened = re.match(r"\s*(\w+)\s*\(.*\)\s*\{", line)
        if opened:
            kind = opened.group(1)

        # scale the unit, every slew index, the timing values and the transition limits
        if re.match(r'\s*time_unit\s*:\s*"1ns"', line):
            line = line.replace('"1ns"', '"1ps"')
        elif re.match(r"\s*index_1\s*\(", line) or (kind in timing and re.match(r'\s*"', line)):
            line = re.sub(r'"[^"]*"', lambda quoted: thousand(quoted.group()), line)
        elif re.match(r"\s*(default_)?max_transition\s*:", line):
            head, _, tail = line.partition(":")
            line = f"{head}:{thousand(tail)}"
        else:
            lines.append(line)
            continue
        scaled += 1
        lines.append(line)
    assert scaled > 1, f"{source}: nothing in ns to rewrite"
    Path(target).write_text("\n".join(lines) + "\n")
    return Path(target)
