# Wide-line spacing

import sys

# Keep the bytecode of gds_input out of the source tree
sys.dont_write_bytecode = True

import klayout.db as db

from gds_input import RuleError, RuleLayout, run

# Rules are (rule, space, width, run) in um. A line counts as wide when it is wider than the width,
# and a run counts when it is longer than the run, as in the kit decks. Unlike the kit, TM2.bR also
# covers TopMetal2 under the inductor marker.
LAYERS = [
    ("Metal1", (8, 0), [("M1.e", 0.22, 0.30, 1.0), ("M1.f", 0.60, 10.0, 10.0)]),
    ("Metal2", (10, 0), [("M2.e", 0.24, 0.39, 1.0), ("M2.f", 0.60, 10.0, 10.0)]),
    ("Metal3", (30, 0), [("M3.e", 0.24, 0.39, 1.0), ("M3.f", 0.60, 10.0, 10.0)]),
    ("Metal4", (50, 0), [("M4.e", 0.24, 0.39, 1.0), ("M4.f", 0.60, 10.0, 10.0)]),
    ("Metal5", (67, 0), [("M5.e", 0.24, 0.39, 1.0), ("M5.f", 0.60, 10.0, 10.0)]),
    ("TopMetal2", (134, 0), [("TM2.bR", 5.0, 5.0, 50.0)]),
]


def run_length(pair):
    """Return the length of the second edge projected onto the first."""
    first = pair.first
    length = first.length()
    if length == 0:
        return 0
    dx = (first.p2.x - first.p1.x) / length
    dy = (first.p2.y - first.p1.y) / length
    ends = [(point.x - first.p1.x) * dx + (point.y - first.p1.y) * dy for point in (pair.second.p1, pair.second.p2)]
    return max(0.0, min(max(ends), length) - max(min(ends), 0.0))


def wide_pairs(metal, space, width, run):
    """Return the edge pairs closer than space beside lines wider than width over a run longer than run."""
    half = width // 2
    wide = metal.sized(-half).sized(half)
    rest = metal - wide

    # Check wide lines against the rest of the layer, without the wide lines themselves
    # The wide part overlaps its own polygon, which would shield every neighbour in one
    # separation check against the whole layer. Zero distances are the cut between the two.
    pairs = wide.separation_check(
        rest, space, False, db.Metrics.Euclidian, None, run + 1, None, True,
        db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
        db.Region.IgnoreProperties, db.ZeroDistanceMode.NeverIncludeZeroDistance)

    # Check wide lines against each other
    pairs += wide.space_check(space, False, db.Metrics.Euclidian, None, run + 1, None, True)
    return pairs


def check(argv):
    gds = RuleLayout("wide_space", argv)
    total = 0
    checked = 0

    for name, layer, rules in LAYERS:
        metal = gds.region(layer)
        if metal.is_empty():
            gds.progress(f"{name} ({layer[0]}/{layer[1]}) has no shapes")
            continue
        checked += 1
        gds.progress(f"checking {name} ({', '.join(rule[0] for rule in rules)})")

        for rule, space_um, width_um, run_um in rules:
            width = gds.units(width_um)
            if width % 2:
                raise RuleError(f"the database unit {gds.dbu:g} um can't halve the {rule} width {width_um:g} um")
            pairs = wide_pairs(metal, gds.units(space_um), width, gds.units(run_um))

            # Merge the markers so that a gap seen from both sides counts once
            markers = pairs.polygons().merged()
            for marker in markers.each():
                box = marker.bbox()
                inside = [pair for pair in pairs.each() if pair.bbox().inside(box)]
                distance = min(pair.distance() for pair in inside)
                length = max(run_length(pair) for pair in inside)
                center = box.center()
                gds.violation(
                    f"{rule} {name} space {gds.um(distance):.3f} um < {space_um:g} um beside a line wider than "
                    f"{width_um:g} um, run {gds.um(length):.3f} um, at ({gds.um(center.x):.3f}, {gds.um(center.y):.3f}) um")
            total += markers.count()

    if checked == 0:
        names = ", ".join(f"{name} {layer[0]}/{layer[1]}" for name, layer, rules in LAYERS)
        raise RuleError(f"{gds.path} has none of the checked metals ({names}) in {gds.cell.name}")
    print(f"wide_space_violations = {total}")


run("wide_space", check)
