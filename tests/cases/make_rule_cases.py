# Layout rule cases

import os
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# Narrow neighbours sit at the minimum width of their layer
NARROW = {METAL1: 0.16, METAL2: 0.20, METAL3: 0.20, METAL4: 0.20, METAL5: 0.20, TOPMETAL2: 2.0}


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def draw(layout, cell, layer, left, bottom, right, top):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def line_pair(layout, cell, layer, width, space, run, x=0.0, y=0.0):
    """Draw a line of the given width with a narrow neighbour above it over a given run."""
    draw(layout, cell, layer, x, y, x + run + 4.0, y + width)
    bottom = y + width + space
    draw(layout, cell, layer, x + 2.0, bottom, x + 2.0 + run, bottom + NARROW[layer])


def write(folder, name, layout):
    path = os.path.join(folder, name + ".gds")
    layout.write(path)
    print(f"make_rule_cases: wrote {path}", file=sys.stderr)


def pair_case(folder, name, layer, width, space, run):
    layout = new_layout()
    line_pair(layout, layout.create_cell("top"), layer, width, space, run)
    write(folder, name, layout)


def wide_space_cases(folder):
    # Write Metal1 cases either side of each limit
    pair_case(folder, "m1_e_keep", METAL1, 0.31, 0.22, 2.0)
    pair_case(folder, "m1_e_break", METAL1, 0.31, 0.21, 2.0)
    pair_case(folder, "m1_e_narrow", METAL1, 0.30, 0.19, 2.0)
    pair_case(folder, "m1_e_run_keep", METAL1, 0.31, 0.21, 1.0)
    pair_case(folder, "m1_e_run_break", METAL1, 0.31, 0.21, 1.01)
    pair_case(folder, "m1_f_keep", METAL1, 10.1, 0.60, 12.0)
    pair_case(folder, "m1_f_break", METAL1, 10.1, 0.59, 12.0)
    pair_case(folder, "m1_f_narrow", METAL1, 10.0, 0.30, 12.0)
    pair_case(folder, "m1_f_run_keep", METAL1, 10.1, 0.30, 10.0)
    pair_case(folder, "m1_f_run_break", METAL1, 10.1, 0.30, 10.01)

    # Write Metal2 cases either side of each limit
    pair_case(folder, "m2_e_keep", METAL2, 0.40, 0.24, 2.0)
    pair_case(folder, "m2_e_break_023", METAL2, 0.40, 0.23, 2.0)
    pair_case(folder, "m2_e_break_020", METAL2, 0.40, 0.20, 2.0)
    pair_case(folder, "m2_e_narrow_035", METAL2, 0.35, 0.23, 2.0)
    pair_case(folder, "m2_e_narrow_039", METAL2, 0.39, 0.21, 2.0)
    pair_case(folder, "m2_e_run_050", METAL2, 0.40, 0.20, 0.5)
    pair_case(folder, "m2_e_run_100", METAL2, 0.40, 0.20, 1.0)
    pair_case(folder, "m2_f_keep", METAL2, 10.1, 0.60, 12.0)
    pair_case(folder, "m2_f_break", METAL2, 10.1, 0.59, 12.0)

    # Write one break on each upper metal
    pair_case(folder, "m3_e_break", METAL3, 0.40, 0.23, 2.0)
    pair_case(folder, "m4_e_break", METAL4, 0.40, 0.23, 2.0)
    pair_case(folder, "m5_e_break", METAL5, 0.40, 0.23, 2.0)
    pair_case(folder, "m4_f_break", METAL4, 10.1, 0.59, 12.0)

    # Write TopMetal2 cases
    pair_case(folder, "tm2_keep", TOPMETAL2, 5.1, 5.0, 60.0)
    pair_case(folder, "tm2_break", TOPMETAL2, 5.1, 4.9, 60.0)
    pair_case(folder, "tm2_narrow", TOPMETAL2, 5.0, 4.0, 60.0)
    pair_case(folder, "tm2_run_keep", TOPMETAL2, 5.1, 4.9, 50.0)
    pair_case(folder, "tm2_run_break", TOPMETAL2, 5.1, 4.9, 50.1)

    # Write two wide lines facing each other
    layout = new_layout()
    top = layout.create_cell("top")
    draw(layout, top, METAL2, 0.0, 0.0, 5.0, 0.4)
    draw(layout, top, METAL2, 1.0, 0.6, 3.0, 1.0)
    write(folder, "m2_two_wide", layout)

    # Write a notch between a wide and a narrow arm of one polygon
    layout = new_layout()
    top = layout.create_cell("top")
    draw(layout, top, METAL2, 0.0, 0.0, 5.0, 0.4)
    draw(layout, top, METAL2, 0.0, 0.6, 5.0, 0.8)
    draw(layout, top, METAL2, 0.0, 0.0, 0.3, 0.8)
    write(folder, "m2_notch", layout)

    # Write a line that is wide over 0.8 um only, beside a long neighbour at 0.22 um
    layout = new_layout()
    top = layout.create_cell("top")
    draw(layout, top, METAL2, 0.0, 0.0, 5.0, 0.2)
    draw(layout, top, METAL2, 2.0, 0.0, 2.8, 0.4)
    draw(layout, top, METAL2, 0.0, 0.62, 5.0, 0.82)
    write(folder, "m2_short_wide", layout)

    # Write a wide Metal2 line in a subcell, placed twice with a rotation
    layout = new_layout()
    top = layout.create_cell("top")
    line = layout.create_cell("line")
    draw(layout, line, METAL2, 0.0, 0.0, 6.0, 0.4)
    top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(db.DVector(0.0, 0.0))))
    top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(20.0, 0.0))))
    draw(layout, top, METAL2, 1.0, 0.6, 4.0, 0.8)
    draw(layout, top, METAL2, 20.2, 1.0, 20.4, 4.0)
    draw(layout, top, METAL2, 8.0, 0.6, 11.0, 0.8)
    write(folder, "m2_placed", layout)

    # Write exactly three breaks among cases that keep the rule
    layout = new_layout()
    top = layout.create_cell("top")
    line_pair(layout, top, METAL1, 0.31, 0.21, 2.0)
    line_pair(layout, top, METAL1, 0.31, 0.22, 2.0, y=10.0)
    line_pair(layout, top, METAL2, 0.40, 0.24, 2.0)
    line_pair(layout, top, METAL3, 0.40, 0.20, 2.0)
    line_pair(layout, top, METAL3, 0.35, 0.20, 2.0, y=10.0)
    line_pair(layout, top, METAL5, 0.40, 0.20, 0.5)
    line_pair(layout, top, TOPMETAL2, 5.1, 4.9, 60.0, y=20.0)
    line_pair(layout, top, TOPMETAL2, 5.1, 5.0, 60.0, y=40.0)
    write(folder, "wide_three", layout)

    # Write a layout without metal
    layout = new_layout()
    draw(layout, layout.create_cell("top"), ACTIV, 0.0, 0.0, 1.0, 1.0)
    write(folder, "no_metal", layout)


