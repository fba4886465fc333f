# LU.b substrate tie distance

import math
import sys

# Keep the bytecode of gds_input out of the source tree
sys.dont_write_bytecode = True

import klayout.db as db

from gds_input import RuleError, RuleLayout, run

ACTIV = (1, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
TIE_REACH_UM = 20.0
CIRCLE_POINTS = 256


def circle(radius):
    """Return a polygon inscribed in a circle, with vertices on both axes."""
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2 * math.pi * k / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def check(argv):
    gds = RuleLayout("lu_b", argv)

    # Read the layers
    activ = gds.region(ACTIV)
    if activ.is_empty():
        raise RuleError(f"{gds.path} has no Activ ({ACTIV[0]}/{ACTIV[1]}) in {gds.cell.name}, so LU.b can't be checked")
    nsd = gds.region(NSD)
    psd = gds.region(PSD)
    nwell = gds.region(NWELL)

    # Derive N+ and ties
    # The kit takes N+ as Activ outside pSD and nSD:block, and its PWell also excludes PWell:block
    # and the DigiSub gap. Here Activ under nSD always counts as N+ and only NWell is taken out.
    nplus = ((activ & nsd) | (activ - psd)) - nwell
    ties = (activ & psd) - nwell
    gds.progress(f"checking {nplus.count()} N+ areas against {ties.count()} substrate ties")

    # Find N+ beyond the tie reach
    # The kit passes a whole N+ polygon when any part of it is near a tie. Every part is checked
    # here instead. The circle is inscribed, so the reach is short by at most 2 nm on diagonals.
    reach = ties.minkowski_sum(circle(gds.units(TIE_REACH_UM)))
    beyond = (nplus - reach).merged()

    # Report each piece
    for polygon in beyond.each():
        box = polygon.bbox()
        gds.violation(
            f"LU.b N+ at x {gds.um(box.left):.3f} to {gds.um(box.right):.3f}, "
            f"y {gds.um(box.bottom):.3f} to {gds.um(box.top):.3f} um "
            f"is more than {TIE_REACH_UM:g} um from a substrate tie")
    print(f"lu_b_violations = {beyond.count()}")


run("lu_b", check)
