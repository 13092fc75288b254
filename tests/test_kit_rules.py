"""Tests of tools/kit_rules.py on small layouts drawn here."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

TOOL = Path(__file__).resolve().parent.parent / "tools" / "kit_rules.py"

ACTIV = (1, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
TOPMETAL2 = (134, 0)


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def write_layout(path, shapes, child_shapes=(), child_at=(0, 0)):
    """Boxes in um on the top cell TOP, and optionally on a child placed at child_at."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if child_shapes:
        child = layout.create_cell("CHILD")
        for layer, box in child_shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(*child_at))))
    layout.write(str(path))
    return path


def measure(*args):
    result = subprocess.run([sys.executable, str(TOOL), *map(str, args)], capture_output=True, text=True)
    rows = dict(line.split(" = ", 1) for line in result.stdout.splitlines())
    return result.returncode, rows, result.stderr


def measured_ok(path, *args):
    code, rows, stderr = measure(path, *args)
    assert code == 0, stderr
    return rows


# LU.b

def test_nplus_strip_at_known_distance(tmp_path):
    # The far end of the strip is 12.5 um from the tie edge
    rows = measured_ok(write_layout(tmp_path / "a.gds", tie(0, 0, 1, 10) + nplus(5, 2, 13.5, 8)))
    assert rows["lu_b.nplus_areas"] == "1"
    assert rows["lu_b.resolution_um"] == "0.1"
    assert 12.5 <= float(rows["lu_b.worst_um"]) <= 12.6
    assert 7.4 <= float(rows["lu_b.margin_um"]) <= 7.5
    assert rows["lu_b.beyond_limit_areas"] == "0"


def test_nplus_distance_is_euclidean(tmp_path):
    # The far corner is 9 um across and 12 um up from the tie corner
    rows = measured_ok(write_layout(tmp_path / "a.gds", tie(0, 0, 1, 1) + nplus(7, 9, 10, 13)))
    assert 15.0 <= float(rows["lu_b.worst_um"]) <= 15.1


def test_nplus_beyond_limit_has_negative_margin(tmp_path):
    rows = measured_ok(write_layout(tmp_path / "a.gds", tie(0, 0, 1, 10) + nplus(5, 2, 26, 8)))
    assert 25.0 <= float(rows["lu_b.worst_um"]) <= 25.1
    assert -5.1 <= float(rows["lu_b.margin_um"]) <= -5.0
    assert rows["lu_b.beyond_limit_areas"] == "1"


@pytest.mark.parametrize("far_first", [True, False], ids=["far_first", "near_first"])
def test_lu_b_picks_the_worst_area(tmp_path, far_first):
    near, far = nplus(3, 2, 9, 8), nplus(-14, 2, -3, 8)
    shapes = tie(0, 0, 1, 10) + (far + near if far_first else near + far)
    rows = measured_ok(write_layout(tmp_path / "a.gds", shapes))
    assert rows["lu_b.nplus_areas"] == "2"
    assert 14.0 <= float(rows["lu_b.worst_um"]) <= 14.1


def test_tie_in_child_cell_counts(tmp_path):
    path = write_layout(tmp_path / "a.gds", nplus(15, 2, 18, 8), child_shapes=tie(0, 0, 1, 10), child_at=(10, 0))
    rows = measured_ok(path, "TOP")
    assert 7.0 <= float(rows["lu_b.worst_um"]) <= 7.1


def test_nplus_inside_wells_is_not_counted(tmp_path):
    shapes = tie(0, 0, 1, 10) + nplus(40, 0, 41, 10) + [(NWELL, (38, -2, 43, 12))]
    shapes += nplus(-40, 0, -39, 10) + [(PWELL_BLOCK, (-42, -2, -37, 12))]
    rows = measured_ok(write_layout(tmp_path / "a.gds", shapes))
    assert rows["lu_b.nplus_areas"] == "0"
    assert rows["lu_b.worst_um"] == "none"
    assert rows["lu_b.margin_um"] == "none"


def test_nplus_without_tie_fails(tmp_path):
    code, rows, stderr = measure(write_layout(tmp_path / "a.gds", nplus(0, 0, 2, 2)))
    assert code != 0
    assert rows["lu_b.ties"] == "0"
    assert "lu_b.worst_um" not in rows
    assert "no substrate tie" in stderr


# Wide-metal spacing

def test_metal1_wide_pair(tmp_path):
    shapes = [(METAL1, (0, 0, 5, 0.5)), (METAL1, (0, 0.75, 5, 0.95))]
    rows = measured_ok(write_layout(tmp_path / "a.gds", shapes))
    assert rows["metal1.wide_lines"] == "1"
    assert rows["metal1.wide_space_um"] == "0.250"
    assert rows["metal1.wide_space_margin_um"] == "0.030"
    assert rows["metal1.wide10_lines"] == "0"
    assert rows["metal1.wide10_space_um"] == "none"


def test_metal2_wide_pair(tmp_path):
    shapes = [(METAL2, (0, 0, 5, 0.5)), (METAL2, (0, 0.8, 5, 1.0))]
    rows = measured_ok(write_layout(tmp_path / "a.gds", shapes))
    assert rows["metal2.wide_space_um"] == "0.300"
    assert rows["metal2.wide_space_margin_um"] == "0.060"
    assert rows["metal1.wide_lines"] == "0"


@pytest.mark.parametrize("layer, name, space", [(METAL1, "metal1", "0.200"), (METAL2, "metal2", "0.220")],
                         ids=["metal1", "metal2"])
