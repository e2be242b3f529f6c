# Layout checks

Two checks of the project's own read each cell's GDS as Magic writes it and judge the layout itself,
never the generator's record of what it meant to draw. `checks/invariants.py` enforces the invariants
that R and C extraction cannot see: closed guard rings of the right kind, common-centroid pairs and
mirrors, end dummies, the unit count of every mirror output and the chain of every resistor ladder. `checks/klayout_lvs.sh` matches each cell against its hand-written netlist on the kit's
KLayout LVS deck, as a second LVS beside the sign-off's Magic and netgen match.

Both run on every cell of `cells/` in `make test`, before `signoff run`, and both fail on a file they
cannot read.

## Commands

| command | what it does |
|---|---|
| `make check-invariants` | runs `checks/invariants.py` on every cell |
| `make check-lvs` | runs `checks/klayout_lvs.sh` on every cell, five at a time |
| `make test-layout` | draws and edits the invariant fixtures, then runs `tests/layout/run.py` |
| `make test-lvs` | runs the KLayout LVS cases of `tests/lvs/run.sh` |

You can run either check on one cell by hand:

    $PYTHON_EXE checks/invariants.py pair_n_2d
    checks/klayout_lvs.sh pair_n_2d

`invariants.py` takes `--gds`, `--dict`, `--netlist` and `--subckt` to point one cell at other files.
`klayout_lvs.sh` takes the GDS and netlist as its second and third arguments, and its run folder from
`LVS_RUN_DIR` (default `build/lvs/CELL`).

## Layout invariants

The check extracts the GDS with KLayout's own device extractor. Layers and derivations follow the
kit's LVS deck, so an NMOS is Activ without pSD and outside NWell, a PMOS is pSD Activ inside NWell,
a ptap is pSD Activ outside NWell and an ntap is Activ inside NWell without pSD. Nets take their
names from the labels on Metal1 to Metal5. The cell file says which rules apply, and the netlist
gives the ports that must be labelled and the nets that dummy gates are tied to.

| rule | a cell passes when | primitives |
|---|---|---|
| labels | every port of the netlist's subcircuit is a labelled net of the layout | all |
| ring | every gate lies in the hole of a closed tap ring of its kind (ptap round NMOS, ntap round PMOS in the same NWell), the outermost tap region is one ring with exactly one hole, and that ring is on a port net | all |
| ring, plate wells | as above, but every gate, PMOS too, lies in the hole of a ptap ring, the outer ring is ptap, and every n-well lies inside its hole | moscap_array |
| ring, as drawn | no tap diffusion of a ptap ring lies in an n-well, and all tap diffusion of an ntap ring lies in its n-well | all |
| ring, resistors | every resistor body (PolyRes) lies in the hole of a closed ptap ring, and the outer ring is ptap | resistor_ladder |
| centroid | the gate-area centroids of the A and B devices lie within one 5 nm grid step of each other in x and in y | diff_pair |
| centroid, mirror | the gate-area centroid of each output's units, and of the reference's, lies within one grid step of the array's centre in x and in y; where an odd count n in a row (or column) of even length cannot, it lies at exactly the least offset, 1/(2n) of the unit pitch along the row, or of the row pitch across the rows | mirror_array |
| units | every output holds exactly its ratio's count × `fingers` unit gates and, with cascodes, as many cascode gates; every unit gate has the dict's `w` and `l` and every cascode gate the cascode's | mirror_array |
| dummies | each diffusion row starts and ends in exactly `dummies` dummy gates, each end counted up to the first gate that is not a dummy, a dummy gate being tied to a net the netlist ties dummy gates to (a gate on its own source or body there), or to both its own source and drain; a device row's gap dummies between devices are not end dummies | diff_pair, moscap_array, mirror_array, device_row |
| row | every gate that is not a dummy belongs to the device of the dict with its gate net and its pair of drain and source nets, is of the dict's device type and has its `w` and `l`; each device holds exactly its finger count; all gates stand in one diffusion row, each device's fingers side by side, and the devices in the dict's order or its reverse | device_row |
| ladder | every body lies under EXTBlock (111/0), the cell holds `units` + 2 × `dummies` bodies, each a plain rectangle of `w` × `l`, the dummies at both ends have both heads on the ring's net, the units are joined head to head from BOT to TOP through distinct nodes, and each tap Ti is the node i of that chain | resistor_ladder |

