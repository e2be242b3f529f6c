# Primitives

Each primitive is a Tcl command in the namespace `tomecells` that takes a cell name, a dict and an
output folder, and writes one Magic cell `NAME.mag` into that folder:

    tomecells::diff_pair pair_n_1d {device sg13_lv_nmos w 2.0 l 0.5 fingers 2 units 2 pattern ABBA dummies 2} mag

Like the kit's own device generators, a primitive is three procs. `NAME_defaults` returns the full
key set with its default values, `NAME_check` refuses a bad dict, and `NAME_draw` paints into the cell
being edited. To draw a ring into a cell of your own, pass your dict through `guard_ring_check` and
give the full dict it returns to `guard_ring_draw`, which paints at the coordinates you gave.
The command returns the path of the `.mag` it wrote and leaves that cell open in the window. If you
call it again with the same name and folder, the file is overwritten and the open cell is reloaded
from it, so edits to that cell that you did not save are lost.

## Dicts

A dict is checked as a whole before anything is drawn. A bad dict raises a Tcl error of the form
`tomecells::PRIMITIVE: key 'KEY': RULE` and leaves no file behind, because the cell is saved under a
temporary name and renamed only on success. The empty dict `{}` is allowed and gives the defaults, as
the kit's generators do.

Every size and count has an upper limit as well as a lower one. The limits lie past anything a
pipeline front end needs (its largest cells are the MOSCAPs of C1 to C4, 96 µm² of gate each), so a
value past one is a typing slip, such as `l 1e3` for a 1 mm gate, and is refused before Magic draws
a cell millimetres wide.

| what you give | rule |
|---|---|
| a key | must be one of the primitive's keys below, and appear once |
| a size in microns (w, l, width, ring) | a plain decimal number, finite, on the 5 nm grid, not under the kit's minimum or the contact rule and not over the maximum given in the key table |
| a coordinate in microns (inner) | a plain decimal number, finite, on the 5 nm grid, within ±1000 µm of the origin |
| a count (fingers, units, dummies, port) | a whole decimal number, not under the minimum and not over the maximum given in the key table |
| the gate area of one device | at most 2000 µm²: fingers × units × w × l for a side of a pair, units × w × l for a MOSCAP |
| a device | one of the devices listed for the primitive |
| the cell name | a letter, then letters, digits or underscores; not the name of a cell from another folder that is open in the session |

NaN, Inf, hex and numbers with a leading zero are refused. Tcl would read `010` as octal 8.
Unit counts are the only way to set a ratio, so a device whose size may change is drawn as units.

A cell file in `cells/` holds the primitive's name and its dict, after comment lines that start with
`#`. `make` reads it with `tomecells::cell_from_file`, which applies the same checks and names the
file when it cannot be read or does not hold exactly those two words.

## guard_ring

A closed tap ring with a contact running all round its middle and Metal1 over its whole width. An
ntap ring sits in an n-well that covers the ring and everything inside it, 0.31 µm beyond its outer
edge.

| key | default | rule |
|---|---|---|
| type | `ptap` | `ptap` (around NMOS, rppd and MOSCAP plate wells) or `ntap` (PMOS whose well is a supply or a source) |
| inner | `{0 0 2 2}` | the hole `{x0 y0 x1 y1}` in microns, at least 0.3 and at most 1000 µm across, each coordinate within ±1000 µm |
| width | `0.5` | ring width, at least 0.30 µm (a contact and its Activ surround), at most 10 µm |
| net | `VSS` | net name of the ring's label |
| port | `1` | port index of that label, 0 for a plain label, at most 99 |

| port | meaning |
|---|---|
| the `net` key | the ring, labelled on Metal1 at the middle of its bottom side |

## diff_pair

A common-source pair, devices A and B, interdigitated in a common-centroid pattern with dummy fingers
at both ends of every row, inside its own guard ring. The pattern is a motif that is repeated along
the row until A holds `units` units, so `units 4 pattern ABBA` gives the row ABBAABBA. Rows joined by
`/` are stacked upwards, as in `ABBA/BAAB`.

