#!/usr/bin/env python3
# Layers and derived regions follow the kit's KLayout deck. N+ area is Activ not covered by
# pSD or nSD:block, a substrate tie is Activ under pSD, and both count only where they lie in
# the substrate (outside NWell and PWell:block). The deck flags an N+ area under LU.b only
# when no part of it comes within 20 um of a tie. We flag it when any part lies farther.

import math
import os
import sys

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)

# WIDE SPACING
# name, layer, wider than, run above, space (um)
WIDE_RULES = [
    ("M1.e", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.6),
]
for number, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))):
    WIDE_RULES.append((f"M{number}.e", layer, 0.39, 1.0, 0.24))
    WIDE_RULES.append((f"M{number}.f", layer, 10.0, 10.0, 0.6))
WIDE_RULES.append(("TM2.bR", (134, 0), 5.0, 50.0, 5.0))

LU_B_REACH = 20.0
CIRCLE_POINTS = 64


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise SystemExit(f"rules: cannot read {path}: {error}")
    tops = list(layout.top_cells())
    if len(tops) > 1:
        stem = os.path.splitext(os.path.basename(path))[0]
        tops = [top for top in tops if top.name == stem]
    if len(tops) != 1:
        raise SystemExit(f"rules: {path} has no single top cell")
    if tops[0].bbox().empty():
        raise SystemExit(f"rules: {path} holds no drawn cell")
    return layout, tops


def region(layout, tops, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    shapes = db.Region()
    if index is None:
        return shapes
    for top in tops:
        shapes.insert(top.begin_shapes_rec(index))
    return shapes.merged()


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def lu_b(layout, tops):
    dbu = layout.dbu
    extent = db.Region()
    for top in tops:
        extent.insert(top.bbox())
    substrate = extent - region(layout, tops, NWELL) - region(layout, tops, PWELL_BLOCK)

    activ = region(layout, tops, ACTIV)
    psd = region(layout, tops, PSD)
    n_plus = (activ - psd - region(layout, tops, NSD_BLOCK)) & substrate
    ties = (activ & psd) & substrate

    # The 64-gon lies inside the true circle, so a diagonal distance may be read up to 25 nm
    # long. That errs towards a violation.
    reach = ties.minkowski_sum(circle(LU_B_REACH / dbu)) if not ties.is_empty() else db.Region()
    far = n_plus - reach
    flagged = n_plus.interacting(far)
    return [polygon.bbox() for polygon in flagged.each()], dbu


def wide_space(layout, tops):
    dbu = layout.dbu
    markers = []
    by_layer = {}
    for name, layer, width, run, space in WIDE_RULES:
        metal = region(layout, tops, layer)
        if layer == (134, 0):
            metal -= region(layout, tops, IND)
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        # Shielding is off. With it, the wide part's edges shield two wide lines from each
        # other wherever they coincide with the metal's own, and the gap goes unreported.
        pairs = metal.separation_check(wide, round(space / dbu), shielded=False,
                                       min_projection=round(run / dbu) + 1)
        by_layer.setdefault(layer, db.Region()).insert(pairs.polygons())
    for layer, found in by_layer.items():
        markers.extend(polygon.bbox() for polygon in found.merged().each())
    return markers, dbu


def where(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"


def main(paths):
    if not paths:
        raise SystemExit("usage: rules.py LAYOUT.gds ...")
    lu_total = 0
    wide_total = 0
    for path in paths:
        layout, tops = load(path)
        found, dbu = lu_b(layout, tops)
        for box in found:
            print(f"LU.b: N+ area at {where(box, dbu)} in {path}", file=sys.stderr)
        lu_total += len(found)
        found, dbu = wide_space(layout, tops)
        for box in found:
            print(f"wide spacing: {where(box, dbu)} in {path}", file=sys.stderr)
        wide_total += len(found)
    print(f"lu_b_violations = {lu_total}")
    print(f"wide_space_violations = {wide_total}")


if __name__ == "__main__":
    main(sys.argv[1:])
