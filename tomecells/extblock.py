# EXTBlock around rppd bodies

import os
import sys

import klayout.db as db

POLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

SIDE = 0.20      # past the body's sides
HEAD = 0.18      # past the poly heads
MERGE = 0.31     # EXTB.b: narrower gaps are filled


def fail(message):
    print(f"extblock: {message}", file=sys.stderr)
    sys.exit(1)


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def main():
    if len(sys.argv) != 2:
        fail("usage: extblock.py GDS")
    path = sys.argv[1]

    # read the layout
    if not os.path.isfile(path):
        fail(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        fail(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"{path}: cannot read GDS: {error}")
    tops = list(layout.top_cells())
    if len(tops) != 1:
        fail(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    dbu = layout.dbu

    # Magic writes rppd without EXTBlock, which the kit's DRC (Rppd.d) and Magic's own GDS
    # reader (pres only under EXTBLOCK) both need. Bodies are found as the kit's LVS deck does.
    bodies = (region(layout, top, POLYRES) & region(layout, top, PSD)
              & region(layout, top, SALBLOCK)) - region(layout, top, NSD)
    if bodies.is_empty():
        print(f"extblock: {path}: no rppd, left as it is")
        return

    # The kit's rppd cell has EXTBlock 0.20 um past the body's sides and 0.18 um round each head
    poly = region(layout, top, POLY)
    heads = poly.interacting(bodies)
    ends = bodies.edges() & heads.edges()
    sides = bodies.edges() - ends
    if ends.is_empty():
        fail(f"{path}: rppd bodies without poly heads")
    side_um = round(SIDE / dbu)
    head_um = round(HEAD / dbu)
    block = bodies + sides.extended_out(side_um) + heads.sized(head_um)

    # Neighbouring bars' blocks lie closer than EXTB.b, so gaps and notches under 0.31 um are
    # filled, as Magic's own EXTBLOCK rule would.
    half = round(MERGE / 2 / dbu)
    old = region(layout, top, EXTBLOCK)
    block = (block + old).merged().sized(half).sized(-half)

    # write it beside the original, then over it
    target = layout.layer(*EXTBLOCK)
    top.shapes(target).clear()
    top.shapes(target).insert(block)
    tmp = path + ".extblock.tmp"
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    try:
        layout.write(tmp, options)
        os.replace(tmp, path)
    except (RuntimeError, OSError) as error:
        if os.path.exists(tmp):
            os.remove(tmp)
        fail(f"{path}: cannot write GDS: {error}")
    count = bodies.count()
    print(f"extblock: {path}: EXTBlock around {count} rppd bod{'y' if count == 1 else 'ies'}")


if __name__ == "__main__":
    main()
