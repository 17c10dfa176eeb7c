#!/usr/bin/env python3
# =============================================================================
# extblock.py                       EXTBlock over rppd bodies in Magic's GDS
# =============================================================================

import sys

import klayout.db as db

# GDS layers from the kit's KLayout layer properties
GATPOLY  = (5, 0)
POLYRES  = (128, 0)
EXTBLOCK = (111, 0)

# Rppd.d: EXTBlock encloses the resistor's GatPoly by 0.18 um; gaps narrower
# than EXTB.b (0.31 um) between units are closed
ENCLOSURE = 0.18
CLOSE     = 0.16


def main(arguments):
    if len(arguments) != 1:
        print("usage: extblock.py LAYOUT.gds", file=sys.stderr)
        return 2
    path = arguments[0]
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        print(f"extblock: cannot read {path}: {error}", file=sys.stderr)
        return 2

    gatpoly  = layout.find_layer(*GATPOLY)
    polyres  = layout.find_layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    if gatpoly is None or polyres is None:
        print(f"extblock: no rppd in {path}", file=sys.stderr)
        return 1

    grow  = round((ENCLOSURE + CLOSE) / layout.dbu)
    shrink = round(CLOSE / layout.dbu)
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        poly = db.Region(cell.shapes(gatpoly)).interacting(bodies)
        block = (poly + bodies).merged().sized(grow).sized(-shrink)
        cell.shapes(extblock).insert(block)
        count += 1

    layout.write(path)
    print(f"extblock: EXTBlock added in {count} cell(s) of {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
