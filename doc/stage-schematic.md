# The stage at schematic level

The stage is the charge-pump 1.5-bit stage of the thesis (Figure 4.3, section 4.2.2) on the voltage
plan of `doc/voltage-plan.md`. Its netlist is `blocks/stage/stage.spice`. It places four
`moscap_p_dense` cells as C1 to C4, the two residue buffers of `blocks/stage/buffer.spice` and the
sub-ADC of `blocks/subadc/subadc.spice`, and wires them with kit transistors as switches and gates.
There is no layout yet, so the sign-off holds the stage's rows (residue gain, linearity and settling,
and the supply current) to this netlist, and prints the stretch rows buffer_gain and sampled_noise on
it. The two threshold rows belong to the sub-ADC, the block that decides, and are held to its own
netlist (see *Sub-ADC* below). Every element is a kit device or a library cell, and the ideal
sources live in the benches only.

## Ports

The port order is the one of the plan (section 3.3), shared by the symbol and the model that come
later.

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.2 V and ground |
| vinp, vinn | in | differential input, common mode vcm |
| vrefp, vrefn | in | references, 0.50 and 0.10 V (Vref = 0.4 V) |
| vcm | in | 0.30 V, the sub-DAC's middle level |
| vb | in | 0.90 V, the plates x2, x3, y2, y3 in Φ1e |
| phi1, phi1b | in | Φ1 and its complement |
| phi1e, phi1eb | in | Φ1e, which falls 0.3 ns before Φ1, and its complement |
| phi2, phi2b | in | Φ2 (9 ns) and its complement |
| ibufp, ibufn | in | bias taps of the two buffers, taps 1 and 2 of the bias cell, each sinking from its buffer's mirror (25 µA at tt) |
| resp, resn | out | residue, resp from y4 and resn from x4 |
| d1, d0 | out | latched decision: 10 above +Vref/4, 01 between, 00 below −Vref/4 |

## Circuit

In Φ1 x1 and y1 track vinp and vinn, x4 and y4 track vinn and vinp, and the wells of C1 to C4
(x2, x3, y2, y3) sit on vb until Φ1e falls. In Φ2 x1 and y1 go to the sub-DAC's levels, x2 joins x3
and y2 joins y3, and each buffer drives its residue from x4 or y4. The comparators decide when Φ1
falls and the latches hold the decision through the next Φ1.

| part | devices | notes |
|---|---|---|
| C1 to C4 | `moscap_p_dense` | gate on x1, x4, y1, y4, well on x2, x3, y2, y3 |
| input switches | NMOS 10/0.13 µm in 2 fingers at x1 and y1, NMOS 4/0.13 µm at x4 and y4 | closed in Φ1 |
| vb switches | PMOS 10/0.13 µm in 2 fingers, one at each well node | closed in Φ1e |
| charge-sharing switches | PMOS 10/0.13 µm in 2 fingers, x2 to x3 and y2 to y3 | closed in Φ2 |
| sub-DAC | six NMOS 10/0.13 µm in 2 fingers, x1 and y1 to vrefp, vcm or vrefn | selected by three NOR gates of Φ2 and the decision |
| residue buffers | two `buffer` | on in Φ2, inputs equalized in Φ1 (below) |
| sub-ADC | `ladder_vth`, two `moscap_p_6` as tap bypass, two comparators, two set-reset latches, the d0 gate | `blocks/subadc/subadc.spice` |

The sub-DAC puts x1 on vrefp and y1 on vrefn for the code 10, both on vcm for 01, and x1 on vrefn and
y1 on vrefp for 00, so the residue's common mode is vcm by construction.

Each comparator is a StrongARM latch with PMOS inputs, because the inputs and taps sit at 0.1 to
0.5 V. It has two `pair_p_1d` cells on one tail, one for the input and one for the reference, so it
compares vinp − vinn with refp − refn. It resets while Φ1 is high and decides when Φ1 falls. The
ladder `ladder_vth` (four 10 kΩ units from vrefp to vrefn) gives t1 = 0.20 V, t2 = 0.30 V and
t3 = 0.40 V. The upper comparator takes t2 − t1 = +0.1 V and the lower one t1 − t2 = −0.1 V. One
ladder unit is 0.1 V, so a tap moved by one unit moves its trip point by 100 mV, against the 75 mV
that the fault ladder_tap_off_by_one needs. Both comparators use t1 and t2 with opposite signs, so
each tap carries one gate of each comparator side. t3 is left unused.

### Sub-ADC

The sub-ADC (`blocks/subadc/subadc.spice`) is a block of its own in the sign-off, because the two
threshold rows bind to it. Its inputs are the stage's own inputs and references, so nothing else
in the stage moves its trip points, and its threshold bench runs it alone. It has no layout yet,
so the rows are held to this netlist.

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.2 V and ground |
| vinp, vinn | in | the stage's differential input |
| vrefp, vrefn | in | the stage's references, across `ladder_vth` |
| phi1 | in | Φ1: the comparators reset while it is high and decide when it falls |
| d1, d0 | out | latched decision, held until Φ1 falls again |
| d1b, d0b | out | their complements, for the sub-DAC's selection gates |

## What the benches found

Two faults of the first netlist showed on the residue bench and were mended before the figures
below. Both runs were made during this work on netlists that were not committed.

**Tap kick.** With the comparators on t3 − t2 and t1 − t2 and bare taps, the trip points came out at
−30 and +10 mV at tt instead of ±100 mV. When a comparator's tail turns on, its common source jumps
by about 0.7 V and lifts the reference gates through their gate-source capacitance, and the taps,
at 7.5 to 10 kΩ, moved by about 0.3 V during the decision. The reference pair then carried less
current than the input pair and the threshold shrank. A `moscap_p_6` on each used tap, with its
well on VDD so that it stays inverted, now takes the kick. With the taps split between the two
comparators as above, a run of the sub-ADC alone at tt in 5 mV steps put the trip points between
−105 and −100 mV and between +100 and +105 mV.

**Pair charge in Φ1.** With the buffer's tail off in Φ1, its pair's common source floated down to
the lower of its two gates, which were x4 and the output, still at the last residue. The pair's
gate charge on x4 at the end of Φ1 therefore depended on the last residue, and when Φ2 turned the
pair on x4 moved by about 3.7 % of the residue's step. The residue bench showed 15 mV at each code
change and dev_mv of 11.1, 11.4 and 12.3 mV at tt, ff_cold and ss_hot, against 8 mV.
The buffer now has a fourth control, `eq`, which the stage ties to Φ1. While it is high the pair's
feedback gate and its common source sit on inp, so the pair holds no channel charge at all, and in
Φ2 the feedback gate is switched back to the output. The charge the pair then takes from x4 is the
same at every input and in both halves, so it leaves the residue. The study benches give the
buffer this clock with 0.4 ns gaps on both sides of Φ2.

## Benches

Every bench drives the stage from ideal clocks, inputs and references (`benches/stage_clocks.spice`).
In the residue, settle, supply, noise and cap_mismatch benches a second `stage`, clocked in
antiphase on its own supply and references, is the load. Its Φ1e is the bench's phi2e,
which falls 0.3 ns before Φ2 does, so the residue is read 8.7 ns after Φ2 rises (both edges at
50 %). The buffer bench runs the stage alone, and the threshold bench runs the sub-ADC alone on
the stage's Φ1, supply and references.