| key | default | rule |
|---|---|---|
| device | `sg13_lv_nmos` | `sg13_lv_nmos` (ptap ring) or `sg13_lv_pmos` (ntap ring in the pair's own n-well) |
| w | `2.0` | width of one finger, at least 0.30 µm so that a contact fits across it, at most 100 µm |
| l | `0.5` | gate length, at least 0.13 µm, at most 50 µm |
| fingers | `2` | fingers of one unit, even, at least 2 so that every unit starts and ends on the common source, at most 64 |
| units | `2` | units of each device, a multiple of the A count of the motif, at most 128; fingers × units at most 256 fingers a side, and fingers × units × w × l at most 2000 µm² a side |
| pattern | `ABBA` | rows of the letters A and B of equal length, joined by `/`, with as many A as B and the centroids of A and B equal in x and y |
| dummies | `2` | dummy fingers at each end of every row, at least 1, at most 8 |
| ring | `0.5` | guard-ring width, at least 0.30 µm, at most 10 µm |

| port | meaning |
|---|---|
| DA | drain of A |
| DB | drain of B |
| GA | gate of A |
| GB | gate of B |
| S | common source |
| B | the ring: the substrate (NMOS) or the pair's n-well (PMOS), which the level above ties to a supply or to S |

Each row is routed as a mirror. A's drain, source and gate tracks run in Metal2 below the row and B's
at the same distances above it, so that A and B see the same wires and crossings. Where a net has
more than one track (the two S tracks of a row, and every track of a 2-D pair) the tracks are joined
by Metal3 straps at both row ends. Dummy gates are tied to the ring and dummy diffusions to S.

In the hand-written netlist of a pair, a unit is one kit device with `w` equal to fingers × w and
`ng` equal to fingers, and the dummies at one row end are one device with gate on B and source and
drain on S.

## moscap_array

A capacitor made of identical MOS units in rows, with one dummy unit or more at both ends of every
row, inside a ptap ring. Each unit is one gate finger, `w` wide and `l` long, and neighbouring units
share their diffusion. The gate is one plate (G) and the diffusion the other (W). With
`sg13_lv_pmos` the array sits in one n-well that is tied to W by an ntap stripe beside each row, so
the well is part of plate W and the ptap ring lies outside it. With `sg13_lv_nmos` the body is the
substrate, which is the ring.

| key | default | rule |
|---|---|---|
| device | `sg13_lv_pmos` | `sg13_lv_pmos` (plate well) or `sg13_lv_nmos` |
| w | `5.0` | width of one unit, at least 0.30 µm so that a contact fits across it, at most 100 µm |
| l | `2.0` | length of one unit, at least 0.13 µm, at most 50 µm |
| units | `4` | units of the capacitor, equal to the number of letters in the pattern, at most 256; units × w × l at most 2000 µm² |
| pattern | `CCCC` | rows of the letter C of equal length, joined by `/` |
| dummies | `1` | dummy units at each end of every row, at least 1, at most 8 |
| ring | `0.5` | guard-ring width, at least 0.30 µm, at most 10 µm |

| port | meaning |
|---|---|
| G | gate plate |
| W | diffusion plate, and the n-well with PMOS units |
| B | the ptap ring, which is the substrate |

Each row has its gate bar (poly and Metal1 under the units' gates) on one side and its W stripe
(ntap and Metal1) on the other. Every second row is flipped, so that two rows share one stripe or one
bar, and several bars or stripes are joined by Metal2 straps over the rows. A dummy's gate is tied to
W, so the dummy adds no capacitance but keeps the outer units' surroundings equal to the inner ones.

With PMOS units the n-well is a plate, so its junction to the substrate (about 27 fF for the six-unit
cell) hangs on W. Magic's extraction for the kit leaves that junction out. `make wells` adds it to
Magic's netlist, and the sign-off simulates that netlist, as described in *Plate wells* below.

In the hand-written netlist, each unit is one kit device with drain and source on W, gate on G and
body on W (PMOS) or B (NMOS), and each dummy is one device with every terminal on W.

## Plate wells

`checks/well_junction.py` reads a cell's GDS with KLayout, finds every n-well, its area, perimeter
and the net its ntap ties it to, and adds one capacitor from that net to the substrate net in
Magic's extracted netlist. The value is the kit's `ddnwpsub` junction model (area, sidewall and
corner terms of `diodes.lib`, read from the kit) at the reverse bias you give:

    make wells

runs `signoff extract`, then

    $PYTHON_EXE checks/well_junction.py add --gds build/gds/CELL.gds --netlist build/extracted/CELL.spice \
        --cell CELL --out build/wells/CELL.spice --bias W=0.7

and its `check` mode, which fails unless every drawn well has its capacitor. The configuration signs
off on `build/wells/CELL.spice` through `extracted =`. A capacitor is used, not the kit's diode,
because the sign-off refuses a netlist with any device that is not a kit device, resistor or
capacitor (`ddnwpsub` is a subcircuit it does not know). The bias is the lowest voltage the plate
well sees in the stage (0.7 V), where the junction is largest. The junction is evaluated at 27 °C,
and at the other corners the kit's diode gives less (see `doc/voltage-plan.md`), so the fixed value
is the larger one.

## Cells

Each cell has a dict file `cells/NAME.dict` and a netlist `cells/NAME.spice` written by hand from the
design intent. The sign-off matches the layout against that netlist, so LVS checks the generator.
Every cell also passes the layout invariants (closed ring, common centroid, end dummies) and the
kit's KLayout LVS, as described in `doc/layout_checks.md`.

| cell | device | finger W / L (µm) | fingers | units a side | row pattern | dummies an end | area (µm²) | wiring (fF) |
|---|---|---|---|---|---|---|---|---|
| pair_n_1d | sg13_lv_nmos | 2.0 / 0.5 | 2 | 2 | ABBA | 2 | 119.45 | 16.77 |
| pair_n_2d | sg13_lv_nmos | 2.0 / 0.5 | 2 | 4 | ABBA / BAAB | 2 | 291.33 | 44.93 |
| pair_n_min | sg13_lv_nmos | 1.0 / 0.13 | 2 | 2 | ABBA | 1 | 64.37 | 10.38 |
| pair_p_1d | sg13_lv_pmos | 2.0 / 0.5 | 2 | 2 | ABBA | 2 | 132.39 | 18.19 |
| pair_p_buf | sg13_lv_pmos | 4.0 / 0.5 | 4 | 4 | ABBAABBA | 2 | 395.56 | 60.93 |
| pair_p_narrow | sg13_lv_pmos | 4.0 / 0.3 | 4 | 2 | ABBA | 2 | 195.23 | 29.98 |

| cell | device | unit W / L (µm) | units | pattern | dummies an end | area (µm²) | wiring (fF) | well junction (fF) |
|---|---|---|---|---|---|---|---|---|
| moscap_p_6 | sg13_lv_pmos | 4.0 / 2.0 | 6 | CCC / CCC | 1 | 174.40 | 37.62 | 27.07 |
| moscap_p_12 | sg13_lv_pmos | 4.0 / 2.0 | 12 | CCCC / CCCC / CCCC | 1 | 289.68 | 55.67 | 37.61 |
| moscap_n_4 | sg13_lv_nmos | 3.0 / 1.0 | 4 | CC / CC | 1 | 75.88 | 7.90 | none |

Area and wiring capacitance are the `area_um2` and `wiring_fF` figures of `signoff run
signoff/tomecells.toml` on the cells built by `make` from this commit. For the PMOS MOSCAP cells the
wiring figure includes the well junction that `make wells` adds, at 0.7 V reverse bias. The
capacitance of the MOSCAP cells against their bias is in `doc/voltage-plan.md`.
