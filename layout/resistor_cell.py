"""The kit's own rhigh cell for a long bent resistor, written to GDS for Magic to read."""

import os
import sys

import klayout.db as db


def kit_library():
    base = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
    sys.path.insert(0, os.path.join(base, "pycell4klayout-api", "source", "python"))
    sys.path.insert(0, base)
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    return db.Library.library_by_name("SG13_dev")


def main(name, width, length, bends, folder):
    kit_library()
    layout = db.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell("rhigh", "SG13_dev", {"w": width, "l": length, "b": bends})
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    gds = os.path.join(folder, name + ".gds")
    layout.write(gds)

    # tell the layout script where the two Metal1 pins and the box lie, in um
    pins = db.Region(top.begin_shapes_rec(layout.layer(8, 2))).merged()
    centres = sorted((box.center().x * layout.dbu, box.center().y * layout.dbu)
                     for box in (polygon.bbox() for polygon in pins.each()))
    if len(centres) != 2:
        raise SystemExit("%s: %d pins on the resistor, not 2" % (gds, len(centres)))
    box = top.dbbox()
    with open(os.path.join(folder, name + ".tcl"), "w") as script:
        script.write("set cell_box(%s) {%.3f %.3f %.3f %.3f}\n" % (name, box.left, box.bottom, box.right, box.top))
        script.write("set cell_pins(%s) {%.3f %.3f %.3f %.3f}\n" % (name, *centres[0], *centres[1]))
    print("%s: rhigh w=%s l=%s b=%s, box %s, pins %s" % (gds, width, length, bends, box, centres))


if __name__ == "__main__":
    main(*sys.argv[1:6])