The buffers' tails come from one instance of the bias cell (`blocks/bias/bias.spice`) in every
bench that holds a buffer, never from ideal sources. The cell sits on the stage's VDD, taps 1 and
2 feed the stage's ibufp and ibufn, and taps 3 and 4 feed the load stage's. Where no load stage
is placed (buffer, threshold_stage), taps 3 and 4 sink from the diode loads of
`benches/tap_load.spice`, which the bias benches use too. A zero-volt source in series with each
tap, Vtap1 to Vtap4, measures its current. Each deck includes `benches/bias_check.spice`, which
starts every operating point from the running loop with a `.nodeset` on the cell's pd, ref and vc,
as the startup bench does, because a constant-gm cell also rests in a state with no current. Its
`.control` block then runs an operating point before the deck's own analysis and stops the run
with `error: bias taps not running` and no figure unless every tap lies within a factor of two of
the 25 µA design value. Otherwise it prints `tap_ua`, the mean of the four taps, which every
bench's figure line then carries. Each transient finds its own operating point from the same
`.nodeset`. The check reads the taps once, at its own operating point, and not again after a deck
changes a parameter.

`residue` (`benches/residue.sp`) steps the differential input from −0.4 to +0.4 V in 41 levels of
20 mV, one a cycle, after two cycles at the first level. At the load's Φ1e falling edge of every
cycle it writes the input, the residue and the stage's own d1 d0 to `residue.dat`.
`benches/residue.py` then puts each point in the segment that its code names, finds each trip point
as the midpoint of the two points where the code changes, leaves out points closer than 5 mV to a
trip point, and fits a least-squares line to each segment. It prints `gain` (the least of the three
slopes), `dev_mv` (the largest deviation from its own segment's line), each segment's gain and
deviation, and both trip points. A code 11, a mid-level code, a code that falls or skips a segment,
or a segment with fewer than three points prints gain = 0 and dev_mv = 1000, which fail both rows.
The deck uses Gear integration, because the trapezoidal rule stopped one sweep on a time step too
small. The staircase moves x4 and y4 by 10 mV a cycle, so its figures leave out the memory of a
full-scale step that inputs in random order show.

`settle` (`benches/settle.sp`) sets the input to −0.4, +0.4, −0.4 V and so on, one a cycle, so each
residue is full scale and of the opposite sign to the one before, and the buffer is off for the
whole Φ1 between them. Cycle 3 is the rising step and cycle 4 the falling one. The residue is read
at the 50 % point of the load's Φ1e fall, the sampling instant. Two more runs of the same deck
freeze every clock in the middle of Φ2 of cycle 3 or of cycle 4, hold that Φ2 for 200 ns, and then
let the load's Φ1e fall with the edge of a cycle (`trelease` of `benches/stage_clocks.spice`). The
final value is read at the 50 % point of that edge. Both reads sit on the same edge, because the
load pulls the residue towards zero while its Φ1e falls. At its 50 % point the pull is 0.42 % of
the residue at tt, 0.72 % at ss_hot and 1.27 % at the slow, cold crossing (a probe of the settle
runs' decks at e1c76ff; the deck's transients have not changed since).

The held nodes leak, so once the residue has settled it droops along a straight line through the
held Φ2, by 0.0023 mV/ns at tt and 0.0124 mV/ns at the fast, hot crossing (*Results* and
*Crossings*). A 9 ns phase holds only the droop up to its sampling instant, so the deck takes it
out of the final value. It reads the held residue 20 ns after Φ2 rises and 1 ns before the
release edge begins, and moves the read on the release edge back along that line to the sampling
instant. If the residue halfway between lies more than `bend_max` (0.05 mV) off the line, the deck
stops with an error, because the residue is then still settling. The largest bend at the corners
and crossings is 0.021 mV, at the fast, hot crossing, and a copy at reltol = 1e-4 reads the same
to 0.0001 mV, so that bend is the droop's own and not the integration's. For a pole of 20 ns or
faster, a bend under 0.05 mV leaves at most 0.11 mV out of the figure (0.03 % of the residue), for
100 ns at most 0.30 mV and for 200 ns 0.80 mV (hand figures of a single pole read as the deck
reads it). A slower pole is nearly straight over the hold: 2 % of the residue on a pole of 1 µs
bends it by 0.029 mV, and the deck reads it as a droop (the listed miss
`deck_settle_slow_pole_1us`). Such a pole shows as a droop away from zero, and the stage's droop is
towards zero at every corner and crossing.

The deck prints `error_pct`, the larger of the two errors as a share of the final residue, each
error, both final values, `sample_ns`, the measured time from Φ2 rising to the sampling instant,
`droop_rise_mv_ns` and `droop_fall_mv_ns`, the slope of each held residue towards zero, and
`bend_mv`, the larger distance off the line. All three runs take steps of 0.1 ns at most. In a
plain ngspice run of a single RC pole of 1.7 ns, steps of 0.5 ns read its error at 8.5 ns 2.5 %
low and steps of 0.1 ns 0.13 % low. If you change the step, change it in all three runs.
A copy with steps of 0.05 ns in all three runs reads 0.031 % at tt and 0.201 % at ss_hot, against
0.022 and 0.202 % with 0.1 ns, and a copy at reltol = 1e-4 reads 0.011 % at the fast, hot crossing
against 0.009 % (`benches/simulate.py --edit` at eeccce5). Between these copies the final values
move by up to 0.28 mV, about the deck's reltol of 1e-3, and the read at the sampling instant moves
with them, so expect the figure to hold to about a hundredth of a percent.

`threshold` (`benches/threshold.sp`) finds both trip points of the sub-ADC in one transient. It
places the sub-ADC alone, with the stage's Φ1 from `benches/stage_clocks.spice` and its own
sources for VDD, vrefp and vrefn, and feeds vinp and vinn about vcm. After two cycles at vin = 0
it tests the upper comparator in even cycles and the lower one in odd cycles, starting at +0.1 and
−0.1 V. A bench-side successive-approximation register, a master and a slave sample-and-hold of
ideal switches and capacitors, reads the sub-ADC's d1 d0 in Φ2 and moves that comparator's next
input away from its decision by 51.2 mV, then 25.6 mV and so on, eight steps for each comparator,
so the last input tested lies within 101.6 mV of the ideal trip and the trip is found to ±0.4 mV.
The deck writes every tested input and its code to `threshold.dat`, and `benches/threshold.py`
checks that each input followed the decision before it, takes the trip as the last input moved by
the last step, and prints `error_mv` (the signed error of the comparator with the larger error),
`error_hi_mv`, `error_lo_mv` and both trip points. A comparator whose eight decisions are all the
same never trips in the searched range and prints ±1000 mV, and a code 11 or a mid-level code
prints error_mv = 1000, which fail the row. A search whose inputs did not follow its decisions
stops the script. Code 10 hides the lower comparator, so in a lower search it counts as above that
trip. The deck uses Gear integration at reltol = 1e-4 with steps of 0.2 ns at most. The
trapezoidal rule, and one Monte Carlo sample at 0.5 ns, stopped on a time step too small while a
comparator decided, and at reltol = 1e-3 a mismatch sample's trip moved by up to 10 mV (see
*Sub-ADC thresholds* below).

`threshold_stage` (`benches/threshold_stage.sp`, a study with no row) is the same search with the
whole stage in place of the sub-ADC, as the threshold rows were measured before they moved to the
sub-ADC. It is kept as the second simulation of the threshold bench. Both decks take the search,
its record, its integration settings and its `.control` block from
`benches/threshold_search.spice`, and differ only in what they place.

