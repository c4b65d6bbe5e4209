"""Add the rhigh marker layers that Magic leaves out of its GDS."""

import sys

import klayout.db as db

GATPOLY, POLYRES = (5, 0), (128, 0)
NSD, EXTBLOCK = (7, 0), (111, 0)
# the kit's rhigh cell covers body and heads with nSD and EXTBlock, 0.18 um beyond the poly
OVERHANG_UM = 0.18


def main(path):
    layout = db.Layout()
    layout.read(path)
    grow = int(round(OVERHANG_UM / layout.dbu))
    marked = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh"):
            continue
        # the kit's own cells, read into Magic as they are, carry their markers
        if not cell.shapes(layout.layer(*EXTBLOCK)).is_empty():
            continue
        body = db.Region()
        for layer in (GATPOLY, POLYRES):
            index = layout.find_layer(*layer)
            if index is not None:
                body += db.Region(cell.shapes(index))
        if body.is_empty():
            raise SystemExit("%s: resistor cell %s has no poly" % (path, cell.name))

        # mark body, bends and heads
        cover = body.merged().sized(grow)
        for layer in (NSD, EXTBLOCK):
            cell.shapes(layout.layer(*layer)).insert(cover)
        marked += 1
    layout.write(path)
    print("%s: marked %d resistor cells" % (path, marked))


if __name__ == "__main__":
    main(sys.argv[1])
