#!/usr/bin/env python3
# =============================================================================
# kit_rules.py                      Latch-up and wide-metal spacing measures
# =============================================================================

import math
import sys

import klayout.db as db

# GDS layer numbers from the kit's "EDI Stream layer mapping table for SG13"
# (metals) and its KLayout layer properties (front-end layers)
ACTIV       = (1, 0)
PSD         = (14, 0)
NSD_BLOCK   = (7, 21)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
METAL3      = (30, 0)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL2   = (134, 0)

LU_B_LIMIT_UM = 20.0

# rule, layer name, layer, line width above, parallel run above, space (um)
WIDE_SPACING = [
    ("M1.e",   "metal1",    METAL1,    0.30,  1.0, 0.22),
    ("M1.f",   "metal1",    METAL1,    10.0, 10.0, 0.60),
    ("M2.e",   "metal2",    METAL2,    0.39,  1.0, 0.24),
    ("M2.f",   "metal2",    METAL2,    10.0, 10.0, 0.60),
    ("M3.e",   "metal3",    METAL3,    0.39,  1.0, 0.24),
    ("M3.f",   "metal3",    METAL3,    10.0, 10.0, 0.60),
    ("M4.e",   "metal4",    METAL4,    0.39,  1.0, 0.24),
    ("M4.f",   "metal4",    METAL4,    10.0, 10.0, 0.60),
    ("M5.e",   "metal5",    METAL5,    0.39,  1.0, 0.24),
    ("M5.f",   "metal5",    METAL5,    10.0, 10.0, 0.60),
    ("TM2.bR", "topmetal2", TOPMETAL2, 5.0,  50.0, 5.00),
]

# polygon standing in for a circle when tie areas are grown
CIRCLE_POINTS = 64


class LayoutError(Exception):
    pass


# -----------------------------------------------------------------------------
# Layout access
# -----------------------------------------------------------------------------

def read_layout(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"cannot read {path}: {error}")
    top = layout.cell(top_name)
    if top is None:
        raise LayoutError(f"no cell {top_name} in {path}")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def to_um(layout, value):
    return value * layout.dbu


# -----------------------------------------------------------------------------
# LU.b: N+ active in the substrate within reach of a substrate tie
# -----------------------------------------------------------------------------

def grown(ties, distance):
    """Tie area grown by a distance, with an inscribed polygon for the circle."""
    if distance <= 0:
        return ties.dup()
    points = [db.Point(round(distance * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(distance * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    circle = db.Polygon(points)
    result = db.Region()
    for polygon in ties.each():
        result.insert(polygon.minkowski_sum(circle, True))
    result.merge()
    return result


def uncovered(areas, ties, distance):
    return areas - grown(ties, distance)


def check_latchup(layout, top):
    activ = region(layout, top, ACTIV)
    off_substrate = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
    n_active = (activ - region(layout, top, PSD) - region(layout, top, NSD_BLOCK)) - off_substrate
    ties = (activ & region(layout, top, PSD)) - off_substrate

    if n_active.is_empty():
        print("LU.b: no N+ active outside an n-well")
        return True
    if ties.is_empty():
        print("LU.b: N+ active outside an n-well, and no substrate tie")
        print("lu_b_tie_count = 0")
        return False

    limit = round(LU_B_LIMIT_UM / layout.dbu)
    step = round(0.005 / layout.dbu)
    if uncovered(n_active, ties, limit).is_empty():
        low, high = 0, limit
    else:
        low = limit
        box = n_active.bbox() + ties.bbox()
        high = box.width() + box.height()

    # smallest growth of the ties that covers every N+ area
    while high - low > step:
        middle = (low + high) // 2
        if uncovered(n_active, ties, middle).is_empty():
            high = middle
        else:
            low = middle

    distance_um = to_um(layout, high)
    print(f"lu_b_distance_um = {distance_um:.3f}")
    if distance_um <= LU_B_LIMIT_UM:
        return True
    for polygon in uncovered(n_active, ties, limit).each():
        box = polygon.bbox()
        print(f"LU.b: N+ active at ({to_um(layout, box.left):.2f}, {to_um(layout, box.bottom):.2f}) "
              f"to ({to_um(layout, box.right):.2f}, {to_um(layout, box.top):.2f}) "
              f"is more than {LU_B_LIMIT_UM:g} um from a substrate tie")
    return False


# -----------------------------------------------------------------------------
# Wide-metal spacing
# -----------------------------------------------------------------------------

def check_wide_spacing(layout, top, rule, name, layer, width_um, run_um, space_um):
    metal = region(layout, top, layer)
    half = round(width_um / 2 / layout.dbu)

    # parts of a line wider than the width; a line of exactly the width vanishes
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return True

    # search to twice the space, so a passing layout still reports its figure
    pairs = metal.separation_check(wide, round(2 * space_um / layout.dbu),
                                   whole_edges=False, metrics=db.Metrics.Euclidian,
                                   min_projection=round(run_um / layout.dbu) + 1)
    if pairs.is_empty():
        print(f"{rule}: no space under {2 * space_um:g} um beside a {name} line wider than {width_um:g} um")
        return True

    closest = min(pairs.each(), key=lambda pair: pair.distance())
    found_um = to_um(layout, closest.distance())
    figure = f"{name}_{rule.split('.')[1].lower()}_space_um"
    print(f"{figure} = {found_um:.3f}")
    if found_um >= space_um - layout.dbu / 2:
        return True
    for pair in pairs.each():
        if to_um(layout, pair.distance()) < space_um:
            box = pair.bbox()
            print(f"{rule}: space {to_um(layout, pair.distance()):.3f} um beside a line wider than "
                  f"{width_um:g} um at ({to_um(layout, box.left):.2f}, {to_um(layout, box.bottom):.2f}), "
                  f"rule {space_um:g} um")
    return False


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 2:
        print("usage: kit_rules.py LAYOUT.gds TOP_CELL", file=sys.stderr)
        return 2
    path, top_name = arguments
    try:
        layout, top = read_layout(path, top_name)
    except LayoutError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2

    passed = check_latchup(layout, top)
    for rule in WIDE_SPACING:
        passed = check_wide_spacing(layout, top, *rule) and passed

    print("kit_rules: pass" if passed else "kit_rules: FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
