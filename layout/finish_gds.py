"""Add the marker layers that Magic does not write to a drawn block's GDS.

Magic writes rppd without EXTBlock (111/0), which the kit's LVS needs to
recognise the resistor. Every pSD shape that touches PolyRes is copied to
EXTBlock, cell by cell, so the hierarchy is kept.

Usage: $PYTHON_EXE layout/finish_gds.py build/gds/CELL.gds [...]
"""

import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def finish(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)

    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        implant = db.Region(cell.shapes(psd))
        marker = implant.interacting(bodies)
        if marker.is_empty():
            marker = bodies
        cell.shapes(extblock).clear()
        cell.shapes(extblock).insert(marker.merged())

    layout.write(path)


if __name__ == "__main__":
    for name in sys.argv[1:]:
        finish(name)
