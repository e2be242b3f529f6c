# Layout check fixtures edited from built cells

import glob
import os
import subprocess
import sys

import klayout.db as db

SOURCE = "build/gds"
OUT = "build/tests/layout"

ACTIV, GATPOLY, CONT, PSD, METAL1, METAL2, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (8, 0), (10, 0), (31, 0)
POLYRES, HEATRES = (128, 0), (52, 0)
TEXT_LAYERS = [(8, 25), (10, 25), (30, 25)]
RING = 500
NWELL_ENCLOSURE = 310


# four rotations, each also mirrored
ORIENTATIONS = {"r0": db.Trans.R0, "r90": db.Trans.R90, "r180": db.Trans.R180, "r270": db.Trans.R270,
                "m0": db.Trans.M0, "m45": db.Trans.M45, "m90": db.Trans.M90, "m135": db.Trans.M135}
ORIENTED_PRIMITIVES = ("diff_pair", "mirror_array", "moscap_array", "resistor_ladder", "device_row")


def load(cell, source=SOURCE):
    layout = db.Layout()
    layout.read(os.path.join(source, cell + ".gds"))
    return layout, layout.top_cell()


def save(layout, top, name):
    top.name = name
    layout.write(os.path.join(OUT, name + ".gds"))
    print(f"fixture {name}", flush=True)


def region(layout, top, spec):
    return db.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()


def replace(layout, top, spec, new):
    index = layout.layer(*spec)
    top.shapes(index).clear()
    top.shapes(index).insert(new)


def cut(layout, top, box, specs=(ACTIV, PSD, CONT, METAL1)):
    for spec in specs:
        replace(layout, top, spec, region(layout, top, spec) - db.Region(box))


def tap_ring(layout, top):
    """Outer box and hole box of the cell's tap ring."""
    activ = region(layout, top, ACTIV)
    ring = max(activ.each(), key=lambda p: p.bbox().area())
    hole = db.Polygon(list(ring.each_point_hole(0)))
    return ring, ring.bbox(), hole.bbox()


def gates(layout, top):
    """Channel regions in row order, left to right."""
    channel = region(layout, top, GATPOLY) & region(layout, top, ACTIV)
    return sorted(channel.each(), key=lambda p: (p.bbox().center().y, p.bbox().center().x))


def bodies(layout, top):
    """Ladder bodies, left to right."""
    return sorted(region(layout, top, POLYRES).each(), key=lambda p: p.bbox().center().x)


def poly_of(layout, top, gate):
    return region(layout, top, GATPOLY).interacting(db.Region(gate))


# ring gaps
def gap_side(cell="pair_n_1d", name="gap_side"):
    layout, top = load(cell)
    _, outer, _ = tap_ring(layout, top)
    middle = outer.center().y
    cut(layout, top, db.Box(outer.right - RING - 100, middle - 100, outer.right + 100, middle + 100))
    save(layout, top, name)


def gap_corner():
    layout, top = load("pair_n_1d")
    _, outer, _ = tap_ring(layout, top)
    cut(layout, top, db.Box(outer.left - 100, outer.bottom - 100,
                            outer.left + RING + 200, outer.bottom + RING))
    save(layout, top, "gap_corner")


def ring_floating():
    layout, top = load("pair_n_1d")
    ring, _, _ = tap_ring(layout, top)
    replace(layout, top, CONT, region(layout, top, CONT) - db.Region(ring))
    save(layout, top, "ring_floating")


def ring_two_holes():
    layout, top = load("pair_n_1d")
    _, outer, hole = tap_ring(layout, top)
    bar = db.Box(outer.left, hole.bottom + 100, outer.right, hole.bottom + 300)
    for spec in (ACTIV, PSD):
        replace(layout, top, spec, region(layout, top, spec) + db.Region(bar))
    save(layout, top, "ring_two_holes")


def second_ring():
    layout, top = load("pair_n_1d")
    _, outer, _ = tap_ring(layout, top)
    x, y = outer.right + 1000, outer.bottom
    band = db.Region(db.Box(x, y, x + 2000, y + 2000)) - db.Region(db.Box(x + 500, y + 500, x + 1500, y + 1500))
    for spec in (ACTIV, PSD):
        replace(layout, top, spec, region(layout, top, spec) + band)
    save(layout, top, "second_ring")


