# GDS fix-ups after Magic

import argparse
import os
import sys

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
RHIGH_GROWTH_UM = 0.18
GDS_HEADER = b"\x00\x06\x00\x02"


class FixError(Exception):
    pass


def progress(text):
    print(f"fix_gds: {text}", file=sys.stderr, flush=True)


def read_layout(path):
    if not os.path.isfile(path):
        raise FixError(f"{path} is missing")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise FixError(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise FixError(f"{path} is garbled: {error}")
    return layout


def cell_region(layout, cell, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


def mend_rhigh(layout):
    """Add nSD and EXTBlock over every rhigh cell, returning the number of cells changed."""
    growth = round(RHIGH_GROWTH_UM / layout.dbu)
    changed = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh"):
            continue

        # Grow the whole resistor
        # GatPoly holds only the contact ends, so PolyRes is merged in to keep the body under the marker.
        body = (cell_region(layout, cell, GATPOLY) + cell_region(layout, cell, POLYRES)).merged()
        if body.is_empty():
            raise FixError(f"{cell.name} has neither GatPoly nor PolyRes")
        grown = body.sized(growth)

        # Add what each layer lacks
        added = []
        for name, layer in (("nSD", NSD), ("EXTBlock", EXTBLOCK)):
            missing = grown - cell_region(layout, cell, layer)
            if missing.is_empty():
                continue
            cell.shapes(layout.layer(*layer)).insert(missing)
            added.append(name)
        if added:
            changed += 1
            progress(f"{cell.name}: added {' and '.join(added)}")
        else:
            progress(f"{cell.name}: already mended")
    return changed


def main(argv):
    parser = argparse.ArgumentParser(prog="fix_gds", description="Mend a GDS written by Magic for the IHP decks.")
    parser.add_argument("gds")
    parser.add_argument("-o", "--output", help="file to write (default: the input, in place)")
    arguments = parser.parse_args(argv)
    output = arguments.output or arguments.gds

    progress(f"reading {arguments.gds}")
    layout = read_layout(arguments.gds)
    changed = mend_rhigh(layout)

    # Leave an untouched file byte for byte as Magic wrote it
    if changed == 0:
        progress("nothing to add")
        if output != arguments.gds:
            with open(arguments.gds, "rb") as source, open(output, "wb") as target:
                target.write(source.read())
        return
    layout.write(output)
    progress(f"wrote {output}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FixError as error:
        progress(str(error))
        sys.exit(1)