A device row's finger is found by its nets, not by where it was drawn: its gate net and its pair of
drain and source nets name one device of the dict, so the rule needs `device`, `w`, `l`, `devices`
and `nets` in the cell file. A finger on nets that no device has fails with its place, and so does a
dummy wired to a device's gate, whose other side is then on the ring. The order is read along the
axis on which source and drain flank the gates, and either direction passes, so that the verdict is
the same in every orientation. With two devices a swapped order cannot be told from a mirrored cell,
so the order test uses three.

Every primitive must end in exactly the dict's count of dummies at each end. In a device row every
end dummy after the first has its gate, both sides and its body on B, and a MOSCAP's dummies have
all four terminals on W. The KLayout LVS deck drops such a transistor (see KLayout LVS below), so
LVS cannot tell a row drawn with `dummies 2` from one drawn with `dummies 1`, and only this rule
sees the difference. A row with one dummy too many at its start fails with both counts:

    row_dummy_extra_start dummies   FAIL  row at y 0.500 ends in 2 dummy gates at its start and 1 at its end, expected 1 at each

That line comes from `checks/invariants.py` at d67d1e3 on the fixture `row_dummy_extra_start` of
`make test-layout`, judged against fx_row_base's dict and netlist as the case of that name does.

A mirror unit is found by its connections, not by where it was drawn. Its gate is on R, one side of
its channel is on SRC, and the other side is either an output port or, with cascodes, an inner net
that only cascode gates (gate on VC) lead on to an output port. The output so reached is the unit's
letter. A unit that drains onto SRC or onto a net that reaches no single output fails the units rule
with its place. The letters come from the netlist's ports, so the rule needs the dict's `w`, `l`,
`fingers`, `ratio` and `cascode` written in the cell file; the library's defaults are not assumed.
A diode-connected reference without cascodes has its gate on its drain, which is why a dummy is a
gate on its own source or body, or on both source and drain, and not merely on its drain.

Every rule gives the same verdict in all eight orientations of a cell, because blocks place cells
turned and mirrored. A mirror's rows are found from its unit gates, along the axis on which source
and drain flank each gate, so the unit pitch (the finger pitch times `fingers`) and the row pitch
are each taken on their own axis. The array's centre is the centroid of the letters that hold the
dict's count and can sit on the centre, so a letter with a unit too many or too few is the only one
named, and the others keep their verdict. A ladder's chain is walked from whichever end holds BOT.

A ladder body is the PolyRes marker (128/0), because IHP draws no GatPoly under an rppd body. The
rule also asks for EXTBlock over every body, because Magic writes rppd without it, the build adds it,
and the kit's DRC passes a ladder that lacks it (its LVS then finds no resistor at all). Its
heads are the GatPoly pieces that touch it, and their nets come from the same extraction as the
gates' nets, through contacts and Metal1.

A body is judged as drawn, not by its outline box, because a notch or a neck changes the
resistance and leaves the box alone. A body that is not a plain rectangle fails with its area and
its resistance in squares, summed slice by slice along its length:

    ladder_vth     ladder    FAIL  body 2 is not a plain 1.000 x 38.500 um rectangle: 36.500 um2, 42.500 squares where the dict gives 38.500 (+10.39 %)

That line is the fixture `ladder_body_narrowed` of `make test-layout` (clean-clone `.ci/run` of
ca9bbd2), in which the first unit is cut to half its width over 4 µm at mid-length. By hand the body
holds 34.5 µm at 1.0 µm wide and 4 µm at 0.5 µm, 34.5 + 8 = 42.5 squares and 38.5 − 2 = 36.5 µm², so
the unit is 10.4 % high. The chain's nodes must be distinct nets. A unit with both heads on one net
fails as shorted, and a node on the net of an earlier node fails with the units between them, even
where the nets carry no tap label.

The kit's derivation takes a ptap as pSD Activ outside NWell, so an n-well drawn over part of a ptap
ring cuts that part out of the derived ring, and what is left may still be closed. The ring rule
therefore also reads each tap ring as drawn, pSD Activ or Activ without pSD with a hole in it, and
judges the wells against that: a ptap ring that an n-well overlaps fails, with the overlap in µm² and
a point on it, and the plate wells must lie inside the hole of the drawn ring.

    moscap_p_12    ring      FAIL  ptap ring's tap diffusion lies inside an n-well over 7.16 um2, first at (-0.230, 7.075); ...

