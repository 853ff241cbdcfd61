# ---------------------------------------------------------------------------
# gds_fix.py   implant layers that Magic leaves off poly resistors
# ---------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/gds_fix.py IN.gds OUT.gds
# Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD. Both
# are added inside each resistor cell, over the pSD that Magic draws around
# its body and heads, and only where the layer is missing.

import sys

import klayout.db as db

PSD       = (14, 0)
NSD       = (7, 0)
EXTBLOCK  = (111, 0)
POLYRES   = (128, 0)

MISSING = {
    "rhigh": (NSD, EXTBLOCK),
    "rppd":  (EXTBLOCK,),
}


def mend(layout):
    """Number of resistor cells that got a layer."""
    mended = 0
    for cell in layout.each_cell():
        kind = next((name for name in MISSING if cell.name.startswith(name)), None)
        if kind is None:
            continue
        body = db.Region(cell.shapes(layout.layer(*POLYRES)))
        if body.is_empty():
            continue
        implant = db.Region(cell.shapes(layout.layer(*PSD))).interacting(body).merged()
        for layer in MISSING[kind]:
            index = layout.layer(*layer)
            gap = implant - db.Region(cell.shapes(index))
            if not gap.is_empty():
                cell.shapes(index).insert(gap)
                mended += 1
    return mended


def main():
    source, target = sys.argv[1:3]
    layout = db.Layout()
    layout.read(source)
    count = mend(layout)
    layout.write(target)
    print(f"gds_fix: {count} layers added in resistor cells")


if __name__ == "__main__":
    main()