# a transistor outside the ring
def gate_outside(side):
    layout, top = load("pair_n_1d")
    _, outer, _ = tap_ring(layout, top)
    x = outer.right + 1000 if side == "right" else outer.left - 2000
    y = outer.center().y
    top.shapes(layout.layer(*ACTIV)).insert(db.Box(x, y - 500, x + 1000, y + 500))
    top.shapes(layout.layer(*GATPOLY)).insert(db.Box(x + 250, y - 700, x + 750, y + 700))
    save(layout, top, "gate_out_" + side)


# rings of the wrong kind
def nmos_in_ntap():
    layout, top = load("pair_n_1d")
    ring, _, hole = tap_ring(layout, top)
    replace(layout, top, PSD, db.Region())
    band = db.Region(ring).sized(NWELL_ENCLOSURE) - db.Region(hole).sized(-NWELL_ENCLOSURE)
    replace(layout, top, NWELL, band)
    save(layout, top, "nmos_in_ntap")


def pmos_in_ptap():
    layout, top = load("pair_p_1d")
    ring, _, hole = tap_ring(layout, top)
    replace(layout, top, PSD, region(layout, top, PSD) + db.Region(ring))
    island = db.Region(hole).sized(-NWELL_ENCLOSURE)
    replace(layout, top, NWELL, island)
    save(layout, top, "pmos_in_ptap")


def pmos_other_well():
    layout, top = load("pair_p_1d")
    ring, _, hole = tap_ring(layout, top)
    band = db.Region(ring).sized(NWELL_ENCLOSURE) - db.Region(hole).sized(-NWELL_ENCLOSURE)
    island = db.Region(hole).sized(-NWELL_ENCLOSURE - 50)
    replace(layout, top, NWELL, band + island)
    save(layout, top, "pmos_other_well")


# MOSCAP plate well outside its ring
def cap_well_out():
    layout, top = load("moscap_p_6")
    _, outer, _ = tap_ring(layout, top)
    island = db.Box(outer.right + 1000, outer.bottom, outer.right + 3000, outer.bottom + 2000)
    replace(layout, top, NWELL, region(layout, top, NWELL) + db.Region(island))
    save(layout, top, "cap_well_out")


# MOSCAP ring made an ntap in a well band
def cap_ntap_ring():
    layout, top = load("moscap_p_6")
    ring, _, hole = tap_ring(layout, top)
    replace(layout, top, PSD, region(layout, top, PSD) - db.Region(ring))
    band = db.Region(ring).sized(NWELL_ENCLOSURE) - db.Region(hole).sized(-NWELL_ENCLOSURE)
    replace(layout, top, NWELL, region(layout, top, NWELL) + band)
    save(layout, top, "cap_ntap_ring")


# MOSCAP ptap ring pulled in over the plate well on its left, right and top sides
def cap_ring_in(pull=560):
    layout, top = load("moscap_p_12")
    ring, outer, hole = tap_ring(layout, top)
    band = (db.Region(db.Box(outer.left + pull, outer.bottom, outer.right - pull, outer.top - pull))
            - db.Region(db.Box(hole.left + pull, hole.bottom, hole.right - pull, hole.top - pull)))
    replace(layout, top, ACTIV, region(layout, top, ACTIV) - db.Region(ring) + band)
    replace(layout, top, PSD, region(layout, top, PSD) + band)
    save(layout, top, "cap_ring_in")


# MOSCAP plate well grown into its ptap ring
def cap_well_grown(grow=600):
    layout, top = load("moscap_p_12")
    replace(layout, top, NWELL, region(layout, top, NWELL).sized(grow))
    save(layout, top, "cap_well_grown")


# one cell under a new top cell
def hierarchy(name, top_name, copies):
    layout, cell = load("pair_n_1d")
    if top_name == cell.name:
        cell.name = cell.name + "_core"
    parent = layout.create_cell(top_name)
    step = cell.bbox().width() + 2000
    for k in range(copies):
        parent.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(k * step, 0))))
    layout.write(os.path.join(OUT, name + ".gds"))
    print(f"fixture {name}", flush=True)


