#!/usr/bin/env python3
"""Adds to Magic's GDS of tia10 the layers that Magic leaves out.

    finish_gds.py build/tia10/magic/tia10.gds build/tia10.gds
"""
import os
import sys
from pathlib import Path

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# the kit's rppd cells: GatPoly enclosed by 0.18 um (Rppd.d); gaps under
# 0.31 um between neighbours closed (EXTB.b)
ENCLOSURE = 0.18
GAP = 0.31


class FinishError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FinishError(f"{path} is not a file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise FinishError(f"{path} is not a readable GDS file ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise FinishError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def add_extblock(layout, cell):
    """Magic writes rppd without EXTBlock, so the kit's decks see no resistor."""
    bodies = db.Region(cell.begin_shapes_rec(layout.layer(*POLYRES)))
    if bodies.is_empty():
        return 0
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*GATPOLY)))
    close = round(GAP / 2 / layout.dbu)
    block = (poly.interacting(bodies) + bodies).merged().sized(round(ENCLOSURE / layout.dbu))
    block = block.sized(close).sized(-close)
    cell.shapes(layout.layer(*EXTBLOCK)).insert(block)
    return bodies.count()


def write(layout, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.stem + ".part.gds")
    try:
        layout.write(str(partial))
        os.replace(partial, path)
    except (OSError, RuntimeError) as error:
        partial.unlink(missing_ok=True)
        raise FinishError(f"cannot write {path} ({error})")


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        layout, cell = read(source)
        bodies = add_extblock(layout, cell)
        write(layout, target)
    except FinishError as error:
        print(f"finish_gds: {error}; nothing written", file=sys.stderr)
        return 1
    print(f"finish_gds: wrote {target}, EXTBlock over {bodies} rppd bodies")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
