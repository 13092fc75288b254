"""Tests of the spread split's netlist copies (no simulation)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import spread_split  # noqa: E402
from spread_split import SplitError, copy_netlist  # noqa: E402

CORE = """* core
.subckt mbr_core VDD VSS VG A
XM1 A VG VDD VDD sg13_lv_pmos w=20u l=15u ng=4
XQ1_1 A A VSS VSS npn13G2 Nx=1
XTA A VSS VDD VSS mbr_core_trim
.ends mbr_core

.subckt mbr_core_trim TOP BOT VDD VSS
XR0_01 TOP BOT VSS rppd w=1u l=7.1u b=0
.ends mbr_core_trim
"""


def line_of(text, instance):
    return next(line for line in text.splitlines() if line.startswith(instance + " "))


def test_group_keeps_its_draw_and_others_lose_theirs():
    npn = copy_netlist(CORE, "core_npn")
    assert "mm_ok" not in line_of(npn, "XQ1_1")
    assert line_of(npn, "XM1").endswith(" mm_ok=0")
    mirrors = copy_netlist(CORE, "mirrors_trim")
    assert "mm_ok" not in line_of(mirrors, "XM1")
    assert line_of(mirrors, "XQ1_1").endswith(" mm_ok=0")


def test_own_subcircuit_is_left_alone():
    assert line_of(copy_netlist(CORE, "core_npn"), "XTA") == "XTA A VSS VDD VSS mbr_core_trim"
    assert "mm_ok" not in line_of(copy_netlist(CORE, "core_resistors"), "XR0_01")
    with pytest.raises(SplitError, match="XTA"):
        copy_netlist(CORE.split("\n\n")[0], "core_npn")


@pytest.mark.parametrize("garbled", [
    "R9 A VSS 10k",
    "+ w=1u",
    ".param w=1u",
    "XQ3_1 A A VSS VSS npn13G2 Nx=1",
    "XM3 VREF VG VDD VDD sg13_lv_pmos w=20u l=15u mm_ok=1",
])
def test_garbled_line_fails(garbled):
    text = CORE.replace("XTA", garbled + "\nXTA")
    with pytest.raises(SplitError):
        copy_netlist(text, "core_npn")


def test_unclosed_subcircuit_fails():
    with pytest.raises(SplitError, match="no .ends"):
        copy_netlist(CORE.replace(".ends mbr_core_trim\n", ""), "core_npn")


def test_project_netlists_each_device_in_one_group(tmp_path):
    spread_split.write_copies(ROOT / "spice", tmp_path)
    for cell in spread_split.CELLS:
        copies = [(tmp_path / group / f"{cell}.spice").read_text().splitlines() for group in spread_split.GROUPS]
        for lines in zip(*copies):
            if any(word in lines[0].split() for word in spread_split.KIT_DEVICES):
                assert sum(not line.endswith(" mm_ok=0") for line in lines) == 1, lines[0]
