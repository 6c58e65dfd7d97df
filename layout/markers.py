"""Adds the marker layers that Magic leaves out of its GDS on IHP SG13G2 (the kit's notes):
EXTBlock (111/0) over every rppd and rhigh body, and nSD (7/0) over every rhigh body. A body is
the SalBlock (28/0) of a subcell that Magic's resistor generator drew (named rppd_* or rhigh_*).

    $PYTHON_EXE layout/markers.py IN.gds OUT.gds

Fails when a resistor subcell has no SalBlock, so that a body is never left unmarked."""

import sys

import klayout.db as db

SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)


def mark(path_in, path_out):
    layout = db.Layout()
    layout.read(path_in)
    sal = layout.layer(*SALBLOCK)
    ext = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)
    marked = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        body = db.Region(cell.shapes(sal))
        if body.is_empty():
            raise SystemExit(f"markers: resistor cell {cell.name} has no SalBlock to mark")
        cell.shapes(ext).insert(body)
        if kind == "rhigh":
            cell.shapes(nsd).insert(body)
        marked += 1
    layout.write(path_out)
    print(f"markers: {marked} resistor cells marked in {path_out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: markers.py IN.gds OUT.gds")
    mark(sys.argv[1], sys.argv[2])