# end dummies removed
def dummy_missing(cell, side, name):
    layout, top = load(cell)
    row = gates(layout, top)
    gate = row[0] if side == "left" else row[-1]
    replace(layout, top, GATPOLY, region(layout, top, GATPOLY) - poly_of(layout, top, gate))
    save(layout, top, name)


# A device row's end dummies share one poly pad, so only the outer bar is cut, across the cell.
def end_bar_cut(cell, side, name):
    layout, top = load(cell, OUT)
    row = gates(layout, top)
    gate = (row[0] if side == "left" else row[-1]).bbox()
    outline = top.bbox()
    bar = db.Box(gate.left, outline.bottom, gate.right, outline.top)
    replace(layout, top, GATPOLY, region(layout, top, GATPOLY) - db.Region(bar))
    save(layout, top, name)


# labels
def labels_removed(name, keep=None):
    layout, top = load("pair_n_1d")
    for spec in TEXT_LAYERS:
        shapes = top.shapes(layout.layer(*spec))
        for shape in list(shapes.each()):
            if shape.is_text() and (keep is None or shape.text_string not in keep):
                shapes.erase(shape)
    save(layout, top, name)


# bad files
def empty():
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(os.path.join(OUT, "empty.gds"))
    print("fixture empty", flush=True)


def garbled():
    with open(os.path.join(OUT, "garbled.gds"), "w") as handle:
        handle.write("this is not a GDS stream\n")
    print("fixture garbled", flush=True)


# centroid limit in x: one gate moved along the row
def gate_moved(index, shift, name):
    layout, top = load("pair_n_1d")
    gate = gates(layout, top)[index]
    poly = poly_of(layout, top, gate)
    rest = region(layout, top, GATPOLY) - poly
    replace(layout, top, GATPOLY, rest + poly.moved(shift, 0))
    save(layout, top, name)


# centroid limit in y: two gates placed alike about the centre made taller
def gates_taller(indices, grow, name):
    layout, top = load("pair_n_1d")
    row = gates(layout, top)
    activ = region(layout, top, ACTIV)
    for index in indices:
        box = row[index].bbox()
        activ += db.Region(db.Box(box.left, box.top, box.right, box.top + grow))
    replace(layout, top, ACTIV, activ.merged())
    save(layout, top, name)


# one mirror finger made 10 nm longer, in the bottom row or the cascode row
def finger_longer(row_of, name, cell="mirror_odd"):
    layout, top = load(cell)
    channels = gates(layout, top)
    ys = sorted({g.bbox().center().y for g in channels})
    row = sorted((g for g in channels if g.bbox().center().y == ys[row_of]), key=lambda g: g.bbox().center().x)
    box = row[1].bbox()
    grown = region(layout, top, GATPOLY) + db.Region(db.Box(box.right, box.bottom, box.right + 10, box.top))
    replace(layout, top, GATPOLY, grown.merged())
    save(layout, top, name)


# ladder labels swapped between two taps
def labels_swapped(cell, first, second, name):
    layout, top = load(cell)
    for spec in TEXT_LAYERS:
        shapes = top.shapes(layout.layer(*spec))
        for shape in list(shapes.each()):
            if shape.is_text() and shape.text_string in (first, second):
                text = shape.text
                text.string = second if text.string == first else first
                shapes.replace(shape, text)
    save(layout, top, name)


# one ladder body marker shortened, or one removed
def body_changed(cell, index, trim, name):
    layout, top = load(cell)
    box = bodies(layout, top)[index].bbox()
    rest = region(layout, top, POLYRES) - db.Region(box)
    if trim is not None:
        rest += db.Region(db.Box(box.left, box.bottom, box.right, box.top - trim))
    replace(layout, top, POLYRES, rest)
    save(layout, top, name)


# ladder without its EXTBlock
def extblock_removed(cell, name):
    layout, top = load(cell)
    top.shapes(layout.layer(111, 0)).clear()
    save(layout, top, name)


