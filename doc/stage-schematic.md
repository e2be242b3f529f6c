# The stage at schematic level

The stage is the charge-pump 1.5-bit stage of the thesis (Figure 4.3, section 4.2.2) on the voltage
plan of `doc/voltage-plan.md`. Its netlist is `blocks/stage/stage.spice`. It places four
`moscap_p_dense` cells as C1 to C4, the two residue buffers of `blocks/stage/buffer.spice` and the
sub-ADC of `blocks/subadc/subadc.spice`, and wires them with kit transistors as switches and gates.
There is no layout yet, so the sign-off holds rows 1 to 3 to this netlist. Every element is a kit
device or a library cell, and the ideal sources live in the benches only.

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
| ibufp, ibufn | in | bias taps of the two buffers, each sinking 25 µA from its buffer's mirror |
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
change and dev_mv of 11.1, 11.4 and 12.3 mV at tt, ff_cold and ss_hot, against 8 mV. After a
full-scale step of the opposite sign the settle bench's final value was 0.423 V instead of 0.393 V.
The buffer now has a fourth control, `eq`, which the stage ties to Φ1. While it is high the pair's
feedback gate and its common source sit on inp, so the pair holds no channel charge at all, and in
Φ2 the feedback gate is switched back to the output. The charge the pair then takes from x4 is the
same at every input and in both halves, so it leaves the residue. The study benches give the
buffer this clock with 0.4 ns gaps on both sides of Φ2.

## Benches

Both benches drive the stage from ideal clocks, inputs and references (`benches/stage_clocks.spice`).
A second `stage`, clocked in antiphase on its own supply, references and bias taps, is the load. Its
Φ1e is the bench's phi2e, which falls 0.3 ns before Φ2 does, so the residue is read 8.7 ns after Φ2
rises (both edges at 50 %).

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
small.

`settle` (`benches/settle.sp`) sets the input to −0.4, +0.4, −0.4 V and so on, one a cycle, so each
residue is full scale and of the opposite sign to the one before, and the buffer is off for the
whole Φ1 between them. Cycle 3 is the rising step and cycle 4 the falling one. The residue at the
load's Φ1e falling edge is compared with two more runs of the same deck in which every clock is
frozen in the middle of Φ2 of cycle 3 or of cycle 4, so that Φ2 is held and the final value is read
at the same edge of a Φ2 200 ns long. It prints `error_pct`, the larger of the two errors as a share
of the final residue, each error, both final values and `sample_ns`, the measured time from Φ2
rising to that edge. The cycling run takes steps of 0.1 ns at most. In a plain ngspice run of a
single RC pole of 1.7 ns during this work, steps of 0.5 ns read its error at 8.5 ns 2.5 % low and
steps of 0.1 ns 0.13 % low, so if you loosen the step, expect the settle figure to read low.

| bench | prints | row |
|---|---|---|
| residue | gain, dev_mv, gain_lo, gain_mid, gain_hi, dev_lo_mv, dev_mid_mv, dev_hi_mv, trip_lo_mv, trip_hi_mv, points, sample_ns, cpu_s | residue_gain, residue_linearity |
| settle | error_pct, error_rise_pct, error_fall_pct, final_rise_v, final_fall_v, sample_ns, cpu_s | residue_settling |

The measurements have their own tests in `make test-benches` (`tests/benches/stage.py`, 19 cases).
The residue script runs on written sweeps with known slopes and bends, a trip at +0.12 V, the least
gain and the largest bend in the lower segment in one case and in the upper one in the other, a
point 5.1 mV from the trip that must be fitted and one at 4.9 mV that must not, six bad sweeps
(a code 11, a mid-level code, a code that falls back, a missing segment, an input that falls and a
segment of two points) that must print the failing figures, and a missing file, a garbled line, a line of three
fields, a file with no points and a NaN, which must stop it. Both decks also run on a test stage
(`tests/benches/stage_model.spice`) whose residue has known segment slopes, trips, a bend of known
size and a single pole. The residue deck gives its slopes and its 3.0 mV bend. The settle deck,
with its Φ1e moved to 0.5 ns before Φ2 ends, reads a pole of τ = 1.70 ns at 8.5 ns, which is
e^−5 of the 0.8 V step or 1.348 % of the 0.4 V final value by hand, and prints 1.339 %. Two more
cases with unequal final values make the rising and then the falling step the larger error.

## Results

