"""Puts python/ on the path, so that the tests import mbr and tc_bench as the benches run them."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