That line is the fixture `cap_ring_in` in `make test-layout`, from the clean-clone `.ci/run` at a161456.
The overlap agrees with the drawing: the ring moves 0.56 µm in, 0.16 µm past the 0.40 µm gap to the
well, along the well's left and right sides (14.93 µm each) and its top (15.20 µm less the two
corners already counted), 0.16 × (14.93 + 14.93 + 14.88) = 7.16 µm².

The check reads flat primitive cells only. A GDS whose top cell holds instances of subcells is
refused before any rule runs, with one line that says so, because the rules would read the top
cell's own shapes and send you after missing labels and gates.

Only diffusion closes a ring. Metal bridging a gap in the tap diffusion does not, because carriers
pass under the metal. Centroids are computed exactly from the gate polygons, so the 5 nm limit is not
blurred by rounding.

Each cell prints one line a rule and its run time:

    pair_n_2d      ring      PASS  24 gates in the hole of a closed ring of their kind, outer ptap ring on B with 1 hole
    pair_n_2d      centroid  PASS  A (5.4300, 4.4800) B (5.4300, 4.4800) um, dx +0.00 dy +0.00 nm

The odd-count offset of mirror_odd (BAARRBBA, fingers 2, l 0.5 µm) was worked out by hand. A unit is
two fingers at a gate pitch of 0.5 + 2 × 0.19 = 0.88 µm, so the unit pitch is 1.76 µm. A sits at
units 1, 2 and 7, whose mean 10/3 lies 1/6 unit left of the centre 3.5, and B at 0, 5 and 6, 1/6 unit
right. That is 0.2933 µm, which the check prints as `A dx -293.33` and `B dx +293.33` (case
`mirror_odd_least` in the clean-clone `.ci/run` of b0ece0c), and as `dy` with the same least offset
when the cell is turned by 90° (case `orient_mirror_odd` at ca9bbd2). In fx_mirror_a_end (ABRRBAA)
R and B average unit 2.5, the centre of ABRRBA, and A sits at units 0, 5 and 6, 7/6 unit right of
it, 2.0533 µm, which the check prints as `A dx +2053.33` (case `mirror_a_end` at ca9bbd2).

The centroid of pair_n_2d was worked out by hand from the drawn coordinates. Gate i of a row (dummies
included) is centred at x = 0.59 + 0.88 i µm, so both A and B average i = 5.5 and x = 5.43 µm. Row 0
is centred at y = 1.00 µm and row 1 at y = 7.96 µm, so each side has four gates in each row and
y = 4.48 µm. The test `hand_centroid_pair_n_2d` compares the check's figure with these values, and the
same is done for the off-centre fixtures (AABB at x = 3.67 and 7.19 µm, ABBB over BAAA at y = 6.22
and 2.74 µm).

## KLayout LVS

