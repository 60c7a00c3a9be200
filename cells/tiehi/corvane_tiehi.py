#!/usr/bin/env python3
"""corvane_tiehi layout."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from corvane.tie_layout import build as draw  # noqa: E402


def build(path=None):
    return draw("corvane_tiehi", "high", path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else None)
