"""Puts python/ on the path, so that the tests import the bench scripts as the benches run them."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))


@pytest.fixture
def bench_files(tmp_path):
    """signoff's variables for a command bench, with empty header, netlist and top files."""
    for name in ("header.spice", "cells.spice", "top.spice"):
        (tmp_path / name).write_text(f"* {name}\n")
    (tmp_path / "run").mkdir()
    env = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
           "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "tt"}
    return env, tmp_path / "top.spice"