Every figure in this section comes from `make stage` at commit 8530cd9 on 2026-12-21, `signoff sim
--schematic` of each bench at each corner, unless a row says otherwise. Its six runs shared the
machine's eight cores with six other simulations, so the CPU times are on the high side. The
predictions are from `make sizing` in the clean-clone `.ci/run` of d3c12c5 on the same netlists.

| corner | gain, lower / middle / upper | least gain | size.tcl's least gain | dev_mv, lower / middle / upper | trip points (mV) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 1.9023 / 1.9030 / 1.9028 | 1.9023 | 1.8678 | 0.45 / 0.18 / 0.53 | −110, +110 | 355 |
| ff_cold | 1.9094 / 1.9100 / 1.9099 | 1.9094 | 1.8809 | 0.27 / 0.08 / 0.36 | −110, +90 | 367 |
| ss_hot | 1.8931 / 1.8942 / 1.8932 | 1.8931 | 1.8649 | 0.42 / 0.64 / 0.94 | −110, +110 | 346 |

Rows 1 and 2 hold at every corner on the schematic. The three segments agree within 0.0011, so no
code-dependent charge reaches x4, and the middle segment, which DR-16 watches, is as straight as the
others. The trip points are the midpoints of the 20 mV staircase, so they say only that each
threshold lies within 10 mV of ±100 mV.

The schematic's gain is 0.03 above size.tcl's, because the schematic has no n-well junctions. From
the tt gain and A_buff = 0.9899, (2 + X)/(1 + X) = 1.9217 gives X = 0.085 by hand, which needs about
52 fF on x at the size.tcl capacitances, against the 3 fF that size.tcl assumes for the switches.
The switches' junctions and overlaps are therefore larger than that estimate. The two wells on x
(2 × 34.1 fF) come with the layout's well-junction netlist and add about 0.065 to X, which puts the
gain near 1.85 at tt and 1.84 at ss_hot, above the row's 1.80.

| corner | error_pct, rising / falling | error_pct | size.tcl, from the bench's τ (read at 9.0 ns) | buffer alone on buffer_step (9 ns) | final residue (V) | sample edge (ns) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 0.271 / 0.352 | 0.352 | 0.072 | 0.119 | +0.3928, −0.3930 | 8.7 | 175 |
| ff_cold | 0.084 / 0.044 | 0.084 | 0.013 | 0.078 | +0.3916, −0.3918 | 8.7 | 179 |
| ss_hot | 0.445 / 0.455 | 0.455 | 0.453 | 0.314 | +0.3875, −0.3873 | 8.7 | 172 |

Row 3 holds at every corner on the schematic, with the least margin at ss_hot (0.455 % against
0.5 %). The stage settles slower than the buffer alone because it is read 0.3 ns earlier and its
load is the next stage's capacitors behind their sampling switches. The layout adds wiring and the
well junctions to that load, so ss_hot is the corner to watch when the stage is drawn.