def strip(layout, cell, far_end, y=0.0):
    """Draw a substrate tie at x -1 to 0 and an N+ strip from x 1 to far_end."""
    draw(layout, cell, ACTIV, -1.0, y, 0.0, y + 1.0)
    draw(layout, cell, PSD, -1.2, y - 0.2, 0.2, y + 1.2)
    draw(layout, cell, ACTIV, 1.0, y, far_end, y + 1.0)


def lu_b_cases(folder):
    # Write strips whose far end lies either side of 20 um
    for name, far_end in (("lu_keep_19", 19.0), ("lu_keep_20", 20.0), ("lu_break_21", 21.0)):
        layout = new_layout()
        strip(layout, layout.create_cell("top"), far_end)
        write(folder, name, layout)

    # Write a far strip inside NWell
    layout = new_layout()
    top = layout.create_cell("top")
    strip(layout, top, 10.0)
    draw(layout, top, ACTIV, 1.0, 5.0, 40.0, 6.0)
    draw(layout, top, NWELL, 0.5, 4.0, 41.0, 7.0)
    write(folder, "lu_nwell_nplus", layout)

    # Write a strip whose only near tie is inside NWell
    layout = new_layout()
    top = layout.create_cell("top")
    strip(layout, top, 10.0)
    draw(layout, top, NWELL, -2.0, -1.0, 0.5, 2.0)
    draw(layout, top, ACTIV, 60.0, 0.0, 61.0, 1.0)
    draw(layout, top, PSD, 59.8, -0.2, 61.2, 1.2)
    write(folder, "lu_nwell_tie", layout)

    # Write N+ squares off the corner of a tie, 19.80 and 20.22 um away
    for name, offset in (("lu_diagonal_keep", 14.0), ("lu_diagonal_break", 14.3)):
        layout = new_layout()
        top = layout.create_cell("top")
        draw(layout, top, ACTIV, 0.0, 0.0, 1.0, 1.0)
        draw(layout, top, PSD, -0.2, -0.2, 1.2, 1.2)
        draw(layout, top, ACTIV, offset, offset, offset + 1.0, offset + 1.0)
        write(folder, name, layout)

    # Write exactly three far N+ strips among near ones
    layout = new_layout()
    top = layout.create_cell("top")
    strip(layout, top, 25.0)
    strip(layout, top, 15.0, y=5.0)
    strip(layout, top, 30.0, y=10.0)
    strip(layout, top, 19.5, y=15.0)
    draw(layout, top, ACTIV, -40.0, 20.0, -21.5, 21.0)
    write(folder, "lu_three", layout)

    # Write N+ without any tie
    layout = new_layout()
    top = layout.create_cell("top")
    draw(layout, top, ACTIV, 0.0, 0.0, 5.0, 1.0)
    draw(layout, top, ACTIV, 0.0, 30.0, 5.0, 31.0)
    write(folder, "lu_no_tie", layout)

    # Write ties without N+
    layout = new_layout()
    top = layout.create_cell("top")
    draw(layout, top, ACTIV, 0.0, 0.0, 1.0, 1.0)
    draw(layout, top, PSD, -0.2, -0.2, 1.2, 1.2)
    write(folder, "lu_ties_only", layout)

    # Write a layout without Activ
    layout = new_layout()
    draw(layout, layout.create_cell("top"), METAL1, 0.0, 0.0, 1.0, 1.0)
    write(folder, "no_activ", layout)


