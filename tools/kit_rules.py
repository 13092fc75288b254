#!/usr/bin/env python3
"""Measure LU.b and the wide-metal spacing of IHP SG13G2 on one cell of a GDS file."""
import argparse
import functools
import math
import sys

import klayout.db as db

# GDS layers of the kit's layer table
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LU_B_LIMIT = 20.0
RESOLUTION = 0.1
CIRCLE_POINTS = 128

# Wide-metal tiers: row prefix, layer, width above, run above, least space
WIDE_TIERS = [
    ("metal1.wide", METAL1, 0.3, 1.0, 0.22),
    ("metal1.wide10", METAL1, 10.0, 10.0, 0.6),
] + [
    (f"metal{n}.{tier}", layer, width, run, space)
    for n, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))
    for tier, width, run, space in (("wide", 0.39, 1.0, 0.24), ("wide10", 10.0, 10.0, 0.6))
] + [
    ("topmetal2.wide", TOPMETAL2, 5.0, 50.0, 5.0),
]


class CannotMeasure(Exception):
    pass


def open_cell(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotMeasure(f"cannot read {path}: {error}") from error

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CannotMeasure(f"{path} has no cell {cell_name}")
        return layout, cell

    tops = layout.top_cells()
    if not tops:
        raise CannotMeasure(f"{path} holds no cell")
    if len(tops) > 1:
        raise CannotMeasure(f"{path} has {len(tops)} top cells, name one")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius):
    # Vertices on the circle, so growth never covers a point farther than the radius
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def lu_b(layout, cell, emit):
    dbu = layout.dbu
    activ = flat_region(layout, cell, ACTIV)
    psd = flat_region(layout, cell, PSD)
    not_pwell = flat_region(layout, cell, NWELL) + flat_region(layout, cell, PWELL_BLOCK)

    # N+ is Activ without pSD, as in the kit's deck, so a drawn nSD changes nothing
    nplus = (activ - psd - flat_region(layout, cell, NSD_BLOCK) - not_pwell).merged()
    ties = ((activ & psd) - not_pwell).merged()

    emit("lu_b.nplus_areas", nplus.count())
    emit("lu_b.ties", ties.count())
    if nplus.is_empty():
        emit("lu_b.worst_um", "none")
        emit("lu_b.margin_um", "none")
        return
    if ties.is_empty():
        raise CannotMeasure("LU.b has N+ outside an n-well but no substrate tie to measure from")

    def beyond(distance):
        return nplus - ties.minkowski_sum(circle(distance / dbu)).merged()

    # Bisection on the tie growth
    box = (nplus + ties).bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * dbu + 1.0
    if not beyond(high).is_empty():
        raise CannotMeasure("LU.b growth over the whole cell leaves N+ uncovered")
    while high - low > RESOLUTION / 2:
        middle = (low + high) / 2
        if beyond(middle).is_empty():
            high = middle
        else:
            low = middle

    emit("lu_b.resolution_um", f"{RESOLUTION:g}")
    emit("lu_b.worst_um", f"{high:.3f}")
    emit("lu_b.margin_um", f"{LU_B_LIMIT - high:.3f}")
    emit("lu_b.beyond_limit_areas", beyond(LU_B_LIMIT).count())


def wide_space(layout, cell, emit, prefix, layer, width, run, space):
    dbu = layout.dbu
    metal = flat_region(layout, cell, layer)
    candidates = metal - flat_region(layout, cell, IND) if layer == TOPMETAL2 else metal

    # Opening by half the width keeps the parts wider than the width
    half = round(width / 2 / dbu)
    wide = candidates.sized(-half).sized(half).merged()
    emit(f"{prefix}_lines", wide.count())
    if wide.is_empty():
        emit(f"{prefix}_space_um", "none")
        emit(f"{prefix}_space_margin_um", "none")
        return

    # The search stops at ten rule spaces (2 um at least). The check runs unshielded because
    # a shielded one, as in the kit's deck, lets each wide line's own metal edge hide it, and
    # so finds no pair of two wide lines.
    window = max(2.0, 10 * space)
    pairs = metal.separation_check(wide, round(window / dbu), metrics=db.Metrics.Projection,
                                   min_projection=round(run / dbu) + 1, shielded=False)
    if pairs.is_empty():
        emit(f"{prefix}_space_um", f"above {window:.3f}")
        emit(f"{prefix}_space_margin_um", f"above {window - space:.3f}")
        return

    least = min(pair.distance() for pair in pairs.each()) * dbu
    emit(f"{prefix}_space_um", f"{least:.3f}")
    emit(f"{prefix}_space_margin_um", f"{least - space:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?")
    args = parser.parse_args(argv)

    def emit(name, value):
        print(f"{name} = {value}", flush=True)

    try:
        layout, cell = open_cell(args.gds, args.cell)
    except CannotMeasure as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 1
    emit("cell", cell.name)

    # Every rule is measured even after one fails
    failed = False
    checks = [functools.partial(lu_b, layout, cell, emit)]
    checks += [functools.partial(wide_space, layout, cell, emit, *tier) for tier in WIDE_TIERS]
    for check in checks:
        try:
            check()
        except (CannotMeasure, RuntimeError) as error:
            print(f"kit_rules: {error}", file=sys.stderr, flush=True)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