The kit's deck reads CDL. A kit transistor called as a subcircuit (`XA1 DA GA S B sg13_lv_nmos ...`),
as the netlists in `cells/` are written for ngspice, is read as nothing at all, and the deck then
reports a mismatch against an empty reference. The script therefore writes a CDL copy of the netlist
into the run folder, in which each such call becomes an M element (`XA1` to `MXA1`) and every other
line is kept. The deck also drops a layout transistor whose four terminals are on one net (a MOSCAP
dummy) but keeps that transistor in the reference, so such lines become comments in the copy. A
missing MOSCAP dummy is therefore not seen by this LVS (case `moscap_no_dummies` passes), and the
dummies rule of the invariant check is what catches it. The deck reads a kit resistor called as a
subcircuit (`XR1 BOT T1 B rppd ...`) as nothing too, so such a call becomes an R element (`RXR1`),
and a resistor with both ends and its body on one net (a ladder's dummy) becomes a comment, because
the deck drops it from the layout. The deck finds an rppd only where EXTBlock covers it, which is why
a ladder GDS without EXTBlock fails this LVS (case `ladder_no_extblock`). `run_lvs.py` exits 0 on a mismatch as well, so the verdict is read from its log: the
check passes only on "Congratulations! Netlists match." with a report written, and fails on a
mismatch, a missing file, a netlist without the cell's subcircuit, a crash or a run over 600 s.

## Tests

The fixtures are GDS files made at test time by two generators, because the project commits no GDS.
`tests/layout/fixtures.tcl` draws pairs, mirrors, MOSCAP arrays, ladders and device rows through the
library in Magic, with the pattern readers replaced so that it draws the off-centre patterns and
wrong counts the dict check refuses. `tests/layout/fixtures.py` edits copies of the built cells and
of the drawn fixtures in KLayout, and writes every pair, mirror, MOSCAP, ladder and device row cell
and eleven failing fixtures in eight orientations to `build/tests/layout/orient/`. A case that fails
and is listed in `tests/layout/known_misses` or `tests/lvs/known_misses` is printed as a miss and
does not fail CI. The LVS list is empty, and the layout list holds the three cases of an extra end
dummy in a pair, mirror or MOSCAP array (see Limits).

| case | layout | expected |
|---|---|---|
| ring_closed, pair_closed, pmos_closed | a lone ptap ring, pair_n_1d, pair_p_1d | pass |
| gap_side, gap_corner | pair_n_1d with a 0.2 µm gap in the right side, or at the lower left corner | ring fails, 0 holes |
| ring_floating | pair_n_1d with the ring's contacts removed | ring fails, not on a port net |
| ring_two_holes, second_ring | a ptap bar across the hole, a second small ring beside the cell | ring fails |
| gate_out_right, gate_out_left | an NMOS outside the ring, right or left | ring fails, 1 of 13 gates |
| nmos_in_ntap | pair_n_1d with its ring made an ntap ring in an NWell band | ring fails |
| pmos_in_ptap, pmos_other_well | pair_p_1d with a ptap ring, or with its ring in a separate NWell | ring fails |
| aabb, bbaa | AABB and BBAA pairs | centroid fails, dx −3520 and +3520 nm |
| 2d_one_unit_up, 2d_one_unit_down | ABBB over BAAA, and BAAA over ABBB | centroid fails, dy +3480 and −3480 nm |
| a_right_20nm | one A gate moved 20 nm, dx = 5.00 nm | pass, at the limit |
| a_right_24nm, a_left_24nm, b_right_24nm | one gate moved 24 nm, dx = ±6.00 nm | centroid fails |
| a_taller_19nm | two A gates 19 nm taller, dy = 4.77 nm | pass |
| a_taller_20nm, b_taller_20nm | two gates 20 nm taller, dy = ±5.02 nm | centroid fails |
| dummy_left, dummy_right, dummy_min_left | an end dummy removed | dummies fails |
| cap_closed, cap_nmos_closed | moscap_p_6, moscap_n_4 | pass |
| cap_gap_side | moscap_p_6 with a 0.2 µm gap in the right side of its ring | ring fails, two outermost tap regions (the ring and an ntap stripe) |
| cap_well_out | moscap_p_6 with a second n-well outside the ring | ring fails, 1 of 2 n-wells outside |
| cap_ntap_ring | moscap_p_6 with its ring made an ntap ring in an NWell band | ring fails, outer ring is ntap |
| cap_ring_in | moscap_p_12 with its ptap ring pulled in 0.56 µm on the left, right and top sides, over the plate well | ring fails, 7.16 µm² of the ring inside the n-well |
| cap_well_grown | moscap_p_12 with its n-well grown 0.6 µm into the ring | ring fails, the ring inside the n-well |
| cap_dummy_left, cap_dummy_right | an end dummy removed from moscap_p_6 or moscap_p_12 | dummies fails |
| pair_dummy_extra, mirror_dummy_extra, cap_dummy_extra | pair_n_1d, mirror_tail and moscap_p_6 drawn with one dummy more at each end than their dicts give, against those dicts | dummies fails, one dummy more at each end than the dict gives |
| mirror_taps_counts, mirror_odd_least, mirror_tail_ring | mirror_taps, mirror_odd, mirror_tail | pass; mirror_odd at the least offset, ±293.33 nm |
| mirror_tail_diode | mirror_tail, whose reference is diode-connected | pass; R counts as a unit, not a dummy |
| mirror_a_more, mirror_b_more | ratio R 2 A 2 B 2 drawn ABRARBA (A has one unit more than B) and BARBRAB (B one more than A) | units fails, naming A or B with 3 units where the dict gives 2 |
| mirror_a_left, mirror_a_right | ratio R 2 A 2 drawn AARR and RRAA | centroid fails, A at −1760 and +1760 nm |
| mirror_odd_far | ratio R 2 A 3 B 3 drawn AAARRBBB | centroid fails, A at −4400 nm where the least is 293.33 nm |
| mirror_unit_long, mirror_cascode_long | mirror_odd with one unit gate, or one cascode gate, 10 nm longer | units fails, naming the gate and its W/L |
| mirror_gap, mirror_dummy_left | mirror_tail with a 0.2 µm gap in its ntap ring, or its left dummy removed | ring or dummies fails |
| mirror_missing_dict, mirror_garbled_gds, mirror_no_ratio, mirror_garbled_ratio | mirror_taps with a missing cell file, a garbled GDS, a cell file without `ratio`, or a ratio without its last count | read or units fails |
| ladder_vth_chain | ladder_vth | pass |
| ladder_taps_swapped | ladder_vth with the labels T1 and T2 swapped | ladder fails, T1 at node 2 and T2 at node 1 |
| ladder_unit_short | ladder_vth with one unit's body 0.1 µm shorter | ladder fails, naming the body and its size |
| ladder_dummy_gone | ladder_vth with its first dummy body removed | ladder fails, 5 bodies |
| ladder_no_extblock | ladder_vth with its EXTBlock removed | ladder fails, 6 of 6 bodies outside EXTBlock |
| ladder_gap | ladder_min with a 0.2 µm gap in its ring | ring fails, 0 holes and 4 of 4 resistor bodies in no ring |
| ladder_body_narrowed | ladder_vth with its first unit cut to half width over 4 µm at mid-length, outline box kept | ladder fails, body 2 at 42.500 squares against 38.500 (+10.39 %) |
| ladder_body_notch_5nm | the same cut 5 nm deep over 1 µm, one grid step | ladder fails, body 2 at 38.490 µm² |
| ladder_sparse_taps | fx_ladder_sparse, five units with only T2 labelled | pass |
| ladder_unit_strapped | fx_ladder_sparse with Metal1 from the bottom to the top head of unit 4, whose nodes carry no label | ladder fails, unit 4 shorted |
| ladder_units_bridged | fx_ladder_sparse with Metal1 joining nodes 1 and 3 | ladder fails, units 2 to 3 shorted |
| mirror_a_end, mirror_b_start | ratio R 2 A 2 B 2 drawn ABRRBA with one more A unit at the right end, or one more B unit at the left | units fails; centroid fails naming only the extra letter, at +2053.33 or −2053.33 nm |
| row_buffer_cells, row_base | row_n_hold, and fx_row_base (a 3, b 3 and c 2 fingers, a sharing its source with b, a gap dummy before c) | pass; fx_row_base with one end dummy at each end, its gap dummy not counted |
| row_finger_fewer, row_finger_more | a drawn with 2 or 4 fingers, judged against fx_row_base's dict | row fails, a holds 2 or 4 fingers where the dict gives 3 |
| row_drain_moved | fx_row_base with a's second drain contact cut from da's track and joined to db's | row fails, two fingers on ga between s and db and a with 1 finger |
| row_dummy_as_finger | fx_row_base with the left dummy's bar cut from the ring and joined in poly to a's bar | row fails, a finger on ga between B and da; dummies fails, 0 at the start |
| row_dummies_two | fx_row_dummies (fx_row_base drawn with `dummies 2`) against its own dict | pass, two end dummies at each end |
| row_dummy_extra_both, row_dummy_extra_start, row_dummy_extra_end | fx_row_dummies, and fx_row_dummies with the outer bar of its right or left end dummy cut, against fx_row_base's dict (`dummies 1`) | dummies fails, 2 and 2, 2 and 1, or 1 and 2 end dummies where the dict gives 1; row passes |
| row_dummy_fewer_end, row_dummy_fewer_both | fx_row_dummies with its right outer dummy cut, and fx_row_base, against fx_row_dummies's dict (`dummies 2`) | dummies fails, 2 and 1, or 1 and 1 end dummies where the dict gives 2 |
| row_order, row_wider, row_other_type | fx_row_base against a dict with the devices in the order a c b, with `w 1.5`, or as PMOS | row fails, naming the order, the W/L or the device type |
| row_garbled_devices, row_two_nets, row_no_nets | row_min against a cell file whose device list ends in a name, whose c has two nets, or that has no `nets` | row or read fails |
| orient_CELL | every pair, mirror, MOSCAP, ladder and device row cell turned by 0, 90, 180 and 270°, each also mirrored | each rule's verdict and the exit status equal the unrotated run's |
| orient_gap_side, orient_fx_mirror_odd_far, orient_fx_aabb, orient_ladder_taps_swapped, orient_ladder_body_narrowed, orient_ladder_unit_strapped, orient_row_drain_moved, orient_row_dummy_as_finger, orient_fx_row_dummies, orient_row_dummy_extra_start, orient_row_dummy_extra_end | those failing fixtures in the same eight orientations | each rule's verdict equal to the unrotated run's |
| no_labels, no_ga_label | every label, or GA, removed | labels fails |
| empty_gds, garbled_gds, missing_gds, wrong_top_cell | bad layout files | read fails |
| two_pairs, wrapped_pair | two pair_n_1d instances under a new top cell, and one under a top cell of its own name | read fails, the top cell holds instances |
| missing_dict, garbled_dict, quoted_dict, unknown_primitive, dict_without_dummies, missing_netlist, netlist_without_subckt | bad cell files and netlists | read fails |
| match_n_1d, match_p_1d, match_moscap | cells against their own netlists | LVS passes |
| moscap_unit_short | moscap_p_6 with one unit written as a dummy | LVS fails |
| moscap_no_dummies | moscap_p_6 against a netlist without its dummies | LVS passes (the deck drops shorted devices) |
| a_finger_short, b_finger_short | A or B with one finger fewer in the netlist | LVS fails |
| gate_swap | XA1's gate on GB | LVS fails |
| missing_netlist, empty_netlist, no_subckt, other_cell_netlist, missing_gds, text_gds | bad inputs | LVS fails |
| match_mirror, match_ladder | mirror_taps and ladder_vth against their own netlists | LVS passes |
| mirror_a_short | mirror_tail against a netlist with one A unit fewer | LVS fails |
| ladder_taps_swapped | ladder_vth against a netlist with T1 and T2 swapped | LVS fails |
| ladder_no_extblock | ladder_vth with EXTBlock removed, against its own netlist | LVS fails |
| cdl_rewrite, cdl_shorted, cdl_resistor | the CDL written for a fixture netlist (MOS, MOSCAP dummies, rppd units and dummies) against a hand-written one | equal |

The planted fault `guard_ring_gap` (`tests/cases/faults/guard_ring_gap.patch`) stops the right side of every
guard ring 0.2 µm short of the top side. The sign-off's faults check applies it to a copy, rebuilds the
cells and runs `make check-invariants`, which must fail with "ring is one region with 0 holes".
The fault `mirror_unit_taken` (`tests/cases/faults/mirror_unit_taken.patch`) drains the first A unit of a
mirror's first row onto SRC, so A holds one unit less than its dict gives, and `make check-invariants`
must fail with "A holds 3 units (6 fingers), the dict gives 4" (mirror_taps and mirror_tail).
The fault `row_drain_on_source` (`tests/cases/faults/row_drain_on_source.patch`) draws, in every device
row, the first drain contact of the first device with more than one on that device's source, and
`make check-invariants` must fail with "sw_n holds 7 fingers, the dict gives 8" (row_n_sw, and five
other rows with their own devices). row_n_leg and row_min have no such drain and pass.

## Run times

These times come from `.ci/run` on a clean clone with an empty HOME, at the commit that added the
checks (ded6a59), on this machine's 8 cores. The invariant time is the check's own line, extraction
included, and Python's start adds about 0.3 s a run. The LVS time is the script's line, with five
cells running at once.

| cell | invariants | KLayout LVS |
|---|---|---|
| pair_n_1d | 0.03 s | 9.9 s |
| pair_n_2d | 0.04 s | 9.5 s |
| pair_n_min | 0.02 s | 9.7 s |
| pair_p_1d | 0.03 s | 10.0 s |
| pair_p_buf | 0.07 s | 10.7 s |

## Limits

The centroid and dummy rules know the diff_pair's gate nets (GA and GB), and the mirror rules the
mirror's fixed nets (R, VC and SRC). A ladder's bodies must stand in one row. A row is one diffusion region, so a layout that splits one row of
units into separate diffusions must end each piece in dummies. The ring rule takes the outermost tap
region of the GDS as the primitive's ring, so it is run on each primitive's own GDS; a GDS with
subcells is refused, and a block needs each of its primitives checked on its own until blocks are
checked with the stage and bias layouts.