def test_two_wide_lines(tmp_path, layer, name, space):
    # Both lines are wide, the pair that a shielded check misses
    shapes = [(layer, (0, 0, 5, 0.5)), (layer, (0, 0.5 + float(space), 5, 1.0 + float(space)))]
    rows = measured_ok(write_layout(tmp_path / "a.gds", shapes))
    assert rows[f"{name}.wide_lines"] == "2"
    assert rows[f"{name}.wide_space_um"] == space
    assert rows[f"{name}.wide_space_margin_um"] == "-0.020"


@pytest.mark.parametrize("layer, name", [(METAL1, "metal1"), (METAL2, "metal2")], ids=["metal1", "metal2"])
def test_short_run_does_not_count(tmp_path, layer, name):
    # Runs of 0.8 and exactly 1 um at 0.2 um, a long run at 0.3 um below
    shapes = [(layer, (0, 0, 5, 0.5)), (layer, (0.5, 0.7, 1.3, 0.9)), (layer, (2.5, 0.7, 3.5, 0.9)),
              (layer, (0, -0.5, 5, -0.3))]
    rows = measured_ok(write_layout(tmp_path / "a.gds", shapes))
    assert rows[f"{name}.wide_space_um"] == "0.300"


def test_line_at_threshold_width_is_not_wide(tmp_path):
    shapes = [(METAL1, (0, 0, 5, 0.3)), (METAL1, (0, 0.5, 5, 0.8))]
    rows = measured_ok(write_layout(tmp_path / "a.gds", shapes))
    assert rows["metal1.wide_lines"] == "0"
    assert rows["metal1.wide_space_um"] == "none"
    assert rows["metal1.wide_space_margin_um"] == "none"


@pytest.mark.parametrize("near_above", [True, False], ids=["near_above", "near_below"])
def test_metal_picks_the_least_space(tmp_path, near_above):
    above, below = (0, 0.75, 5, 0.95), (0, -0.6, 5, -0.4)
    if not near_above:
        above, below = (0, 0.9, 5, 1.1), (0, -0.45, 5, -0.25)
    shapes = [(METAL1, below), (METAL1, (0, 0, 5, 0.5)), (METAL1, above)]
    rows = measured_ok(write_layout(tmp_path / "a.gds", shapes))
    assert rows["metal1.wide_space_um"] == "0.250"


def test_wide_line_alone_says_above_window(tmp_path):
    rows = measured_ok(write_layout(tmp_path / "a.gds", [(METAL1, (0, 0, 5, 0.5)), (METAL1, (0, 3, 5, 3.2))]))
    assert rows["metal1.wide_lines"] == "1"
    assert rows["metal1.wide_space_um"] == "above 2.200"


def test_ten_micron_tier(tmp_path):
    shapes = [(METAL3, (0, 0, 20, 12)), (METAL3, (0, 12.8, 20, 24.8))]
    rows = measured_ok(write_layout(tmp_path / "a.gds", shapes))
    assert rows["metal3.wide10_lines"] == "2"
    assert rows["metal3.wide10_space_um"] == "0.800"
    assert rows["metal3.wide10_space_margin_um"] == "0.200"
    assert rows["metal3.wide_space_um"] == "0.800"


def test_topmetal2_needs_a_long_run(tmp_path):
    long_run = [(TOPMETAL2, (0, 0, 60, 6)), (TOPMETAL2, (0, 12, 60, 18))]
    rows = measured_ok(write_layout(tmp_path / "a.gds", long_run))
    assert rows["topmetal2.wide_space_um"] == "6.000"
    assert rows["topmetal2.wide_space_margin_um"] == "1.000"

    short_run = [(TOPMETAL2, (0, 0, 40, 6)), (TOPMETAL2, (0, 12, 40, 18))]
    rows = measured_ok(write_layout(tmp_path / "b.gds", short_run))
    assert rows["topmetal2.wide_space_um"] == "above 50.000"


# Files and cells

def test_missing_file_fails(tmp_path):
    code, rows, stderr = measure(tmp_path / "absent.gds")
    assert code != 0
    assert not rows
    assert "cannot read" in stderr


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "junk.gds"
    path.write_bytes(b"not a layout\n")
    code, rows, _ = measure(path)
    assert code != 0
    assert not rows


def test_missing_cell_fails(tmp_path):
    code, rows, stderr = measure(write_layout(tmp_path / "a.gds", nplus(0, 0, 1, 1)), "NOSUCHCELL")
    assert code != 0
    assert not rows
    assert "NOSUCHCELL" in stderr


def test_layout_without_cells_fails(tmp_path):
    path = tmp_path / "a.gds"
    db.Layout().write(str(path))
    code, rows, _ = measure(path)
    assert code != 0
    assert not rows


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    layout.create_cell("ONE")
    layout.create_cell("TWO")
    path = tmp_path / "a.gds"
    layout.write(str(path))
    assert measure(path)[0] != 0
    assert measured_ok(path, "TWO")["cell"] == "TWO"


def test_empty_cell_reports_counts_of_zero(tmp_path):
    rows = measured_ok(write_layout(tmp_path / "a.gds", []))
    assert rows["lu_b.nplus_areas"] == "0"
    assert rows["lu_b.worst_um"] == "none"
    assert rows["lu_b.margin_um"] == "none"
    lines = [name for name in rows if name.endswith("_lines")]
    assert len(lines) == 11
    for name in lines:
        assert rows[name] == "0"
        assert rows[name.replace("_lines", "_space_um")] == "none"