`supply` (`benches/supply.sp`) cycles the input through five levels from −0.4 to +0.4 V in 0.2 V
steps, one a cycle, after two warm cycles, and integrates the charge of each of the stage's own
sources over the five cycles. It prints `current_ma`, the mean VDD current plus the positive mean
current of each of vrefp, vrefn, vcm and vb, so that the ladder's current counts once (at vrefp),
and each part. The bias cell's own supply is a branch of the stage's VDD source behind a sense
source, so `idd_ma` and `current_ma` count it exactly once, as the row defines the figure. The
deck also prints the parts `stage_ma` (the stage alone), `bias_ua` (the cell's own branches) and
`taps_ua` (taps 1 and 2, which run through the buffers' mirrors from the stage's VDD and are
inside `stage_ma`). Taps 3 and 4 draw from the load stage's supply, which the figure leaves out.
A DUT whose own share draws less than its two tap currents fails the run.

`buffer` (`benches/buffer.sp`) measures each buffer's open-loop gain inside the stage. After one
cycle it freezes every clock in the middle of the second Φ2, so each buffer holds its residue in
unity gain with x4 or y4 floating on the capacitors. Then vrefp, vrefn and vcm step together by
+10 mV in one run and −10 mV in another. Whatever the code, x1 and y1 follow and move x4 and y4
through C1 and C2. The closed-loop gain g is the change of the output over the change of x4,
taken from the difference of the two runs so that the slow leak of x4 cancels, and A0 = g/(1 − g).
This runs at vin = −0.4, 0 and +0.4 V, so each buffer is measured near 0.12, 0.30 and 0.52 V.
Taps 3 and 4 of the bias cell sink from diode loads. It prints `a0_db` (the least of both buffers at every level), each buffer's least and each level.
A level where g is 1 or more gives no A0, and the run stops with an error that names it. In
runs at tt on copies of the deck during this work, reltol = 1e-5 moved a0_db by 0.002 dB and
steps of 5 mV by 0.03 dB.

`noise` (`benches/noise.sp`) follows eq. 4.25 to 4.27 with two `.noise` runs on the stage held in
each phase. For Φ1, the clocks hold Φ1 and the bench integrates the current of the vb source onto
a noiseless 1 pF, because that current is the charge that the bottom-plate switches freeze when
Φ1e falls. C is read from the vb admittance at 1 MHz. The band is 1 MHz to 100 GHz. For Φ2, every
clock is held at its Φ2 level with the load stage in Φ1, and the floating nodes (x4, y4, the
joined wells and each buffer's battery) are tied to their levels through noiseless 1 MΩ
resistors so that an operating point exists. The output is read through a noiseless RC copy of
the load's sampling loop, with R and C from the Φ1 run, from 1 Hz to 100 GHz. Both raw node
voltages keep growing above 100 GHz, because they carry the MOSCAPs' channel noise and the next
stage's own sampling noise, which no switch freezes here. Φ1 counts a quarter at the differential
input (the sampled charge enters as the input does), and Φ2 is divided by 1.80², the least gain
the residue row allows, so that the figure holds at any passing gain. The deck prints `vrms_uv`
only at code 01 with x4 and y4 within 10 mV of vcm. Its `.nodeset` names the comparators'
outputs and set-reset latches of the DUT as well as d1 and d0, because with the bias cell in the
bench the Φ2 operating point at ff_cold found both comparator outputs high and code 11 from d1 and
d0 alone.

`cap_mismatch` (`benches/cap_mismatch.sp`, a study with no row and no fault) runs the residue at
nine levels across ±0.4 V, two cycles each, three times in one deck: as drawn, with an ideal
110 fF capacitor beside C2 and C4, and with it beside C1 and C3. 110 fF is about 10 % of C. It
prints the largest change of the residue over the levels, `shift_mv`, and each variant's.

| bench | prints | row |
|---|---|---|
| residue | gain, dev_mv, gain_lo, gain_mid, gain_hi, dev_lo_mv, dev_mid_mv, dev_hi_mv, trip_lo_mv, trip_hi_mv, points, sample_ns, cpu_s | residue_gain, residue_linearity |
| settle | error_pct, error_rise_pct, error_fall_pct, final_rise_v, final_fall_v, sample_ns, droop_rise_mv_ns, droop_fall_mv_ns, bend_mv, cpu_s | residue_settling |
| threshold | error_mv, error_hi_mv, error_lo_mv, trip_hi_mv, trip_lo_mv, cpu_s | threshold_error, threshold_error_mc (on the sub-ADC) |
| threshold_stage | the same | none (study) |
| supply | current_ma, idd_ma, refs_ua, vrefp_ua, vrefn_ua, vcm_ua, vb_ua, stage_ma, bias_ua, taps_ua, cpu_s | supply_current |
| buffer | a0_db, a0_p_db, a0_n_db, the six levels' gains and outputs, cpu_s | buffer_gain (stretch) |
| noise | vrms_uv, phase1_uv, phase2_uv, phase2_out_uv, vrms_1khz_uv, c_ff, tau_ps and checks, cpu_s | sampled_noise (stretch) |
| cap_mismatch | shift_mv and each variant's | none (study) |

Every bench in the table but threshold also prints `tap_ua`.

The measurements have their own tests in `make test-benches` (`tests/benches/stage.py`, 25 cases, one of them a listed miss).
The residue script runs on written sweeps with known slopes and bends, a trip at +0.12 V, the least
gain and the largest bend in the lower segment in one case and in the upper one in the other, a
point 5.1 mV from the trip that must be fitted and one at 4.9 mV that must not, six bad sweeps
(a code 11, a mid-level code, a code that falls back, a missing segment, an input that falls and a
segment of two points) that must print the failing figures, and a missing file, a garbled line, a line of three
fields, a file with no points and a NaN, which must stop it. Both decks also run on a test stage
(`tests/cases/benches/stage_model.spice`) whose residue has known segment slopes, trips, a bend of known
size, a single pole, a droop and a second pole. The residue deck gives its slopes and its 3.0 mV
bend. The settle deck, with its Φ1e moved to 0.5 ns before Φ2 ends, reads a pole of τ = 1.70 ns
at 8.5 ns, which is e^−5 of the 0.8 V step or 1.348 % of the 0.4 V final value by hand, and
prints 1.337 %. Two more
cases with unequal final values make the rising and then the falling step the larger error. In two
more the load stage pulls the residue 1 % towards zero at the 50 % point of its Φ1e fall,
through a conductance across its inputs that grows as Φ1e falls. Behind a settled residue the deck
must read an error near zero (it prints 0.001 %), and behind the pole of 1.70 ns with unequal
final values it must read the hand figure of the same pole without the pull (1.560 % against
1.572 %), because the pull scales the step and the final value alike. In two more the residue
droops towards zero at 0.01 mV/ns from the rise of Φ2, held or not. Behind a settled residue the
deck must read an error near zero (it prints 0, with a final value of 0.399916 V for 0.399916 V
by hand and a droop of 0.0100 mV/ns), and behind the pole of 1.70 ns with unequal final values
the hand figure of the pole alone (1.560 % against 1.572 %). In the last two, 2 % of the residue
follows a second pole from zero, which leaves it short at the sampling instant, and the deck must
fail the row by its figure or by a stop. With a pole of 50 ns it stops, the rising residue
1.86 mV off the line, as by hand. With a pole of 1 µs it reads 0.002 % and passes the row, the
listed miss of the settle paragraph above.

The other stage benches have their tests in the same target. `tests/benches/threshold.py`
(26 cases) runs the threshold script on written search records of comparators with known trips:
the worse comparator upper or lower, positive or negative, trips 101.5 mV from the ideal (found)
and 101.7 mV on either side (never flips, so ±1000 mV), an input 15 µV off its search (accepted)
and 25 µV off (stops the script), a code 11, a level of 0.79 vdd (both fail the row) and 0.81 vdd
(accepted), an upper trip below the lower one, and nine unreadable records. The deck itself runs
on a test sub-ADC (`tests/cases/benches/subadc_model.spice`) with trips at +121.3 and −89.9 mV, at +89.9
and −121.3 mV, and with the upper trip out of range, and finds each within the 0.4 mV of its
search. A copy of the deck whose sub-ADC netlist is missing must give no figures.

Every deck test places the test bias cell of `tests/cases/benches/bias_known.spice` in place of
the bias cell. It draws a set current from VDD and sinks set currents at its four taps.
`tests/benches/supply.py` (25 cases) gives the supply deck a test stage that draws a 9 ns pulse
of 500 µA in each 20 ns cycle, which must read 225 µA, a check of its five input levels,
references that source or sink 10 and 6 µA in both orders, vcm and vb currents that reverse
within a cycle, and a missing, a garbled and a disconnected stage, which must fail. Each of these
cases counts the test cell's 60 µA once, and one with 150 µA must read 90 µA more. A test stage
that draws 6 and 2 times its ibufp and ibufn taps in Φ2, on taps of 20 and 30 µA, must read its
hand figure, and the same deck with taps 1 and 2 swapped between the buffers must read 18 µA more
and so differ from it. Two copies of the deck that leave the cell's current out of the figure or
count it twice must each differ from the correct figure by 60 µA. A tap of 12.6 or 49.9 µA runs,
one of 12.4 or 50.1 µA, and a deck with no bias cell, must stop without a figure. It gives the buffer deck a test stage with buffers of A0 = 100 and 40, then
swapped, gains that differ by level, a closed-loop gain above 1 and an input that never moves.
`tests/benches/noise.py` (12 cases) runs the noise deck on a stand-in of ideal capacitors and
resistor switches, whose Φ1 figure must be kT/C (64.18 µV against 64.24 µV by hand) and whose
buffer noise is known (145.27 against 145.54 µV), with unequal capacitors swapped between the
halves, and on a stand-in at the wrong code, and the cap_mismatch deck on an ideal charge pump
(no shift), a pump with parasitics (2.893 mV, as by hand) and an injected charge of both signs.

## Results

The tables set each figure from ideal 25 µA taps (before) beside the same figure with the tails
fed by the bias cell (after). The stage, sub-ADC, buffer and bias netlists are the same in both,
and only the benches differ. The settle figures come from the settle deck as it is now, with the
bias cell only. Every run is `signoff sim --schematic` of one bench at one corner or crossing (the
study benches run on the cells' extracted netlists), made on 2026-12-21 and 2026-12-22 beside
other work on the machine's eight cores, so the CPU times are on the high side.

| runs | before, ideal taps | after, bias cell |
|---|---|---|
| stage benches at three corners | `make stage` at 2042482 | `make stage JOBS=6` at 2157d4a, and noise again with `make stage STAGE=noise JOBS=3` at 060a6f8 |
| study benches and size.tcl | `make sizing` at 2042482 | `make sizing JOBS=6` at 060a6f8 |
| settle at three corners and four crossings | not run | `benches/simulate.py --benches settle --corners tt ff_cold ss_hot --schematic --jobs 7` with the four `--crossing` items of `make stage-crossings`, at eeccce5 |
| bias cell alone (tap and supply currents) | `make bias BIAS="bias startup"` and `BIAS="bias_supply bias_loop"` at 2042482 | `make bias JOBS=6` at 060a6f8 |

The before runs give the figures that earlier versions of this guide took from `make stage` at
eb1c95f and 8530cd9, to the last printed digit. The tap column is `tap_ua` of the after run.

### What the bias cell's currents changed

The cell gives 25.0 µA a tap at tt, 20.8 µA at ff_cold and 32.0 µA at ss_hot, and 18.2 to
37.7 µA at the crossings. A constant-gm cell holds the buffers' gm, not their current, so the
tails now follow the corner.

At tt the buffers get the same DC current as before, and the figures move only by what a real tap
brings that an ideal source does not, most likely its cascode's drain capacitance on the buffer's
diode node. The input capacitance on `buffer_window` reads 1.0 fF more, which was not traced
further.

Where the cell gives more current with slow transistors at 1.08 V (ss_hot, and the rppd-low
crossing at 37.7 µA), the buffer loses headroom. The pair's source rises with its V_SG and the tail
mirror has less voltage left, so the window's upper edge at ss_hot falls from 0.50 to 0.48 V, under
the 0.518 V that x4 reaches at full scale, as DR-28 expected. The settle bench's full-scale steps
end in that region, and still settle to 0.202 % at ss_hot and 0.163 % at rppd low. The faster
slew that DR-27 expected is there (`buffer_step` reads 2.19 ns from Φ2 to 90 % at ss_hot, against
2.58 ns), and the buffer alone, whose input stops at 0.50 V, settles to 0.316 %.

The supply figure now holds the cell's own 57, 47 and 73 µA, and the buffers' current follows
their taps, 122 µA less than before at ff_cold and 138 µA more at ss_hot. The largest figure moves
from ff_cold (0.811 mA) to ss_hot (0.787 mA), under both the row's 1.2 mA and the 1.0 mA that DR-27
sets before layout. The residue's gain and linearity, the sampled noise, the capacitor mismatch and
the stage-level trip points move by little or nothing, and the buffer gain in the stage still has
no figure at ss_hot.

### Residue and settling

| corner | tap (µA) | gain, lower / middle / upper, before | after | least gain, before / after | size.tcl's least gain, before / after | dev_mv, lower / middle / upper, before | after | trip points (mV), before / after |
|---|---|---|---|---|---|---|---|---|
| tt | 25.00 | 1.9023 / 1.9030 / 1.9028 | 1.9023 / 1.9030 / 1.9028 | 1.9023 / 1.9023 | 1.8678 / 1.8662 | 0.45 / 0.18 / 0.53 | 0.47 / 0.18 / 0.55 | ±110 / ±110 |
| ff_cold | 20.83 | 1.9094 / 1.9100 / 1.9099 | 1.9098 / 1.9102 / 1.9100 | 1.9094 / 1.9098 | 1.8809 / 1.8811 | 0.27 / 0.08 / 0.36 | 0.36 / 0.17 / 0.42 | −110, +90 / ±110 |
| ss_hot | 31.95 | 1.8931 / 1.8942 / 1.8932 | 1.8908 / 1.8911 / 1.8904 | 1.8931 / 1.8904 | 1.8649 / 1.8671 | 0.42 / 0.64 / 0.94 | 0.46 / 0.34 / 0.63 | ±110 / ±110 |

Rows 1 and 2 hold at every corner on the schematic, before and after. The three segments agree
within 0.0011, so no code-dependent charge reaches x4, and the middle segment, which DR-16 watches,
is as straight as the others. The trip points are the midpoints of the 20 mV staircase, so they
say only that each threshold lies within 10 mV of ±100 mV. At ff_cold the upper trip lies 0.4 mV
from the +100 mV level of the staircase (threshold bench, below), so the staircase's reading of it
flips with any small change.

The schematic's gain is 0.03 above size.tcl's, because the schematic has no n-well junctions. From
the tt gain and A_buff = 0.9899, (2 + X)/(1 + X) = 1.9217 gives X = 0.085 by hand, which needs about
52 fF on x at the size.tcl capacitances, against the 3 fF that size.tcl assumes for the switches.
The switches' junctions and overlaps are therefore larger than that estimate. The two wells on x
(2 × 34.1 fF) come with the layout's well-junction netlist and add about 0.065 to X, which puts the
gain near 1.85 at tt and 1.84 at ss_hot, above the row's 1.80.

| corner | tap (µA) | error_pct | rising / falling | size.tcl from the bench's τ at 9.0 ns, before / after | buffer alone on buffer_step, before / after | final residue (V) | droop (mV/ns) |
|---|---|---|---|---|---|---|---|
| tt | 25.00 | 0.022 | 0.014 / 0.022 | 0.072 / 0.072 | 0.119 / 0.112 | +0.3914, −0.3918 | 0.0023 |
| ff_cold | 20.83 | 0.019 | 0.019 / 0.011 | 0.013 / 0.052 | 0.078 / 0.073 | +0.3919, −0.3920 | 0.0043 |
| ss_hot | 31.95 | 0.202 | 0.202 / 0.202 | 0.453 / 0.104 | 0.314 / 0.316 | +0.3836, −0.3835 | 0.0013 |

Row 3 holds at every corner on the schematic, under the plan's 0.30 % before layout too, though
without the estimated layout load that the plan adds for that margin. The final residue is the
settled residue at the sampling instant: it is read on the load's sampling edge, so it lies under
the residue just before that edge by the load's pull, and the droop of the held Φ2 after that
instant is taken out (see `settle` in *Benches*). The droop column is the rising step's; the
falling step's agrees within 0.000001 mV/ns. The layout adds wiring and the well junctions to the
load. size.tcl's hand sum, with the tail from the cell's tap, gives 0.072, 0.052 and 0.104 %, more
than the stage's figures at tt and ff_cold and half of it at ss_hot. buffer_step also reads more
than the stage at tt and ff_cold. It takes its final value at the end of a 200 ns held Φ2 and does
not take a droop out.

A second simulation checks the residue deck's integration. The tt sweep run again by `signoff sim
--schematic` on a copy of the deck with the trapezoidal rule at reltol = 1e-4, at commit 8530cd9,
gives gain 1.9022 and dev_mv 0.60, and its points agree with the Gear run's within 0.18 mV. It took
518 s of CPU.

The buffer's study benches (`make sizing`) give:

| corner | tap (µA) | window (V), before / after | bend (mV), before / after | A0 on buffer_window (dB), before / after | A0 on buffer_open_loop (dB), before / after | Cin (fF), before / after | error at 9 ns on buffer_step (%), before / after | Φ2 to 90 % on buffer_step (ns), before / after | two buffers (mA), before / after |
|---|---|---|---|---|---|---|---|---|---|
| tt | 25.00 | 0.06 to 0.56 or more / the same | 0.15 / 0.15 | 40.34 / 40.34 | 41.18 / 41.18 | 17.8 / 18.8 | 0.119 / 0.112 | 1.96 / 1.98 | 0.688 / 0.688 |
| ff_cold | 20.82 | 0.06 to 0.56 or more / the same | 0.13 / 0.13 | 41.28 / 41.25 | 43.11 / 43.32 | 18.0 / 17.8 | 0.078 / 0.073 | 1.55 / 1.79 | 0.812 / 0.700 |
| ss_hot | 31.96 | 0.08 to 0.50 / 0.08 to 0.48 | 0.25 / 0.31 | 39.54 / 41.01 | 38.99 / 38.82 | 18.3 / 19.7 | 0.314 / 0.316 | 2.58 / 2.19 | 0.586 / 0.712 |

The window's upper edge at ss_hot now misses the 0.50 V that the residue needs. The edge was set
by the tail's headroom before: widening the feedback switch to 8 or 16 µm did not move it in two
runs at ss_hot. Two buffers stay within their 0.9 mA at every corner.

size.tcl takes the tail from the tap that the study benches print, six times `tap_ua` of
`buffer_step`, for its hand slew and τ, and prints it at each corner. It assumed the plan's 150 µA
(a 25 µA tap) before. Its supply budget now takes the cell's own branches from `bias_ua` of
`buffer_step` in place of the plan's two branches of 20 µA, and gives 0.775, 0.778 and 0.816 mA
for stage and bias at tt, ff_cold and ss_hot, against 0.758, 0.882 and 0.656 mA before.

### Sub-ADC thresholds

The threshold rows are measured on the sub-ADC alone. The figures in this section come from
`make stage STAGE="threshold threshold_stage"`, `make stage-mc` and `make threshold-fine` at
950b1b9 on 2026-12-21, unless a row says otherwise. The stage-level study bench, with the same
search and the same integration settings, gives exactly the same trip points. With the bias cell
in place of its ideal taps it still does, +104.4 and −104.4 mV at tt, +99.6 and −99.6 mV at
ff_cold and +108.4 and −108.4 mV at ss_hot in both `make stage` runs of the table above.

| corner | trip points, sub-ADC alone (mV) | error_mv | CPU a run (s) | trip points, whole stage (mV) | CPU a run (s) |
|---|---|---|---|---|---|
| tt | +104.4, −104.4 | +4.4 | 18.7 | +104.4, −104.4 | 114.6 |
| ff_cold | +99.6, −99.6 | −0.4 | 18.1 | +99.6, −99.6 | 125.3 |
| ss_hot | +108.4, −108.4 | +8.4 | 18.6 | +108.4, −108.4 | 114.7 |

Row 4 holds at every corner with at least 41 mV to spare. Both trips sit a few millivolts outside
±100 mV and move outwards when the sub-ADC is slow. The comparators' reference pair sits at the
taps' common mode of 0.25 V and the input pair at vcm = 0.30 V, so the reference pair most likely
carries more current and has the larger gm, which scales the threshold up (not traced further).

**Integration.** The deck runs at reltol = 1e-4 with steps of 0.2 ns at most. It ran at
reltol = 1e-3 before, which resolved the nominal trips to 0.8 mV but not the mismatch samples.
`make threshold-fine` runs a copy at reltol = 1e-5 with steps of 0.02 ns. It gives ±104.4 mV at
tt again, and on the first 10 Monte Carlo samples every trip lies within 0.8 mV of the bench's
own, twice the search's resolution. Four samples that moved most between two benches at
reltol = 1e-3 were rerun from their sample decks on copies, during this work (error_hi_mv and
error_lo_mv, in mV):

| sample | reltol 1e-3, 0.2 ns | reltol 1e-3, 0.05 ns | reltol 1e-4, 0.2 ns (the bench) | reltol 1e-5, 0.02 ns |
|---|---|---|---|---|
| nominal | +4.4 / −5.2 | +4.4 / −4.4 | +4.4 / −4.4 | +4.4 / −4.4 |
| 7 | +6.0 / −51.6 | +7.6 / −43.6 | +6.8 / −41.2 | +6.0 / −40.4 |
| 9 | −34.0 / −2.0 | −32.4 / −2.8 | −26.8 / −2.0 | −26.8 / −2.0 |
| 23 | +14.0 / +30.8 | +14.0 / +24.4 | +13.2 / +24.4 | +12.4 / +23.6 |
| 24 | +12.4 / −15.6 | +15.6 / −12.4 | +14.0 / −10.8 | +13.2 / −10.8 |

At reltol = 1e-3 a trip moved by up to 10.4 mV, and a finer step alone did not mend it. At
reltol = 1e-4, steps of 0.1 and 0.05 ns moved no trip of these samples by more than 0.8 mV. The
tighter setting costs 18 to 19 s of CPU a run against 12 to 14 s. The same check on the nominal
point alone, reltol = 1e-4 with steps of 0.05 ns against the bench's former setting, moved the
trips by 0 and 0.8 mV, inside the 2 mV asked of it, so only the samples showed the error.

**Second simulation.** The stage-level deck as it stood at ca04f7e (reltol = 1e-3) gave +106.8 and
−106.8 mV at tt, +99.6 and −99.6 mV at ff_cold, and +110.0 and −111.6 mV at ss_hot, in `make stage`
at eb1c95f and again in a rerun during this work. The sub-ADC bench at that same reltol, before it
was raised and not committed in that state, gave +104.4 and −105.2, +99.6 and −100.4, and +110.8
and −110.8 mV, within 2.4 mV of it. Against the sub-ADC bench as it now stands, the old deck is
within 2.4 mV at tt and ff_cold and 3.2 mV off at ss_hot's lower trip, which is the old deck's own
integration error. At equal settings the two levels agree exactly (first table).

The Monte Carlo, 50 fixed-seed samples at tt:

| bench | σ, upper / lower (mV) | error_mv: mean (mV) | σ (mV) | mean − 3σ (mV) | mean + 3σ (mV) | CPU (s) |
|---|---|---|---|---|---|---|
| threshold, sub-ADC alone (the row) | 11.8 / 13.5 | −0.9 | 18.2 | −55.5 | +53.7 | 917 |
| threshold_stage, whole stage | 9.55 / 12.5 | −3.7 | 16.0 | −51.6 | +44.2 | 5,919 |
| the stage deck of ca04f7e at reltol = 1e-3 (`make stage-mc` at eb1c95f) | 9.5 / 13.1 | −4.3 | 16.9 | −55.2 | +46.5 | 3,437 |
| the sub-ADC at reltol = 1e-3 (`signoff sim --schematic --samples 50` during this work, on the deck before its reltol was raised, not committed in that state) | 13.8 / 15.8 | −1.1 | 21.3 | −65.1 | +62.9 | |
| threshold, sub-ADC alone, 300 samples, during this work at 950b1b9 | 12.1 / 11.5 | −0.6 | 16.1 | −48.8 | +47.5 | 3,379 |

Row 4's Monte Carlo misses at both ends on the sub-ADC. The two levels differ by the draws, not by
the circuit. Each device takes its mismatch draws in the order in which ngspice expands the
netlist, and inside the stage the capacitors, switches and buffers draw before the sub-ADC, so the
same seed gives the sub-ADC other values. Over the 50 samples every comparator device's threshold
and mobility draws had the spread of the kit's mismatch figures in both benches. A copy of the
stage with the sub-ADC placed first, run during this work and not committed, gives the sub-ADC's
devices the same values as the bench of the sub-ADC alone (checked device by device at sample 1).
Its 50 samples gave σ of 11.7 and 13.5 mV, and every trip within 0.8 mV of the sub-ADC alone (38
samples identical). At reltol = 1e-3 the same copy had differed by up to 12 mV a sample, which is
the integration error above. The review's trial of 300 samples of the sub-ADC alone (σ 14.6 and
13.3 mV) ran at reltol = 1e-3, which widens the spread, as the fourth row shows on the same draws.

300 samples of the bench as it stands (`signoff sim --schematic --samples 300` on a copy of the
configuration with the bench renamed, at 950b1b9) give σ of 12.1 and 11.5 mV. Against them, the
stage's 9.55 mV for the upper comparator lies in the lowest 2 % of 50-sample σ values (χ² with 49
degrees of freedom) and the sub-ADC's 13.5 mV for the lower one in the highest 4 %. These are the
two sets of draws, and the row takes the fixed seeds of its 50 samples. Note that the row's figure
over 300 samples, −48.8 and +47.5 mV at mean − 3σ and mean + 3σ, lies inside ±50 mV, while the
50 samples that judge the row give −55.5 and +53.7 mV. The comparator issue therefore needs a margin of several
millivolts over the 300-sample figure.

The comparators spread about three times more than size.tcl's Pelgrom figure for the two pairs
of 8.0/0.5 µm (11.5 to 13.5 mV against 3.90 mV), which is outside the factor of 1.5 that the plan
expects. The gap is the comparator's own transistors, not its pairs and not the taps' kick. The runs below were made on the whole stage, before the threshold rows
moved to the sub-ADC, on copies of the sub-ADC that were not committed, with an earlier version
of the deck at reltol = 1e-3 that took steps of up to 0.5 ns, 50 samples at tt each (49 where one
sample stopped on a time step too small, TC-26). They carry the stage's draws and the integration
error above, so their σ is to be measured again on the sub-ADC alone, but which transistors
spread the trips does not depend on that:

| copy | σ, upper / lower comparator (mV) |
|---|---|
| as drawn, reference taps from the ladder (`make stage-mc` at eb1c95f, steps of 0.2 ns) | 9.5 / 13.1 |
| taps from ideal sources at 0.2 and 0.3 V, no ladder or bypass | 12.0 / 12.3 |
| no mismatch (`mm_ok=0`) in the NOR and inverter gates | 10.1 / 14.1 |
| no mismatch in each comparator's tail, latch and reset transistors (49 samples) | 5.0 / 5.5 |
| latch 4/0.5 µm PMOS and `pair_n_1d` NMOS, reset 2/0.5 µm | 12.9 / 10.7 |

With only the pairs' mismatch left, the spread is 1.3 to 1.4 times the estimate. In single runs at
tt on such copies, a 20 mV shift of one transistor's gate in the upper comparator moved its trip by −25 mV for a latch PMOS, −16 mV for
a latch NMOS and +9 mV for a reset NMOS at da, so the input pairs give the comparator a gain near one
before its latch decides. The pairs sit on the tail switch's full current at a large overdrive, and
half of it goes to the reference pair. Larger latch and reset transistors trade the spread for
speed (from Φ1 falling to d1 with the input 20 mV past +0.1 V, 0.43 to 1.13 ns at tt and 0.68 to
1.87 ns at ss_hot, against the 1 ns to Φ2) and do not lower it enough, so the comparator needs more gain ahead of its latch. This stands
open as TC-24 of the review table. The 1.5-bit stage tolerates an offset up to Vref/4 (100 mV) by
its redundancy, so the stage works, but the row's ±50 mV at 3σ is not met yet.

### Supply current

| corner | tap (µA) | current_ma, before / after | VDD (mA), before / after | stage alone (mA), after | bias cell (µA), after | taps 1 and 2 (µA), after | vrefp (µA), before / after | vrefn (µA), before / after | vcm (µA), before / after | vb (µA), before / after |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 25.00 | 0.679 / 0.736 | 0.669 / 0.726 | 0.669 | 57.2 | 50.0 | +9.81 / +9.81 | −10.51 / −10.51 | −0.18 / −0.18 | +0.05 / +0.07 |
| ff_cold | 20.83 | 0.811 / 0.737 | 0.801 / 0.727 | 0.680 | 47.3 | 41.7 | +9.93 / +9.96 | −10.55 / −10.52 | −0.15 / −0.13 | +0.12 / +0.10 |
| ss_hot | 31.95 | 0.576 / 0.787 | 0.566 / 0.778 | 0.704 | 73.4 | 63.9 | +9.66 / +9.60 | −10.34 / −10.37 | −0.19 / −0.22 | −0.00 / +0.02 |

A positive current is delivered by the source, and only the positive means are added, so the
figure counts the ladder once, at vrefp. Before, the VDD column held the stage alone, with its two
ideal taps. After, it holds the stage and the cell's own branches, and the taps come from the
cell. Row 6 holds at every corner with the cell counted, with 0.41 mA to spare at ss_hot, now the
largest figure.

The tt figure of the before run was split branch by branch on a copy of the stage whose buffers
and sub-ADC had their own supplies, during this work and not committed. Its total agreed with the
bench within 0.5 µA.

| branch | by hand (µA) | measured at tt (µA) |
|---|---|---|
| two buffers | 688, from `buffer_step` | 651 |
| comparators, latches and code logic | about 12 | 17.4 |
| sub-DAC selection gates | about 2.7 | 2.2 |
| ladder, out of vrefp | 10.0 (0.4 V over 40 kΩ) | 10.0 |
| capacitor charge from the references | 2.2 for 1.1 pF a cycle, about 0.15 for the parasitics alone | about 0.14 |
| total | about 713 | 679 |

The references charge only the parasitics, because x4 floats in Φ2 and C1 and C2 move as one
chain, and the sub-DAC switches' channel charge returns about 0.45 µA into each reference they
connect, which is why vrefp reads 9.8 µA. The 5 % gap is the buffers' own. On Φ2 a buffer draws
632 µA in the stage against 666 µA on `buffer_step`, and 63 against 75 µA on Φ1. The Φ1 hold
switch of `buffer_step` explains about a quarter of it. A run with Φ2 held showed the buffer's
battery node at 0.541 V in the stage against 0.517 V alone, which was not traced further.

### Cross-check of the supply figure

The supply figure's rise over the before run must be the cell's own supply current plus the change
of the stage's own current, which is the two buffers following their taps. The cell's current
comes from the bias bench alone (`supply_ua`, `make bias` at 060a6f8), and the buffers' change from
a second simulation, twice the change of one buffer's mean current (`idd_ua`) on `buffer_step`
between the two `make sizing` runs, whose buffer runs on its own tap. By hand, the buffers' change
is the stage's VDD current before, less about 20 µA of comparators, latches and gates, times the
tap's change over 25 µA.

| corner | rise of current_ma (µA) | cell alone, supply_ua (µA) | buffers, 2 × Δidd_ua on buffer_step (µA) | sum (µA) | gap (µA) | buffers by hand (µA) | stage's own change in the supply bench, stage_ma after − idd_ma before (µA) |
|---|---|---|---|---|---|---|---|
| tt | +57.2 | 57.2 | −0.5 | 56.7 | +0.4 | 0 | −0.0 |
| ff_cold | −74.5 | 47.3 | −111.6 | −64.3 | −10.2 | −130.4 | −121.8 |
| ss_hot | +211.4 | 73.4 | +126.2 | 199.6 | +11.8 | +151.8 | +138.0 |

The supply bench's own `bias_ua` equals the bias bench's `supply_ua` to 0.001 µA at every corner,
so the cell is counted exactly once: left out, the rise would be 57 to 73 µA lower, counted twice,
as much higher. The stage's own change lies between the two estimates at ff_cold and at ss_hot,
within 10 % of the `buffer_step` figure. That gap is the buffers' own difference between the two
benches, which the branch split above shows at tt.

### Buffer gain in the stage

| corner | tap (µA) | a0_db, before / after | buffer p at 0.12 / 0.31 / 0.51 V (dB), before | after | buffer n, after |
|---|---|---|---|---|---|
| tt | 25.00 | 33.74 / 33.75 | 33.74 / 41.90 / 49.44 | 33.75 / 41.90 / 49.44 | 49.44 / 41.90 / 33.75 |
| ff_cold | 20.82 | 33.67 / 33.99 | 33.67 / 42.51 / 46.83 | 33.99 / 42.74 / 47.09 | 47.09 / 42.74 / 33.99 |
| ss_hot | | no figure / no figure | closed-loop gain 1.017 at 0.5175 V | 1.021 at 0.5194 V | the same |

The stretch row holds at tt and ff_cold and has no figure at ss_hot, before and after. There, at
full scale, x4 and y4 sit at 0.518 V, above the top of the buffer's window at ss_hot (0.50 V with
25 µA, 0.48 V with the cell's 32 µA). Before, the tail mirror had 86 mV across it (the tail at
0.994 V on a 1.08 V supply), and the follower's gain exceeds one, so no A0 can be read. The cell's
larger current takes the gain further past one. At ff_cold the cell's smaller current raises every
level's gain by 0.23 to 0.33 dB. The least gain at tt and ff_cold, 33.7 dB, is at the 0.12 V
output, where the output NMOS has about 0.12 V across it. The study benches measure near vcm only
and do not show it. At the middle level the bench reads 41.90 dB at tt, against 41.18 dB on
`buffer_open_loop` at a 15 mV lower output, and the gain there rises about 0.04 dB a millivolt, so
the two simulations agree. `buffer_window` reads 40.34 dB from the slope at the end of a 9 ns Φ2,
which is not quite DC.

### Sampled noise

| corner | tap (µA) | vrms_uv, before / after | Φ1, input-referred (µV), before / after | Φ2, input-referred (µV), before / after | Φ2 at the output (µV), before / after | C (fF) |
|---|---|---|---|---|---|---|
| tt | 25.00 | 149.5 / 149.6 | 80.2 / 80.2 | 126.2 / 126.2 | 227.2 / 227.2 | 1126.7 |
| ff_cold | 20.83 | 133.2 / 133.4 | 68.8 / 68.8 | 114.0 / 114.2 | 205.2 / 205.6 | 1201.9 |
| ss_hot | 31.95 | 168.7 / 168.2 | 93.0 / 93.0 | 140.8 / 140.2 | 253.5 / 252.4 | 1058.4 |

The stretch row holds at every corner with a factor of 2.7 to spare. The cell's taps move Φ2 by
less than 0.5 %, the buffers' noise following their gm, which the cell holds. The `make stage` run
at 2157d4a printed no vrms_uv at ff_cold, because its Φ2 operating point held code 11 (see
*Benches*). Its parts were the same as those of the run at 060a6f8 to the last printed digit. By hand at tt, kT/C at the
measured 1.127 pF is 60.6 µV against the bench's 80.2 µV, a variance ratio of 1.75. The kit's
PMOS model card sets its thermal noise factor to 1.85 even at Vds = 0, and the vb switches are
PMOS, which gives about 1.7 by hand from the loops' resistances (116 Ω NMOS and 351 Ω PMOS). For
Φ2 eq. 4.26 with the operating point's gm1 = 0.918 mS, gm3 = 1.345 mS and a noise bandwidth of
172 MHz gives 152 µV at the output with the thesis's noise factor and 179 µV with the kit's,
against 221 µV above 1 kHz. Starting the Φ2 band at 1 kHz instead of 1 Hz lowers the figure by
about 2 %, and dividing Φ2 by the measured gain instead of 1.80 lowers it by up to 7 %.

### Capacitor mismatch

| corner | tap (µA) | shift_mv, before / after | C2 and C4 10 % larger, before / after | C1 and C3 10 % larger, before / after | eq. 4.14, C2 / C1 larger | flip-around stage, 10 % |
|---|---|---|---|---|---|---|
| tt | 25.00 | 0.92 / 0.97 | 0.47 / 0.52 | 0.92 / 0.97 | 0.40 / 1.75 | 19.6 |
| ff_cold | 20.83 | 0.85 / 0.84 | 0.39 / 0.37 | 0.85 / 0.84 | 0.36 / 1.56 | 19.6 |
| ss_hot | 31.95 | 1.08 / 1.05 | 0.58 / 0.60 | 1.08 / 1.05 | 0.45 / 1.95 | 19.5 |

A 10 % mismatch between the capacitors moves the residue by about 1 mV, against about 20 mV for a
flip-around stage, so the charge pump cancels it as the thesis says. The thesis's "under 1 mV"
holds at tt and ff_cold and is just missed at ss_hot, before and after. What is left is eq. 4.14's parasitic term:
a larger C1 lowers X by 0.0077 and raises the gain by 0.0063 at tt, a larger C2 lowers X by 0.0018
(hand figures from size.tcl's X terms). The largest change is at ±0.13 V, just past the trips, and
the full-scale levels move by 0.13 to 0.6 mV where eq. 4.14 predicts none, which was not traced.
The layout's well junctions raise X, so expect the shift to grow with them.

## Crossings

The plan's crossings (section 6) are due once the stage is laid out, before its corners count as
closed. The settle bench ran at all four with the bias cell feeding the buffers (the crossings of
`make stage-crossings`, by `benches/simulate.py` at eeccce5):

| crossing | tap (µA) | error_pct | rising / falling | final residue (V) | droop (mV/ns) | bend_mv |
|---|---|---|---|---|---|---|
| ss, −40 °C, 1.08 V | 19.49 | 0.356 | 0.334 / 0.356 | +0.3674, −0.3675 | 0.0007 | 0.0093 |
| ff, 125 °C, 1.08 V | 31.39 | 0.009 | 0.008 / 0.009 | +0.3908, −0.3908 | 0.0124 | 0.0209 |
| rppd high, ff, −40 °C, 1.32 V | 18.20 | 0.029 | 0.016 / 0.029 | +0.3922, −0.3923 | 0.0043 | 0.0002 |
| rppd low, ss, 125 °C, 1.08 V | 37.65 | 0.163 | 0.163 / 0.162 | +0.3829, −0.3829 | 0.0013 | 0.0035 |

All four crossings settle within 0.5 %. The fast, hot crossing has the fastest droop, 2.5 mV over
the 200 ns hold, and over a 9 ns phase it comes to about 0.1 mV, which the figure holds. A copy at
reltol = 1e-4 reads 0.011 % there, with final residues 0.15 and 0.17 mV nearer zero (`benches/simulate.py --edit`
at eeccce5). The droop was not traced to a device.

The slow, cold crossing settles within the row, but its full-scale residue is 6 % under that of
tt. The 4 µm NMOS input switches at x4 and y4 do not carry those nodes to a new input within Φ1
there. A copy with 10 µm switches, run earlier on a netlist that was not committed, brought the
full-scale residue back to that of tt.

The residue bench ran earlier on this netlist, with ideal taps, at the two temperature crossings
with `signoff sim signoff/tomecells.toml residue --corner ss_hot --at temp=-40 --schematic` (ss,
−40 °C, 1.08 V) and `--corner ff_cold --at temp=125 --at vdd=1.08 --schematic` (ff, 125 °C,
1.08 V), at commit b62e398, on a copy of the configuration with the bench renamed.

| crossing | least gain | dev_mv |
|---|---|---|
| ss, −40 °C, 1.08 V | 1.8718 | 6.94 (rising staircase; with inputs in random order the row misses) |
| ff, 125 °C, 1.08 V | 1.8968 | 0.76 |

The short residue and the linearity at the slow, cold crossing stay open (TC-23 of the review
table) until the stage's layout issue runs its crossings.

## How you rerun it

    make stage            # signoff sim --schematic of every stage bench at tt, ff_cold and ss_hot
    make stage-crossings  # the settle bench at the plan's four crossings
    make stage-mc         # 50 mismatch samples at tt of threshold and threshold_stage
    make threshold-fine   # the threshold bench at reltol = 1e-5 and 0.02 ns, nominal and 10 samples
    make sizing           # size.tcl beside the study benches

Run these from the project's root. `make stage` writes one run record a bench and corner to
`build/stage/BENCH.CORNER.txt` with the command, the commit, the CPU time and the figure line.
You can give it fewer benches, for example `make stage STAGE="threshold threshold_stage"`.
`make stage-crossings` writes `build/stage/BENCH.CROSSING.txt` for the crossings ss_cold (ss,
−40 °C, 1.08 V), ff_hot (ff, 125 °C, 1.08 V), ff_rhigh (rppd high, ff, −40 °C, 1.32 V) and ss_rlow
(rppd low, ss, 125 °C, 1.08 V), the same list that `make bias-crossings` runs. It runs settle
unless you name other benches, for example `make stage-crossings STAGE_CROSSINGS="settle residue"`.
`make stage-mc` writes `build/stage/BENCH.mc.txt` and each sample's figures to
`build/stage/BENCH.mc.samples.txt`, and `make threshold-fine` writes
`build/stage/threshold_fine.0.txt`, `threshold_fine.10.txt` and the samples' figures to
`threshold_fine.samples.txt`. Every target runs its benches through `benches/simulate.py`, which
gives each run a copy of the configuration with the bench renamed, because `signoff sim` empties a
bench's run folder, and runs them side by side, one core each, as many as the machine has cores
unless you set `JOBS`. A Monte Carlo run takes all of those cores. `make stage` ends with an error
while the buffer bench has no figure at ss_hot (TC-25), after every other record is written. `make
test` runs the residue, settle, threshold, supply, buffer and noise benches at the three corners
and the threshold Monte Carlo inside `signoff run`. cap_mismatch and threshold_stage have no row,
so only `make stage` and `make stage-mc` run them.

## Run time

The first column holds the CPU times of `make stage` at eb1c95f, with every run side by side on
eight cores, so they are on the high side, except for the threshold benches, which come from
`make stage STAGE="threshold threshold_stage"` and `make stage-mc` at 950b1b9. Inside `signoff
run` of the clean-clone `.ci/run` of d3c12c5, with fewer runs beside them, the residue runs took
246 to 265 s and the settle runs 128 to 133 s. The other two columns are the `# cpu:` lines of the
before and after runs of *Results*, the first with 24 runs side by side and the second with 6, so
only their order of size compares.

| bench | CPU a run (s) | ideal taps, `make stage` at 2042482 | bias cell, `make stage JOBS=6` at 2157d4a | runs in `signoff run` |
|---|---|---|---|---|
| residue | 268 to 290 | 167 to 184 | 179 to 192 | 3 |
| settle | 143 to 150 | 83 to 89 | 91 to 108 | 3 |
| threshold (sub-ADC alone) | 18 to 19 | 12 | 9 to 11 | 3, and 50 Monte Carlo samples (917 s in all) |
| threshold_stage (whole stage) | 115 to 125 | 65 to 76 | 81 to 82 | none (study), 50 samples in `make stage-mc` (5,919 s) |
| supply | 54 to 61 | 33 to 34 | 34 to 40 | 3 |
| buffer | 81 to 88 | 44 to 47 | 52 to 59 | 3 |
| noise | 26 to 31 | 16 to 19 | 23 to 27 (at 060a6f8) | 3 |
| cap_mismatch | 355 to 390 | 231 to 252 | 237 to 258 | none (study) |

The settle deck's held runs now take the cycling run's steps of 0.1 ns, where the figures above
came from held runs with steps of 0.5 ns. At eeccce5 its runs took 187 to 211 s of CPU at the
corners and crossings, eight runs side by side. With nine runs side by side at tt, a copy with
0.1 ns steps in the held runs took 198 s against 137 s for the deck with 0.5 ns steps
(`benches/simulate.py` at 85f9ed5), 1.45 times as much.

The stage holds 342 devices (transistors, MOSCAP units and resistor segments), so a bench with its
load holds 684, and a seven-cycle residue run spent about 15 µs of CPU on each device at each
Newton iteration. The sub-ADC holds 94. The bias cell adds 85 devices to a bench (each
multiplier counted), and each diode load of `benches/tap_load.spice` the 17 of a `mirror_buf`.

The clean-clone `.ci/run` of 0cd42a3 pinned to two cores took 3,094 s (51.6 minutes) and 5,899 s
of CPU, 2,876 s of it in the threshold bench on the whole stage. With the threshold rows on the
sub-ADC alone, the clean-clone `.ci/run` of fbcec07 pinned to two cores took 2,022 s (33.7
minutes) and 3,741 s of CPU, 745 s of it in the threshold bench. With the bias cell in the stage's
benches, the clean-clone `.ci/run` of 9b37ce1 pinned to two cores took 1,889 s (31.5 minutes) and
3,554 s of CPU. `doc/ci-budget.md` splits that run item by item, gives the cell's cost from pairs
of runs side by side at tt (the residue bench 1.13 times, settle 1.20, supply 1.12, buffer 1.50 and
noise 2.58 times its CPU on ideal taps), and projects the layouts and faults that are not built
yet.

## What is still missing

Every stage row stands in `signoff/pending` until the stage's layout exists, and both threshold
rows until the sub-ADC's layout exists, because the sign-off judges them on the extracted
netlist. On the schematic, with the bias cell feeding the buffers, rows 1, 2, 3, 4 and 6 hold at
every corner, and row 4's Monte Carlo misses at both ends (TC-24).

These stand open on the schematic and are left to a later issue. The settle figures come from
the runs at eeccce5, the window from `make sizing JOBS=6` at 060a6f8.

| row or target | figure |
|---|---|
| full-scale residue at the slow, cold crossing (ss, −40 °C, 1.08 V) | 6 % under that of tt (TC-23) |
| residue_linearity at the slow, cold crossing, ≤ 8 mV | misses when the inputs come in random order (TC-23) |
| buffer window at ss_hot, 0.10 to 0.50 V (the plan, section 3.1) | 0.08 to 0.48 V with the bias cell, 0.08 to 0.50 V with ideal 25 µA taps |
| settling before layout, ≤ 0.30 % at every corner and ≤ 0.5 % at every crossing, with the estimated layout load (DR-27) | not run with that load; without it 0.202 % at ss_hot and 0.356 % at the slow, cold crossing |

The window closes at ss_hot because the cell gives its largest currents with slow transistors at
1.08 V, which raise the pair's source. The stretch row buffer_gain has no figure at ss_hot
(TC-25). The supply row holds with the cell counted, and so does DR-27's 1.0 mA at the three
corners. The supply bench has not run at the crossings.
The locked pending list takes no new rows, so the stretch rows' schematic figures stand here and
in the review table.
