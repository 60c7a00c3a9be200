"""Test setup."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Import corvane from this checkout, not from an installed copy
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
