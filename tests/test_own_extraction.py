import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from own_extraction import drop_floating  # noqa: E402

NETLIST = """\
* block, extracted by Magic
.subckt blk A B VSS
X0 A n1 VSS rppd l=7.1u w=1u b=0
X1 n1 B VSS rppd l=7.1u w=1u b=0
X2 VSS VSS VSS VSS npn13g2 nx=1
X3 A A VSS VSS npn13g2 nx=1
C0 A VSS 2e-15
C1 body1 VSS 5e-15
C2 A body1 1e-15
C3 n1 B 3e-16
Rfloat0 body1 0 1e15
.ends blk
"""


def test_drops_the_floating_net_and_its_capacitors():
    kept, nets, kept_c, dropped_c, dummies = drop_floating(NETLIST)
    assert nets == 1 and dummies == 1
    assert not any(line.startswith("X2 ") for line in kept) and any(line.startswith("X3 ") for line in kept)
    assert not any("body1" in line for line in kept)
    assert "C0 A VSS 2e-15" in kept and "C3 n1 B 3e-16" in kept
    assert "C2 A VSS 1e-15" in kept  # a wire's capacitance to the body, kept to VSS
    assert kept_c == pytest.approx(3.3e-15) and dropped_c == pytest.approx(5e-15)
    assert kept[-1] == ".ends blk"


def test_a_netlist_without_floating_nets_is_unchanged():
    text = NETLIST.replace("Rfloat0 body1 0 1e15\n", "")
    text = text.replace("X2 VSS VSS VSS VSS npn13g2 nx=1\n", "")
    kept, nets, _, dropped_c, dummies = drop_floating(text)
    assert nets == 0 and dummies == 0 and dropped_c == 0 and kept == text.splitlines()


@pytest.mark.parametrize("change, message", [
    (("X1 n1 B VSS", "X1 n1 body1 VSS"), "reaches a device"),
    (("Rfloat0 body1 0 1e15", "Rfloat0 body1 0 1e3"), "not a floating-net resistor"),
    (("C3 n1 B 3e-16", "C3 n1 B 3f"), "not a number"),
    ((".subckt blk A B VSS", "* no subckt"), "no .subckt"),
    ((".subckt blk A B VSS", ".subckt blk A B GND"), "without a VSS port"),
    (("X3 A A VSS VSS npn13g2 nx=1", "X3 npn13g2"), "without nodes"),
])
def test_garbled_netlists_fail(change, message):
    with pytest.raises(ValueError, match=message):
        drop_floating(NETLIST.replace(*change))


def test_command_fails_on_a_missing_file(tmp_path):
    tool = Path(__file__).resolve().parent.parent / "tools" / "own_extraction.py"
    done = subprocess.run([sys.executable, str(tool), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "own_extraction.py" in done.stderr
