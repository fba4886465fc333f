# GDS cases for the layout script tests

import os
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD = (7, 0)
METAL1 = (8, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)


def draw(layout, cell, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def write(folder, name, layout):
    path = os.path.join(folder, name + ".gds")
    layout.write(path)
    print(f"layout_cases: wrote {path}", file=sys.stderr)


def write_cases(folder):
    # Write a block with one rhigh placed twice
    # Magic draws the contact ends on GatPoly and the body on PolyRes only.
    layout = new_layout()
    top = layout.create_cell("block")
    resistor = layout.create_cell("rhigh_A1B2C3")
    draw(layout, resistor, GATPOLY, 0.0, 0.0, 0.5, 0.36)
    draw(layout, resistor, GATPOLY, 0.0, 20.36, 0.5, 20.72)
    draw(layout, resistor, POLYRES, 0.0, 0.36, 0.5, 20.36)
    top.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans(0.0, 0.0)))
    top.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans(5.0, 0.0)))
    draw(layout, top, GATPOLY, 10.0, 0.0, 10.13, 1.0)
    write(folder, "with_rhigh", layout)

    # Write a block without rhigh
    layout = new_layout()
    top = layout.create_cell("block")
    device = layout.create_cell("sg13_lv_nmos_D5DPAZ")
    draw(layout, device, ACTIV, -0.435, -0.21, 0.435, -0.06)
    draw(layout, device, GATPOLY, -0.065, -0.39, 0.065, 0.085)
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(0.0, 0.0)))
    write(folder, "without_rhigh", layout)

    # Write a block with an N+ area beside its substrate tie and one Metal1 line
    layout = new_layout()
    top = layout.create_cell("tied")
    draw(layout, top, ACTIV, 0.0, 0.0, 1.0, 0.3)
    draw(layout, top, ACTIV, 0.0, 1.0, 1.0, 1.3)
    draw(layout, top, PSD, -0.1, 0.9, 1.1, 1.4)
    draw(layout, top, METAL1, 0.0, 2.0, 5.0, 2.16)
    write(folder, "tied", layout)

    # Write a text file under a GDS name
    with open(os.path.join(folder, "garbled.gds"), "w") as stream:
        stream.write("not a layout\n")


def report(path):
    """Print the merged nSD and EXTBlock of every cell, one line per polygon."""
    layout = db.Layout()
    layout.read(path)
    for cell in sorted(layout.each_cell(), key=lambda cell: cell.name):
        for name, layer in (("nSD", NSD), ("EXTBlock", EXTBLOCK)):
            index = layout.find_layer(db.LayerInfo(*layer))
            if index is None:
                continue
            for polygon in db.Region(cell.shapes(index)).merged().each():
                box = polygon.bbox().to_dtype(layout.dbu)
                area = polygon.area() * layout.dbu ** 2
                print(f"{cell.name} {name} {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} {area:.4f}")


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in ("write", "report"):
        sys.exit("usage: layout_cases.py write FOLDER | report GDS")
    if sys.argv[1] == "write":
        write_cases(sys.argv[2])
    else:
        report(sys.argv[2])
