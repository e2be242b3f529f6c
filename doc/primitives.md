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
| a size in microns (w, l, width, ring, the cascode's w and l) | a plain decimal number, finite, on the 5 nm grid, not under the kit's minimum or the contact rule and not over the maximum given in the key table |
| a coordinate in microns (inner) | a plain decimal number, finite, on the 5 nm grid, within ±1000 µm of the origin |
| a count (fingers, units, dummies, port, a ratio's unit count, a tap index) | a whole decimal number, not under the minimum and not over the maximum given in the key table |
| the gate area of one device | at most 2000 µm²: fingers × units × w × l for a side of a pair, units × w × l for a MOSCAP, count × fingers × w × l for each letter of a mirror, and units × w × l of a ladder's bodies |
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

## resistor_ladder

A ladder of identical straight rppd bars standing side by side, joined in series, with dummy bars at
both ends of the row and a ptap ring around it. Each bar is a body `w` wide and `l` long with a poly
head at each end. A head is 0.43 µm long and holds a row of square contacts that starts exactly
0.20 µm past the body (Rppd.c), under a Metal1 pad. The bars stand at a pitch of `w` + 0.48 µm.
Neighbouring units are joined by Metal1 links between their heads, at the top and the bottom in turn,
so the current runs up one bar and down the next. Node 0 is the bottom head of the first unit (BOT)
and node `units` is the free head of the last unit (TOP), which lies at the top for an odd unit
count and at the bottom for an even one.

| key | default | rule |
|---|---|---|
| device | `rppd` | `rppd` only |
| w | `1.0` | body width, at least 0.5 µm, at most 100 µm |
| l | `10.0` | body length, at least 0.5 µm, at most 50 µm |
| units | `4` | units in series, at least 1, at most 256; units × w × l at most 2000 µm² of body, and the row of units and dummies, (units + 2 × dummies) × (w + 0.48 µm), at most 1000 µm long |
| taps | `{1 2 3}` | a Tcl list of the nodes that become ports, each a whole number from 1 to units − 1, in increasing order and given once; `{}` gives no tap |
| dummies | `1` | dummy bars at each end of the row, at least 1, at most 8 |
| ring | `0.5` | guard-ring width, at least 0.30 µm, at most 10 µm |

| port | meaning |
|---|---|
| TOP | node `units`, the upper end (vrefp in the threshold ladder) |
| BOT | node 0, the lower end (vrefn) |
| T1, T2, ... | node i for each tap i, in the order the taps are given |
| B | the ptap ring, which is the substrate and the bars' body terminal |

Both heads of every dummy are tied to B, the outermost dummies by Metal1 out to the ring and the
others by links to their neighbours. The ring sits 0.60 µm from the poly, further than in the other
primitives, because the bars' pSD must stay clear of the ring's pSD (Magic merges pSD across gaps under
0.37 µm) and EXTBlock must stay 0.31 µm from the ring's pSD (EXTB.c).

Magic writes rppd without EXTBlock (111/0), and without it Magic reads the GDS back with no resistor
and the kit's KLayout LVS finds none either. The kit's DRC does not notice the missing layer. `make`
therefore runs `tomecells/extblock.py` on each GDS right after Magic writes it. The script finds every
rppd body as the kit's LVS deck does (PolyRes 128/0 inside pSD 14/0 and SalBlock 28/0, not under nSD
7/0), and adds EXTBlock 0.20 µm past the body's sides and 0.18 µm around each poly head, as in the
kit's rppd cell. It fills gaps under 0.31 µm (EXTB.b), so one shape covers the whole row. A GDS
without rppd is left as it is, and a missing or unreadable GDS stops the build. For the same reason
the sign-off configuration judges a ladder on `build/gds/CELL.gds`, not on its `.mag`.
`make test-extblock` runs the step on copies of the built ladders with EXTBlock removed. For
ladder_min it must give the hand figure of 12.316 µm² (3.80 × 3.22 µm around the heads, plus
0.02 µm at each outer body side over the 2.0 µm bodies), for the other ladders what the build gave,
and it must leave a cell without rppd unchanged and fail on a missing, empty or garbled GDS.

In the hand-written netlist, each unit and each dummy is one kit device
`XRk a b B rppd w=..u l=..u m=1 b=0`, and a dummy has all three terminals on B.

The threshold ladder was checked by hand against the kit's model. With the typical sheet resistance
of 260 Ω/sq, an effective width of `w` + 0.006 µm and 35 Ω·µm / `w` at each end, a unit is
R = 260 · l / (w + 0.006) + 2 · 35 / w.

| ladder_vth unit, w 1.0 µm, l 38.5 µm | R (Ω) |
|---|---|
| hand calculation | 10020 |
| ngspice operating point, schematic netlist | 9961.3 |
| ngspice operating point, Magic's extracted netlist | 9961.3 |

The simulated unit is 0.6 % under the hand figure. With 0.4 V across the ladder (vrefp 0.50 V, vrefn
0.10 V), the taps sit at 200, 300 and 400 mV, so a tap one unit off moves a trip point by 100 mV.
The figures are from `signoff sim signoff/tomecells.toml rppd_unit --corner tt --schematic` and the
same command without `--schematic`, on a clean clone of b0ece0c after its `.ci/run`, on 2026-12-20.
The testbench is `benches/rppd_unit.sp`.

## mirror_array

A current mirror made of identical units: a reference R and outputs named by single capital letters,
each a whole number of units, placed in rows of a common-centroid pattern, with the cascode devices
in a row of their own above them and a guard ring around all. A unit is `fingers` gate fingers of
`w` by `l` that share their drains and start and end on the source rail. The ratio of an output to
the reference is the ratio of their unit counts, never of widths:

    tomecells::mirror_array mirror_taps {device sg13_lv_nmos w 2.0 l 2.0 fingers 2 ratio {R 4 A 4 B 4 C 4 D 4}
        pattern ABRCD/DCRBA/CDRAB/BARDC dummies 1 cascode {w 2.0 l 0.3}} mag

The pattern gives the rows of units, lowest first, joined by `/`, and its letter counts must equal the
ratio. Each letter's centroid must lie on the centre of the array in x and in y wherever its count
allows, which is always for an even count and, for an odd count, only along a row or column of odd
length. Where it cannot, the pattern must bring it as close as an odd count can, 1/(2n) of a unit
for a count of n, and the dict check prints that offset when the cell is drawn:

    tomecells::mirror_array: A lies 1/6 unit left of the centre, the least an odd count of 3 in a row of 8 allows

With cascodes, the mirror is the low-voltage cascode form. R is the drain of the reference's cascode
and the gate of every unit, and each output's units drain into the sources of that output's cascode
units. Every letter has as many cascode units as units, each of `fingers` fingers of the cascode's
size, so that all cascodes run at one current density. The cascode row holds one diffusion island
a letter, the reference's in the middle, each with its own dummies at both ends. With `cascode none`
the mirror is a simple one and R is the drain of the diode-connected reference.

| key | default | rule |
|---|---|---|
| device | `sg13_lv_nmos` | `sg13_lv_nmos` (ptap ring) or `sg13_lv_pmos` (ntap ring, the array in the ring's own n-well) |
| w | `2.0` | width of one finger, at least 0.30 µm, at most 100 µm |
| l | `1.0` | gate length, at least 0.13 µm, at most 50 µm |
| fingers | `2` | fingers of one unit, even, at least 2, at most 64; fingers × letters of a row at most 256 |
| ratio | `{R 2 A 2}` | single capital letters with their unit counts, the reference R and at least one output, each count from 1 to 256 and 256 units in all; count × fingers × w × l at most 2000 µm² for every letter |
| pattern | `ARRA` | rows of the ratio's letters of equal length, joined by `/`, with exactly the ratio's counts and the centroids described above |
| dummies | `1` | dummy fingers at each end of every row and of every cascode island, at least 1, at most 8 |
| cascode | `{w 2.0 l 0.5}` | `none`, or the cascode unit's `w` and `l` as a dict (a size left out is the unit's), in the limits of `w` and `l` |
| ring | `0.5` | guard-ring width, at least 0.30 µm, at most 10 µm |

| port | meaning |
|---|---|
| R | reference input, the gate of every unit |
| A, B, ... | the drain of each output, in the order of the ratio |
| VC | cascode gate, only with cascodes |
| SRC | source rail of every unit |
| BULK | the ring: the substrate (NMOS) or the array's n-well (PMOS), which the level above ties to a supply |

The ring is BULK and not B, as in the other primitives, because B can be an output.

Each row has the gate bar of its units below it (poly and Metal1 over a contact bar) and its tracks
above it in Metal2, one for SRC and one for each letter's drain. Dummy gates are tied to their row's
source through the end contacts, so a dummy is off whatever the rails. Metal3 straps join the SRC
tracks of all rows at both sides. With cascodes, a Metal3 strap from each island's source track runs
down through the rows to that letter's drain tracks, and one from the reference island's drain track
reaches every gate bar. Without cascodes the output tracks are strapped at both sides and one strap
in the middle joins R's tracks to the gate bars.

In the hand-written netlist each unit is one kit device with `w` equal to fingers × w and `ng` equal
to fingers, and so is each cascode unit. Each dummy finger is one device with gate, source and drain
on SRC, or, in a cascode island, on the island's inner net. A cell with an odd count states its
offset in a comment, as `cells/mirror_odd.spice` does.

The ratio of every output was simulated on Magic's extracted netlist with wire resistance
(`parasitics = "rc"`), by `benches/mirror_ratio.sp`. The reference takes 20 µA in mirror_taps and
mirror_tail and 10 µA in the other two, every output is held at 0.60 V from a 1.2 V supply, and the
cascode gates are at 0.55 V (NMOS) and 0.35 V (PMOS).

| cell | output | unit counts | current ratio at tt | error |
|---|---|---|---|---|
| mirror_taps | A, B, C, D | 4 : 4 | 1.0083 to 1.0086 | +0.83 to +0.86 % |
| mirror_odd | A, B | 3 : 2 | 1.5154 and 1.5153 | +1.03 % |
| mirror_tail | A | 4 : 1 | 3.9789 | −0.53 % |
| mirror_p_casc | A, B | 2 : 2 | 1.0002 and 1.0000 | +0.02 % and 0.00 % |
| mirror_buf | A, B | 12 : 2 and 1 : 2 | 6.0854 and 0.50798 | +1.42 % and +1.60 % |

The figures are from `signoff sim signoff/tomecells.toml mirror_ratio --corner tt` on a clean clone
of b0ece0c after its `.ci/run`, on 2026-12-20, and for mirror_buf, whose reference takes the 25 µA
tap, from the same command on the cells of 758eb22. The hand figure is the ratio of unit counts.
Every output is within 2 % of it. The NMOS errors come from the units' drain voltages, which the cascodes set.
The reference's cascode has only R's own voltage (about 0.35 V in mirror_taps) on its drain while an
output's cascode has 0.60 V, so their gate-source voltages, and with them the units' drains, differ
a little. A cascode gate too low pushes the units towards triode and one too high pushes the
reference's cascode there. Over a sweep of the bench's `vcn` on the schematic netlists of b0ece0c
(`signoff sim ... --schematic`, one run a value), the error of
mirror_taps was 7.8 % at 0.40 V, 3.9 % at 0.45 V, 1.4 % at 0.50 V, 0.8 % from 0.55 to 0.65 V and
1.3 % at 0.70 V, so the bias cell must hold VC between about 0.55 and 0.65 V at this current. The
error is the same for every tap, so it does not enter the tap-to-tap mismatch.

## device_row

A row of transistors that belong to no pair, mirror or MOSCAP array: switches, output devices,
replicas and logic. A row holds one device type at one gate length. Each named device is a number of
fingers of one width `w`, and the devices stand side by side in the order you give, each with its
own drain, gate and source nets:

    tomecells::device_row row_n_sw {device sg13_lv_nmos w 12.5 l 0.13 devices {sw_n 8 sw_p 8}
        nets {sw_n {out en dn5} sw_p {out en dp6}} flip {sw_n sw_p} dummies 1} mag

A device's contacts run source, drain, source and so on from its left end, or drain first when the
device is named in `flip`. An even finger count has the same net at both ends, so an 8-finger switch
that starts with its source keeps its drain inside, on four contacts, and one that starts with its
drain puts the drain at both ends. Where two neighbours face each other with the same net they share
that contact, as sw_n and sw_p share `out` above. Where the facing nets differ, `gap` dummy gates
stand between them. Every row ends in `dummies` dummy gates at both ends.

Every dummy has its gate on B, so it is off whatever the rails. An end dummy has its inner side on
the end device's net and its outer side on B, and a gap dummy sits between the two devices' nets,
with B between gap dummies when there are several. A gap dummy is therefore an off transistor of the
row's size between two nets, whose leakage you must allow for on a node that holds charge. No dummy
has both sides on one net, because Magic gives such a device the whole net's area and perimeter,
its metal included, as drain and source junction (see the design review).

| key | default | rule |
|---|---|---|
| device | `sg13_lv_nmos` | `sg13_lv_nmos` (ptap ring) or `sg13_lv_pmos` (ntap ring, the row in the ring's own n-well) |
| w | `1.0` | width of one finger, at least 0.30 µm (a contact and its Activ surround), at most 100 µm |
| l | `0.13` | gate length, at least 0.13 µm, at most 50 µm |
| devices | `{a 2}` | device names (a letter, then letters, digits or underscores), each once, with its finger count from 1 to 256, at most 32 devices; fingers × w × l at most 2000 µm² for each device |
| nets | `{a {D G S}}` | every device's drain, gate and source nets, in that order; net names like device names, never B; drain and source apart, and the gate not on the source; no two devices on the same gate and the same pair of drain and source |
| flip | `{}` | the devices that start with their drain |
| dummies | `1` | dummy gates at each end of the row, at least 1, at most 8 |
| gap | `1` | dummy gates between neighbours whose facing nets differ, at least 1, at most 8 |
| ring | `0.5` | guard-ring width, at least 0.30 µm, at most 10 µm |

The row with its dummies holds at most 256 gates and is at most 1000 µm long.

| port | meaning |
|---|---|
| each net of `nets` | in the order of first use: the drain, gate and source of each device in turn |
| B | the ring: the substrate (NMOS) or the row's n-well (PMOS), and every dummy gate |

A device's source that should sit on the ring, such as an output sink's VSS, is its own port, and the
level above joins it to B.

Each device has one contacted poly bar below the row that joins its gates. The source and drain
contacts rise in Metal1 to one Metal2 track a net above the row, and nets whose tracks stay 1 µm
apart share a level. Gate tracks run below the bars, with B's track nearest, which runs across the
ring at both sides and reaches it through vias. A net that is both a gate and a drain, as in a diode,
has both its tracks run out to the right of the row and joined there by a Metal3 strap. There is no
key for the side the gates are contacted from, because a block may place the cell mirrored.

In the hand-written netlist each device is one kit device with `w` equal to fingers × w and `ng`
equal to fingers, and each dummy is a device of one finger: `XDUM1 N B B B` at an end, where N is
the end device's net, and `XISO1 A B C B` in a gap between nets A and C.

## Cells

Each cell has a dict file `cells/NAME.dict` and a netlist `cells/NAME.spice` written by hand from the
design intent. The sign-off matches the layout against that netlist, so LVS checks the generator.
Every cell also passes the layout invariants (closed ring, common centroid, end dummies, the
unit counts of a mirror, the chain of a ladder and the devices of a row) and the kit's KLayout LVS, as described in
`doc/layout_checks.md`.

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
| moscap_p_dense | sg13_lv_pmos | 10.0 / 1.2 | 8 | CCCCCCCC | 1 | 246.37 | 51.59 | 34.14 |
| moscap_n_4 | sg13_lv_nmos | 3.0 / 1.0 | 4 | CC / CC | 1 | 75.88 | 7.90 | none |

| cell | device | unit W / L (µm) | units | taps | dummies an end | unit, hand (Ω) | area (µm²) | wiring (fF) |
|---|---|---|---|---|---|---|---|---|
| ladder_vth | rppd | 1.0 / 38.5 | 4 | 1 2 3 | 1 | 10020 | 443.67 | 40.16 |
| ladder_cgm | rppd | 2.0 / 9.5 | 4 | 1 2 3 | 1 | 1266 | 210.25 | 18.33 |
| ladder_min | rppd | 0.5 / 2.0 | 2 | 1 | 1 | 1168 | 29.18 | 1.71 |

| cell | device | finger W / L (µm) | fingers | ratio | pattern | cascode W / L (µm) | gate a tap (µm²) | area (µm²) | wiring (fF) |
|---|---|---|---|---|---|---|---|---|---|
| mirror_taps | sg13_lv_nmos | 2.0 / 2.0 | 2 | R 4, A to D 4 each | ABRCD / DCRBA / CDRAB / BARDC | 2.0 / 0.3 | 32 | 1297.91 | 245.19 |
| mirror_tail | sg13_lv_pmos | 2.0 / 1.0 | 2 | R 1, A 4 | AARAA | none | 4 (R), 16 (A) | 130.53 | 19.12 |
| mirror_p_casc | sg13_lv_pmos | 1.0 / 1.0 | 2 | R 2, A 2, B 2 | ABRRBA | 1.0 / 0.5 | 4 | 208.72 | 38.50 |
| mirror_odd | sg13_lv_nmos | 1.0 / 0.5 | 2 | R 2, A 3, B 3 | BAARRBBA | 1.0 / 0.5 | 3 | 207.78 | 40.61 |
| mirror_buf | sg13_lv_pmos | 4.0 / 0.5 | 2 | R 2, A 12, B 1 | AAAAAARBRAAAAAA | none | 8 (R), 48 (A), 4 (B) | 289.35 | 48.74 |
| mirror_bias | sg13_lv_nmos | 2.0 / 3.0 | 2 | R 4, A to E 4 each | ABRECD / DCERBA / CDARBE / EBRADC | 2.0 / 0.3 | 48 | 1727.03 | 355.47 |
| mirror_load | sg13_lv_nmos | 7.5 / 0.3 | 2 | R 2, A 2 | ARRA | none | 9 | 104.92 | 16.12 |

mirror_taps is the first tap array (four taps of 32 µm², DR-11), mirror_tail the 1:4 local
mirror of a PMOS-input buffer's tail (DR-12), mirror_p_casc a PMOS cascode source, and mirror_odd a
mirror with odd counts in an even row, whose A and B lie 1/6 unit either side of the centre.
mirror_buf is the two-stage residue buffer's local mirror: the tap into R, a tail of twelve units
(gain 6) on A and a one-unit bias leg on B, with B and R at the centre of one row.
mirror_bias is the bias cell's mirror: the loop's reference on R, its return into the PMOS diode on
E, and the four taps A to D of 48 µm² each, with 3.0 µm units because 2.0 µm units, as in
mirror_taps, missed the tap_mismatch row (`doc/bias-schematic.md`). Its area and wiring come from
`signoff run` at 8a208f9.
moscap_p_dense holds the plate area of moscap_p_12 in one row of wide units, which leaves 8.5 %
less well junction per pF, and is the stage's sampling capacitor.
mirror_load is the residue buffer's first-stage load, the 1:1 NMOS mirror of 30/0.3 µm a side
(Xload_d and Xload_o), drawn as a common-centroid mirror rather than in a device row because its
matching sets the buffer's offset.

| cell | device | finger W / L (µm) | devices and fingers | gap dummies | area (µm²) | wiring (fF) |
|---|---|---|---|---|---|---|
| row_n_out | sg13_lv_nmos | 5.0 / 0.2 | rep_n 3, out_n 60 | 0 | 391.03 | 75.92 |
| row_n_sw | sg13_lv_nmos | 12.5 / 0.13 | sw_n 8, sw_p 8 | 0 | 196.30 | 46.15 |
| row_n_in | sg13_lv_nmos | 1.0 / 0.13 | fb_sw 4, eq_fb 1, eq_cs 1 | 0 | 40.00 | 4.66 |
| row_n_hold | sg13_lv_nmos | 1.0 / 0.13 | rep_sw_p 5, rep_sw_n 5, hold 1, sw_g6 2 | 2 | 69.42 | 10.49 |
| row_n_leg | sg13_lv_nmos | 4.0 / 1.0 | leg_d 2, leg_s 2 | 0 | 104.36 | 8.59 |
| row_p_out | sg13_lv_pmos | 1.0 / 0.15 | rep_p 1, out_p 20, bias_p 1 | 0 | 121.80 | 20.17 |
| row_p_tail | sg13_lv_pmos | 5.0 / 0.13 | tail_sw 4 | 0 | 59.94 | 7.98 |
| row_min | sg13_lv_nmos | 0.3 / 0.13 | a 1, b 1, c 1 | 1 | 32.33 | 3.87 |

The seven buffer rows and mirror_load hold every transistor of `blocks/stage/buffer.spice` that no
library cell held before: the output sink and its replica, which share a row so that the replica
tracks the sink at 1/20, the two series switches, which share the output contact, the input-side
switches of the feedback and equalizing paths, the replica switches with the V1 hold and the
battery switch, the bias leg (a diode and its sink), the output source with its bias diode and
replica at its ends, and the tail switch. Each device keeps the buffer netlist's W and L. The
replica switches are five fingers of 1 µm where the netlist has one of 5 µm, so that they share the
row of the small switches. The buffer's netlist instantiates these cells when the buffer is laid
out. row_min is the row at the library's least sizes (0.30 µm fingers, the kit's 0.13 µm length and
a 0.30 µm ring), with a shared contact, a gap and a diode.

Area and wiring capacitance are the `area_um2` and `wiring_fF` figures of `signoff run
signoff/tomecells.toml` on the cells built by `make`, in the clean-clone `.ci/run` of 320fb78 for the
device rows and mirror_load, of 758eb22 for moscap_p_dense and mirror_buf, of b0ece0c for the other
mirrors and the ladders, and of the commits that added the other cells before them. For the PMOS
MOSCAP cells the wiring figure includes the well junction that `make wells` adds, at 0.7 V reverse
bias. The capacitance of the MOSCAP cells against their bias is in `doc/voltage-plan.md`.

The wiring figure of a ladder includes each bar's body capacitance to the substrate (about 5 fF a bar
in ladder_vth, 33 of its 40 fF), which Magic extracts on a floating net of its own. The kit's rppd
model holds that capacitance as well, and each floating net couples to the ladder's nodes by less
than 0.05 fF.