def file_cases(folder):
    # Write two top cells, one of them with a Metal2 break and a far N+ strip
    layout = new_layout()
    alpha = layout.create_cell("alpha")
    line_pair(layout, alpha, METAL2, 0.40, 0.20, 2.0)
    strip(layout, alpha, 25.0, y=10.0)
    beta = layout.create_cell("beta")
    line_pair(layout, beta, METAL2, 0.40, 0.24, 2.0)
    strip(layout, beta, 15.0, y=10.0)
    write(folder, "two_tops", layout)

    # Write a layout without cells
    write(folder, "no_cells", new_layout())

    # Write a text file under a GDS name
    path = os.path.join(folder, "garbled.gds")
    with open(path, "w") as stream:
        stream.write("This is not a layout.\n")
    print(f"make_rule_cases: wrote {path}", file=sys.stderr)

    # Write a GDS cut short
    with open(os.path.join(folder, "m2_e_keep.gds"), "rb") as stream:
        data = stream.read()
    path = os.path.join(folder, "truncated.gds")
    with open(path, "wb") as stream:
        stream.write(data[: len(data) // 2])
    print(f"make_rule_cases: wrote {path}", file=sys.stderr)


def main():
    if len(sys.argv) != 2:
        print("usage: make_rule_cases.py FOLDER", file=sys.stderr)
        sys.exit(2)
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    wide_space_cases(folder)
    lu_b_cases(folder)
    file_cases(folder)


main()
