# Run as: klayout -b -r layout/rules.py -rd gds=FILE   (or python3 layout/rules.py FILE)
import math
import os
import sys

import klayout.db as db

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {
    "M1": (8, 0),
    "M2": (10, 0),
    "M3": (30, 0),
    "M4": (50, 0),
    "M5": (67, 0),
    "TM2": (134, 0),
}

# WIDE-LINE SPACING
# (rule, metal, width above, parallel run above, least space), um
WIDE_RULES = [("M1.e", "M1", 0.3, 1.0, 0.22), ("M1.f", "M1", 10.0, 10.0, 0.6)]
for name in ("M2", "M3", "M4", "M5"):
    WIDE_RULES += [(name + ".e", name, 0.39, 1.0, 0.24), (name + ".f", name, 10.0, 10.0, 0.6)]
WIDE_RULES += [("TM2.bR", "TM2", 5.0, 50.0, 5.0)]

LATCHUP_REACH = 20.0


def flat(layout, layer):
    index = layout.find_layer(*layer)
    region = db.Region()
    if index is None:
        return region
    for top in layout.top_cells():
        region.insert(top.begin_shapes_rec(index))
    return region.merged()


def disc(radius_dbu, points=64):
    # Circumscribed polygon, so a corner of the tie's reach is never short of the true radius
    # by more than the grid; a few nm of leniency against the 20 um rule.
    outer = radius_dbu / math.cos(math.pi / points)
    return db.Polygon([db.Point(round(outer * math.cos(2 * math.pi * k / points)),
                                round(outer * math.sin(2 * math.pi * k / points)))
                       for k in range(points)])


def latchup(layout, seen):
    um = 1.0 / layout.dbu
    activ = flat(layout, ACTIV)
    nwell = flat(layout, NWELL)
    psd = flat(layout, PSD)
    cont = flat(layout, CONT)

    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    seen["N+ areas"] = nplus.count()
    seen["substrate ties"] = ties.count()
    if nplus.is_empty():
        return db.Region()
    if ties.is_empty():
        return nplus

    # reach of every tie, as the union of each tie grown by a disc
    reach = db.Region()
    circle = disc(LATCHUP_REACH * um)
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(circle, False))
    return (nplus - reach.merged()).merged()


def wide_space(layout, metal, width, run, space, seen):
    um = 1.0 / layout.dbu
    lines = flat(layout, METAL[metal])
    seen["%s wider than %g" % (metal, width)] = 0
    if lines.is_empty():
        return db.EdgePairs()

    # parts wider than the width: an opening by half of it, one grid step more
    half = int(round(width * um / 2)) + 1
    wide = lines.sized(-half).sized(half) & lines
    seen["%s wider than %g" % (metal, width)] = wide.count()
    if wide.is_empty():
        return db.EdgePairs()
    # each facing pair is found from both lines when both are wide: count merged markers
    pairs = lines.separation_check(wide, int(round(space * um)), False, db.Region.Euclidian,
                                   None, int(round(run * um)) + 1, None)
    return pairs.polygons().merged()


def check(path):
    layout = db.Layout()
    layout.read(path)
    if not layout.top_cells():
        raise ValueError("no top cell")

    seen = {}
    counts = {"LU.b": latchup(layout, seen).count()}
    for rule, metal, width, run, space in WIDE_RULES:
        counts[rule] = wide_space(layout, metal, width, run, space, seen).count()
    return counts, seen


def main(path):
    if not path or not os.path.isfile(path):
        print("rules: no such file: %s" % path)
        return 2
    try:
        counts, seen = check(path)
    except Exception as error:
        print("rules: cannot read %s: %s" % (path, error))
        return 2

    print("rules: %s" % path)
    # what the rules looked at, so that a clean result on an empty layer shows as such
    print("checked: " + ", ".join("%s %d" % item for item in seen.items()))
    for rule, count in counts.items():
        print("%-7s = %d" % (rule, count))
    total = sum(counts.values())
    print("rules: %d violations" % total if total else "rules: clean")
    return 1 if total else 0


if __name__ == "__main__":
    if "gds" in globals():
        sys.exit(main(gds))
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else ""))
