import sys
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db")

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import gds_fix  # noqa: E402


def write_layout(path, cells):
    """Cells by name, each with a list of pSD boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    psd = layout.layer(14, 0)
    top = layout.create_cell("top")
    for name, boxes in cells.items():
        cell = layout.create_cell(name)
        for box in boxes:
            cell.shapes(psd).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
    layout.write(str(path))


def extblock_area(path, name):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    region = db.Region(cell.begin_shapes_rec(layout.layer(111, 0)))
    return region.area() * layout.dbu ** 2


def test_extblock_copies_the_resistor_psd(tmp_path):
    path = tmp_path / "ring.gds"
    write_layout(path, {"rppd_A": [(0, 0, 1, 30), (0, 29, 1, 31)], "sg13_lv_nmos_B": [(0, 0, 2, 2)]})
    assert gds_fix.add_extblock(str(path)) == 1
    # overlapping boxes are merged, so the area is 31 um2 and not 32
    assert extblock_area(path, "rppd_A") == pytest.approx(31.0)
    assert extblock_area(path, "sg13_lv_nmos_B") == 0.0


def test_every_resistor_cell_gets_its_own(tmp_path):
    path = tmp_path / "ring.gds"
    write_layout(path, {"rppd_A": [(0, 0, 1, 10)], "rppd_B": [(0, 0, 2, 4)]})
    assert gds_fix.add_extblock(str(path)) == 2
    assert extblock_area(path, "rppd_A") == pytest.approx(10.0)
    assert extblock_area(path, "rppd_B") == pytest.approx(8.0)


def test_resistor_without_psd_fails(tmp_path):
    path = tmp_path / "ring.gds"
    write_layout(path, {"rppd_A": []})
    with pytest.raises(SystemExit, match="no pSD"):
        gds_fix.add_extblock(str(path))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(RuntimeError):
        gds_fix.add_extblock(str(tmp_path / "absent.gds"))