A second simulation checks the residue deck's integration. The tt sweep run again by `signoff sim
--schematic` on a copy of the deck with the trapezoidal rule at reltol = 1e-4, at commit 8530cd9,
gives gain 1.9022 and dev_mv 0.60, and its points agree with the Gear run's within 0.18 mV. It took
518 s of CPU.

The buffer's Φ1 equalization changes its study figures only a little. With it, `make sizing` in the
clean-clone `.ci/run` of d3c12c5 gives:

| corner | window (V) | bend (mV) | A0, buffer_window / buffer_open_loop (dB) | Cin (fF) | error at 9 ns on buffer_step (%) | two buffers (mA) |
|---|---|---|---|---|---|---|
| tt | 0.06 to 0.56 or more | 0.15 | 40.34 / 41.18 | 17.8 | 0.119 | 0.688 |
| ff_cold | 0.06 to 0.56 or more | 0.13 | 41.28 / 43.11 | 18.0 | 0.078 | 0.812 |
| ss_hot | 0.08 to 0.50 | 0.25 | 39.54 / 38.99 | 18.3 | 0.314 | 0.586 |

Against `doc/voltage-plan.md` the input capacitance rises by 2 fF, the error at 9 ns by up to
0.014 %, and the window's upper edge at ss_hot falls from 0.52 to 0.50 V, the edge of the range the
residue needs. Widening the feedback switch to 8 or 16 µm did not move that edge in two runs at
ss_hot, so the edge is set by the tail's headroom, as before.

## Crossings

The plan's crossings (section 6) are due once the stage is laid out, before its corners count as
closed. Both benches were run on this netlist at the two temperature crossings with `signoff sim
signoff/tomecells.toml BENCH --corner ss_hot --at temp=-40 --schematic` (ss, −40 °C, 1.08 V) and
`--corner ff_cold --at temp=125 --at vdd=1.08 --schematic` (ff, 125 °C, 1.08 V), at commit b62e398,
each on a copy of the configuration with the bench renamed.

| crossing | least gain | dev_mv | error_pct, rising / falling | final residue (V) |
|---|---|---|---|---|
| ss, −40 °C, 1.08 V | 1.8718 | 6.94 | 1.177 / 1.145 | +0.3713, −0.3713 |
| ff, 125 °C, 1.08 V | 1.8968 | 0.76 | 0.178 / 0.222 | +0.3903, −0.3903 |

The stage misses the settling row at the slow, cold crossing by more than a factor of two, and its
final residue there is 5 % short. Three more settle runs at that crossing, on copies of the netlist
that were not committed, narrow it down:

| change | error_pct | final residue (V) |
|---|---|---|
| x4 and y4 input switches 10/0.13 µm in 2 fingers, as at x1 and y1 | 1.053 | +0.3918, −0.3921 |
| the same, and the buffer as it was before the Φ1 equalization | 1.195 | +0.4316, −0.4316 |
| the same, and the feedback switch 16 µm and the equalization switches 4 µm wide | 1.022 | +0.3879, −0.3881 |

The 4 µm NMOS at x4 and y4 cannot pass 0.5 V with 1.08 V on its gate at −40 °C, which is why the
final residue is short, and a wider switch mends that. The slow settling is not the equalization's,
because the buffer without it is as slow, and it does not come from the buffer's own switches. The
buffer alone settled to 0.118 % at this crossing on `buffer_step` (`doc/voltage-plan.md`), so the
slow path is most likely between the buffer and its real load, the next stage behind its sampling
switches.
This stays open (TC-23 of the review table) until the stage's layout issue runs its crossings.

## How you rerun it

    make stage      # signoff sim --schematic of residue and settle at tt, ff_cold and ss_hot
    make sizing     # size.tcl beside the study benches

Run these from the project's root. `make stage` writes one run record a bench and corner to `build/stage/BENCH.CORNER.txt` with the
command, the commit, the CPU time and the figure line. The six runs go side by side, each on a copy
of the configuration with the bench renamed, because `signoff sim` empties a bench's run folder.
`make test` runs both benches at the three corners inside `signoff run` as the schematic items of
rows 1 to 3.

## Run time

In the two `make stage` runs of this netlist each residue run took 286 to 367 s of CPU and each
settle run 157 to 179 s, with other simulations beside them. Inside `signoff run` of the
clean-clone `.ci/run` of d3c12c5 the residue runs took 246 to 265 s and the settle runs 128 to
133 s, which gave the same figures as `make stage`. The stage holds 342 devices (transistors,
MOSCAP units and resistor segments), so a bench with its load holds 684, and a seven-cycle residue
run during this work spent about 15 µs of CPU on each device at each Newton iteration.

| run | wall time | CPU time |
|---|---|---|
| `.ci/run` of d3c12c5 on 8 cores | 741 s | 2,531 s |
| its `signoff run` spec check, six stage runs side by side | 273 s | 1,152 s in ngspice |

On 2 cores the whole `.ci/run` takes at least its CPU time over two, about 21 minutes, and at most
its CPU time, about 42 minutes, if nothing ran side by side. Most of the CPU time is in runs that
go side by side (the sign-off's simulations, `make study` and the cell builds), so the first
figure is the nearer one. Once the stage is laid out, the two benches run on the extracted netlist
with the wiring's capacitance. At 1.5 to 2 times their CPU time, and with the stage's own DRC, LVS
and extraction at about 200 to 400 s, the CPU time grows to about 3,300 to 4,100 s, or 28 to 34
minutes over two cores, under the 60 minutes of the plan. The threshold Monte Carlo and the other
stage benches come on top, with their own figures.

## What is still missing

Rows 1 to 3 stand in `signoff/pending` until the stage's layout exists, because the sign-off judges
them on the extracted netlist. The threshold, supply, buffer-gain and noise benches, and the sub-ADC's
Monte Carlo, come with the stage's other benches.
