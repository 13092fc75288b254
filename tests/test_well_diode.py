import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from well_diode import follow, well_of_net  # noqa: E402


def draw(path, label="VBP", tie=True, second_well=False):
    """A 20 by 10 um well tied through an ntap, contact and Metal1 to a Metal3 label."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blk")

    def box(layer, x0, y0, x1, y1):
        top.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    box((31, 0), 0, 0, 20, 10)
    if tie:
        box((1, 0), 1, 1, 3, 3)
        box((6, 0), 1.8, 1.8, 2.0, 2.0)
    box((8, 0), 1, 1, 3, 3)
    box((19, 0), 1.8, 1.8, 2.0, 2.0)
    box((10, 0), 1, 1, 3, 3)
    box((29, 0), 1.8, 1.8, 2.0, 2.0)
    box((30, 0), 1, 1, 3, 3)
    top.shapes(layout.layer(30, 25)).insert(db.DText(label, db.DTrans(db.DVector(2, 2))))
    if second_well:
        box((31, 0), 30, 0, 35, 5)
        box((1, 0), 31, 1, 33, 3)
        box((14, 0), 31, 1, 33, 3)
    layout.write(str(path))
    return str(path)


def test_area_and_edge_of_the_labelled_well(tmp_path):
    area, perimeter, count = well_of_net(draw(tmp_path / "a.gds"), "VBP")
    assert area == pytest.approx(200e-12)
    assert perimeter == pytest.approx(60e-6)
    assert count == 1


def test_a_p_diffusion_in_another_well_does_not_join(tmp_path):
    area, _, count = well_of_net(draw(tmp_path / "b.gds", second_well=True), "VBP")
    assert area == pytest.approx(200e-12) and count == 1


def test_an_untied_net_or_a_missing_label_fails(tmp_path):
    with pytest.raises(ValueError, match="reaches no n-well"):
        well_of_net(draw(tmp_path / "c.gds", tie=False), "VBP")
    with pytest.raises(ValueError, match="0 nets labelled VBP"):
        well_of_net(draw(tmp_path / "d.gds", label="VS"), "VBP")


LINE = "Cx VBP 0 1f\nXDwell_VBP VBP 0 ddnwpsub ab={ab} pb={pb}\n"


def test_a_line_that_follows_the_drawing_passes_and_one_that_does_not_fails():
    assert follow(LINE.format(ab="2.01e-10", pb="6e-05"), "VBP", 2e-10, 6e-5) == LINE.format(ab="2.01e-10", pb="6e-05")
    with pytest.raises(ValueError, match="area is 4e-10"):
        follow(LINE.format(ab="4e-10", pb="6e-05"), "VBP", 2e-10, 6e-5)
    with pytest.raises(ValueError, match="edge is 3e-05"):
        follow(LINE.format(ab="2e-10", pb="3e-05"), "VBP", 2e-10, 6e-5)
    with pytest.raises(ValueError, match="not a number"):
        follow(LINE.format(ab="2e-10", pb="60u"), "VBP", 2e-10, 6e-5)


def test_write_sets_the_line_and_a_missing_or_doubled_line_fails():
    written = follow(LINE.format(ab="1", pb="1"), "VBP", 2e-10, 6e-5, write=True)
    assert "XDwell_VBP VBP 0 ddnwpsub ab=2e-10 pb=6e-05" in written
    with pytest.raises(ValueError, match="0 XDwell_VBP lines"):
        follow("Cx VBP 0 1f\n", "VBP", 2e-10, 6e-5)
    with pytest.raises(ValueError, match="2 XDwell_VBP lines"):
        follow(LINE.format(ab="1", pb="1") * 2, "VBP", 2e-10, 6e-5)
