#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-metal spacing of a GDS, measured with klayout.db."""

import argparse
import math
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)

TIE_REACH = 20.0
CIRCLE_POINTS = 64
RESOLUTION = 0.005

# name, layer, line wider than (um), parallel run above (um), least space (um)
SPACING_RULES = [
    ("m1_e", (8, 0), 0.3, 1.0, 0.22),
    ("m1_f", (8, 0), 10.0, 10.0, 0.6),
] + [
    (f"m{n}_{kind}", layer, width, run, space)
    for n, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))
    for kind, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))
] + [
    ("tm2_br", (134, 0), 5.0, 50.0, 5.0),
]

# layers without which the cell can't hold a device or a tie, so the rules can't be judged
REQUIRED = {"Activ": ACTIV, "pSD": PSD, "Metal1": (8, 0)}


class RuleError(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"can't read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def grown(ties, distance, dbu):
    # The circle is inscribed, so the distance found is never short of the true one.
    radius = distance / dbu
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return ties.minkowski_sum(db.Polygon(points))


def latch_up(layout, top):
    """Farthest point of N+ outside an n-well from the nearest substrate tie, and the N+ areas past TIE_REACH."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = activ - psd - region(layout, top, NSD_BLOCK) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return 0.0, 0
    if ties.is_empty():
        return math.inf, nplus.count()

    dbu = layout.dbu
    outside = nplus - grown(ties, TIE_REACH, dbu)
    violations = nplus.interacting(outside).count()
    box = nplus.bbox() + ties.bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * dbu
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if (nplus - grown(ties, middle, dbu)).is_empty():
            high = middle
        else:
            low = middle
    return high, violations


def wide_spacing(layout, top, layer, width, run, space):
    """Spaces under the rule beside lines wider than width over a parallel run above run: count and least space."""
    metal = region(layout, top, layer)
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0, None
    # Without shielding, since the wide line's own metal would hide its neighbour. Each gap
    # is then found from both sides, so the pairs are merged into one area per gap.
    pairs = metal.separation_check(wide, round(space / layout.dbu), False, db.Metrics.Projection, None,
                                   round(run / layout.dbu) + 1, None, False)
    if pairs.is_empty():
        return 0, None
    gaps = pairs.polygons().merged().count()
    return gaps, min(pair.distance() for pair in pairs.each()) * layout.dbu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds)
        missing = [name for name, layer in REQUIRED.items() if region(layout, top, layer).is_empty()]
        if missing:
            raise RuleError(f"{args.gds} has no {', '.join(missing)}")
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    failed = False
    farthest, violations = latch_up(layout, top)
    print(f"lu_b_farthest_um = {farthest:.3f}")
    print(f"lu_b_violations = {violations}")
    failed |= violations > 0

    for name, layer, width, run, space in SPACING_RULES:
        count, worst = wide_spacing(layout, top, layer, width, run, space)
        print(f"{name}_violations = {count}")
        if count:
            print(f"{name}_worst_um = {worst:.3f}")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
