"""Add the EXTBlock layer that Magic leaves out of its rppd cells."""
import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)
    fixed = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        region = db.Region(cell.begin_shapes_rec(psd))
        region.merge()
        if region.is_empty():
            raise SystemExit(f"{cell.name}: no pSD to copy into EXTBlock")
        cell.shapes(extblock).insert(region)
        fixed += 1
    layout.write(path)
    return fixed


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: gds_fix.py LAYOUT.gds")
    print(f"EXTBlock added to {add_extblock(sys.argv[1])} rppd cells")