# one ladder body narrowed over part of its length, its outline box kept
def body_narrowed(cell, index, cut, length, name):
    layout, top = load(cell)
    box = bodies(layout, top)[index].bbox()
    middle = box.center().y
    notches = db.Region()
    for x0, x1 in ((box.left, box.left + cut), (box.right - cut, box.right)):
        notches += db.Region(db.Box(x0, middle - length // 2, x1, middle + length // 2))
    for spec in (POLYRES, HEATRES):
        replace(layout, top, spec, region(layout, top, spec) - notches)
    save(layout, top, name)


# Metal1 strap over one ladder unit from its bottom head to its top head
def unit_strapped(cell, index, name):
    layout, top = load(cell, OUT)
    box = bodies(layout, top)[index].bbox()
    strap = db.Box(box.left + 20, box.bottom - 430, box.right - 20, box.top + 430)
    replace(layout, top, METAL1, region(layout, top, METAL1) + db.Region(strap))
    save(layout, top, name)


# Metal1 across the gap between the heads of two neighbouring ladder bars, at their top or bottom
def heads_bridged(cell, left, top, name):
    layout, top_cell = load(cell, OUT)
    row = bodies(layout, top_cell)
    a, b = row[left].bbox(), row[left + 1].bbox()
    y0, y1 = (a.top + 130, a.top + 430) if top else (a.bottom - 430, a.bottom - 130)
    bridge = db.Box(a.right - 20, y0, b.left + 20, y1)
    replace(layout, top_cell, METAL1, region(layout, top_cell, METAL1) + db.Region(bridge))
    save(layout, top_cell, name)


# fx_row_base places contact j at x = 0.15 + 0.51 j and gate i at x = 0.34 + 0.51 i (um). Its
# contacts run B da s da s db s db sc dc sc B, and da, db and dc share the first track, y = 1.5.
def row_drain_moved(name="row_drain_moved"):
    """a's second drain contact (j = 3) cut from da's track and joined to db's."""
    layout, top = load("fx_row_base", OUT)
    cut_box = db.Box(1420, 1350, 1530, 1650)
    join = db.Box(1530, 1350, 2550, 1650)
    replace(layout, top, METAL2, region(layout, top, METAL2) - db.Region(cut_box) + db.Region(join))
    save(layout, top, name)


def row_dummy_as_finger(name="row_dummy_as_finger"):
    """The left dummy's bar cut from the B contact beside it and joined in poly to a's bar."""
    layout, top = load("fx_row_base", OUT)
    cut_box = db.Box(280, -480, 320, -220)
    bridge = db.Box(550, -500, 860, -200)
    replace(layout, top, METAL1, region(layout, top, METAL1) - db.Region(cut_box))
    replace(layout, top, GATPOLY, region(layout, top, GATPOLY) + db.Region(bridge))
    save(layout, top, name)


# Magic writes rppd without EXTBlock, so drawn ladder fixtures get it as the cells do.
def drawn_extblock():
    for path in sorted(glob.glob("tests/cases/layout/cells/*.dict")):
        if primitive_of(path) != "resistor_ladder":
            continue
        gds = os.path.join(OUT, os.path.basename(path)[:-5] + ".gds")
        subprocess.run([sys.executable, "tomecells/extblock.py", gds], check=True, stdout=subprocess.DEVNULL)
        print(f"fixture {os.path.basename(gds)[:-4]} with EXTBlock", flush=True)


def primitive_of(path):
    with open(path) as handle:
        body = [line for line in handle if not line.lstrip().startswith("#")]
    return "".join(body).split()[0]


def oriented_subjects():
    """Every pair, mirror, MOSCAP, ladder and device row cell, as (fixture name, source GDS)."""
    subjects = []
    for path in sorted(glob.glob("cells/*.dict")):
        if primitive_of(path) in ORIENTED_PRIMITIVES:
            cell = os.path.basename(path)[:-5]
            subjects.append((cell, os.path.join(SOURCE, cell + ".gds")))
    return subjects


# failing fixtures that must fail alike in every orientation
ORIENTED_FAULTS = ("gap_side", "fx_mirror_odd_far", "fx_aabb", "ladder_taps_swapped",
                   "ladder_body_narrowed", "ladder_unit_strapped", "row_drain_moved", "row_dummy_as_finger",
                   "fx_row_dummies", "row_dummy_extra_start", "row_dummy_extra_end")


def oriented(name, source):
    """One GDS in each of the eight orientations, top cell name kept."""
    os.makedirs(os.path.join(OUT, "orient"), exist_ok=True)
    for tag, code in ORIENTATIONS.items():
        layout = db.Layout()
        layout.read(source)
        layout.top_cell().transform(db.Trans(code))
        layout.write(os.path.join(OUT, "orient", f"{name}.{tag}.gds"))
    print(f"fixture {name} in {len(ORIENTATIONS)} orientations", flush=True)


def main():
    os.makedirs(OUT, exist_ok=True)
    drawn_extblock()
    gap_side()
    gap_corner()
    ring_floating()
    ring_two_holes()
    second_ring()
    gate_outside("right")
    gate_outside("left")
    nmos_in_ntap()
    pmos_in_ptap()
    pmos_other_well()
    dummy_missing("pair_n_1d", "left", "dummy_left")
    dummy_missing("pair_n_1d", "right", "dummy_right")
    dummy_missing("pair_n_min", "left", "dummy_min_left")
    gap_side("moscap_p_6", "cap_gap_side")
    cap_well_out()
    cap_ntap_ring()
    cap_ring_in()
    cap_well_grown()
    dummy_missing("moscap_p_6", "left", "cap_dummy_left")
    dummy_missing("moscap_p_12", "right", "cap_dummy_right")
    labels_removed("no_labels")
    labels_removed("no_ga_label", keep={"DA", "DB", "GB", "S", "B"})
    empty()
    garbled()
    hierarchy("two_pairs", "two_pairs", 2)
    hierarchy("wrapped_pair", "pair_n_1d", 1)

    # pair_n_1d gates run X X A A B B B B A A X X, so index 2 is on A and index 4 on B
    gate_moved(2, 20, "a_right_20nm")
    gate_moved(2, 24, "a_right_24nm")
    gate_moved(2, -24, "a_left_24nm")
    gate_moved(4, 24, "b_right_24nm")
    gates_taller((2, 9), 19, "a_taller_19nm")
    gates_taller((2, 9), 20, "a_taller_20nm")
    gates_taller((4, 7), 20, "b_taller_20nm")

    # mirrors
    finger_longer(0, "mirror_unit_long")
    finger_longer(-1, "mirror_cascode_long")
    gap_side("mirror_tail", "mirror_tail_gap")
    dummy_missing("mirror_tail", "left", "mirror_dummy_left")

    # ladders
    labels_swapped("ladder_vth", "T1", "T2", "ladder_taps_swapped")
    body_changed("ladder_vth", 3, 100, "ladder_unit_short")
    body_changed("ladder_vth", 0, None, "ladder_dummy_gone")
    gap_side("ladder_min", "ladder_gap")
    extblock_removed("ladder_vth", "ladder_no_extblock")
    body_narrowed("ladder_vth", 1, 250, 4000, "ladder_body_narrowed")
    body_narrowed("ladder_vth", 1, 5, 1000, "ladder_body_notch_5nm")
    unit_strapped("fx_ladder_sparse", 4, "ladder_unit_strapped")

    # fx_ladder_sparse has node 1 at the top of bars 1 and 2 and node 3 at the top of bars 3 and 4
    heads_bridged("fx_ladder_sparse", 2, True, "ladder_units_bridged")

    # device rows
    row_drain_moved()
    row_dummy_as_finger()

    # fx_row_dummies with one end dummy cut, two left at the other end
    end_bar_cut("fx_row_dummies", "right", "row_dummy_extra_start")
    end_bar_cut("fx_row_dummies", "left", "row_dummy_extra_end")

    # every cell and some failing fixtures turned and mirrored
    for name, source in oriented_subjects():
        oriented(name, source)
    for name in ORIENTED_FAULTS:
        oriented(name, os.path.join(OUT, name + ".gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
