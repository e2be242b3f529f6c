# CI budget

CI runs `.ci/run`, which builds the cells and runs `make test`. The plan holds that run under 60
minutes on two cores and plans it at 50 minutes, so that the blocks, the bias cell's layout, the
planted faults and the views still fit when they come. This page keeps the time of every sign-off
item as runs × CPU a run, measured where the item exists and projected where it does not yet, so
that you can see which item a change will push over the budget before CI does.

## The measured run

The figures below come from one clean clone of 9b37ce1, in which the bias cell feeds the buffer
tails of every stage bench and buffer study bench, with a copy of shared beside it and an empty
HOME, pinned to two cores:

    d=$(mktemp -d); cp -r ../shared $d/; git clone -q . $d/main
    cd $d/main && HOME=$(mktemp -d) taskset -c 4,5 bash .ci/run

It ended with exit code 0 and SIGNOFF OPEN (lock PASS, DRC, LVS and extraction 29 of 29, faults
4 of 4), after 1,889 s (31.5 minutes) and 3,554 s of CPU, so the two cores were busy 1.88 on
average. The rest of the machine was nearly idle, apart from its first minutes, while the run
below finished.
`make test` prints each step's wall and CPU time (the lines that start with `time:`), and each
bench prints the CPU time of its own ngspice run (`cpu_s`). DRC, LVS, extraction and the faults run
side by side with the spec check inside `signoff run`, so only their wall times are known from
this run.

A clean clone of b2536ae, the same tree with ideal 25 µA taps in the benches, ran the same way on
two other cores (`taskset -c 6,7`) just before it, while up to six simulations of other work ran
on the rest of the machine. It took 1,543 s (25.7 minutes), and its `make test` steps 2,804 s of CPU.
Its benches ran on a busier machine, so its CPU figures are not a fair comparison with the run
above. The pairs of runs in *What the bias cell costs* below are.

## Measured items

| item | what runs | runs | CPU a run (s) | CPU (s) |
|---|---|---|---|---|
| cells | `make -j2 cells`, dict to GDS in Magic, with the rest of `.ci/run` outside `make test` | 29 | about 0.7 | 22 |
| test-dicts | bad-dict tests in Magic | 1 | | 5 |
| test-layout | layout check tests on drawn and edited fixtures, eight orientations | 1 | | 139 |
| test-lvs | KLayout LVS tests | 1 | | 66 |
| test-wells | well-junction adder tests | 1 | | 7 |
| test-sizing | sizing script tests | 1 | | 7 |
| test-extblock | EXTBlock step tests | 1 | | 1 |
| test-benches | bench measurement tests on test netlists | 1 | | 132 |
| test-sim | tests of the simulation script | 1 | | 5 |
| check-invariants | layout invariants of every cell | 29 | under 0.1 | 1 |
| check-lvs | KLayout LVS of every cell | 29 | 4.4 | 128 |
| signoff drc, lvs, pex | each over the 29 cells, side by side with the spec check (wall 252, 237 and 253 s) | 29 | | in `signoff` below |
| signoff faults | guard_ring_gap, mirror_unit_taken, row_drain_on_source and bias_startup_removed, each a copy and its command (wall 48 s) | 4 | | in `signoff` below |
| residue_gain, residue_linearity | `residue` at three corners, stage schematic and bias cell | 3 | 215 to 225 | 659 |
| residue_settling | `settle` at three corners, three transients a run | 3 | 109 to 121 | 340 |
| threshold_error, threshold_error_mc | `threshold` at three corners and 50 samples at tt, sub-ADC schematic | 53 | 7.2 to 12.2 | 511 |
| supply_current | `supply` at three corners, stage and bias cell | 3 | 34 to 38 | 106 |
| buffer_gain (stretch) | `buffer` at three corners; the ss_hot run stops with no figure and no CPU line (TC-25), so only two are counted | 2 | 83 to 95 | 178 |
| sampled_noise (stretch) | `noise` at three corners | 3 | 23 to 34 | 83 |
| tap_mismatch | `bias` at 100 samples at tt, an operating point each | 100 | 0.6 to 1.3 | 98 |
| bias_startup | `startup` at three corners, an operating point and both ramps | 3 | 3.5 to 4.1 | 12 |
| tap_supply (stretch) | `bias_supply` at three corners | 3 | 1.2 to 1.9 | 5 |
| signoff, all of it | the checks above, the post scripts and the sign-off itself | | | 2,271 |
| sizing | study benches moscap_cv, buffer_window, buffer_step, buffer_open_loop and row_junction at three corners, side by side, then size.tcl | 15 | 2.2 to 119 | 770 |

The benches' own ngspice runs printed 1,992 s of the 2,271 s of `signoff`, and every other check
and the post scripts took the remaining 279 s.

Since that run the settle deck's two held runs take the cycling run's steps of 0.1 ns in place of
0.5 ns. With nine runs side by side at tt this took the deck from 137 to 198 s of CPU
(`benches/simulate.py` at 85f9ed5), 1.45 times as much, so the residue_settling item is taken as
about 490 s from then on, about 150 s more than measured, and the projections below scale that
figure. The study benches take 770 s, the largest item after
the residue bench, because buffer_window and buffer_step now hold the bias cell (111 to 119 s and
75 to 93 s a run).

## What the bias cell costs

The bias cell adds about 82 devices to each bench that holds a buffer, and its operating-point
check runs before every deck's own analysis. Each pair below ran side by side on the same machine,
the bench on ideal taps at 2042482 and with the bias cell at 9b37ce1, at tt (`make stage
STAGE="..." CORNERS=tt` and `make study STUDY=buffer_step CORNERS=tt` in each tree at once):

| bench | ideal taps (s) | bias cell (s) | ratio |
|---|---|---|---|
| residue | 123.2 | 138.7 | 1.13 |
| settle | 62.5 | 74.8 | 1.20 |
| supply | 28.2 | 31.5 | 1.12 |
| buffer | 29.8 | 44.7 | 1.50 |
| noise | 10.8 | 27.9 | 2.58 |
| buffer_step (study, extracted cells) | 55.6 | 73.6 | 1.32 |

The transient benches grow by 12 to 20 %, about what the devices add. The buffer bench runs the
stage alone, so the cell adds a quarter to its devices. The noise bench grows most, which was not
traced. Scaled by these ratios, the cell costs about 250 s of the 1,366 s that the stage rows took
in the measured run, and about 180 s of the 749 s of buffer_window, buffer_step and
buffer_open_loop.

## Projected items

The stage, the sub-ADC, the buffer and the bias cell have no layout yet. Once they do, every row
runs on their extracted netlists, their own DRC, LVS and extraction join the sign-off, and the
three spec faults come in. Each projection below names the measured figure it scales and the
factor.

The extraction factor is the CPU of a bench on extracted netlists over its CPU on the schematic.
The plan asks for it from the buffer block, which is not laid out yet. On cells alone it was 1.21
for `buffer_step` and 1.31 for `buffer_window` (`signoff sim` at tt with and without
`--schematic`, at fbcec07). The blocks add their wiring to that, so the projection takes 1.3 to 2.0
until the buffer block gives the real figure.

Each spec fault rebuilds its copy and extracts the block it touches before it simulates its row.
That is taken as the cells' and blocks' builds and the block's extraction, about 120 s for the
stage and about 100 s for the sub-ADC or the bias cell. Every stage bench and fault below already
holds the bias cell, so its devices are in the measured figures they scale.

| item | runs | scales | factor | CPU (s) |
|---|---|---|---|---|
| stage rows on the extracted stage and bias cell (residue, settle, supply, buffer, noise) | 15 | 1,519 s, their CPU on the schematics above with settle at 490 s | 1.3 to 2.0 | +456 to +1,519 over today |
| threshold rows on the extracted sub-ADC | 53 | 511 s, their CPU on the schematic | 1.3 to 2.0 | +153 to +511 over today |
| bias rows on the extracted bias cell (tap_mismatch, bias_startup, tap_supply) | 106 | 115 s, their CPU on the schematic | 1.3 to 2.0 | +35 to +115 over today |
| DRC, LVS and extraction of buffer, sub-ADC, stage and bias (89, 94, 342 and about 80 devices) | 4 | 0.28 s a device, from the cells | 2 for the blocks' wiring | 340 |
| block builds and their well-junction netlists | 4 | 0.084 s a device, from the cells' builds | 1.2 for the adder's extraction | 60 |
| buffer_tail_quarter | a copy, its build and extraction, settle at three corners with the bias cell | 490 s of settle, and 120 s of build and extraction | 1.3 to 2.0 for settle | 760 to 1,100 |
| ladder_tap_off_by_one | a copy, its build and extraction, threshold at three corners | 10 s a threshold run, and 100 s of build and extraction | 1.3 to 2.0 for threshold | 140 to 160 |
| mirror_unit_removed | a copy, its build, 100 samples at tt | 98 s of `bias`, and 100 s of build and extraction | 1.3 to 2.0 | 230 to 300 |
| views (LEF and rebuilt, the xschem symbol test, the residue bench on the Verilog-A model) | 3 | nothing measured yet, taken as 30 s in all | | 30 |
| all projected items | | | | +2,210 to +4,140 |

## Total and what to do about it

| run | CPU (s) | wall at 1.88 cores busy (minutes) |
|---|---|---|
| measured, 9b37ce1 | 3,554 | 31.5, as measured |
| today, with settle's finer held runs | about 3,700 | about 33 |
| projected first release, low end | 5,910 | 52 |
| projected first release, high end | 7,850 | 70 |

Today's run keeps about 17 minutes of the plan's 50. The projection of the whole first release
passes the plan's 50 minutes even at an extraction factor of 1.3, and the plan's 60 at a factor
of 2.0. Measure the factor on the buffer block before the stage's benches move to its
extraction, and rewrite this table from that run. No cut is taken yet: each of the plan's cuts must
first be shown by a run to move no row's figure by more than a tenth of its margin. These are the
largest items, most CPU first:

| item | CPU today (s) | where it goes |
|---|---|---|
| sizing | 770 | five study benches at three corners on every CI run, for size.tcl's table; buffer_window and buffer_step hold the bias cell |
| residue | 659 | 41 input levels, one a cycle, with a load stage and the bias cell, at three corners |
| threshold rows | 511 | 53 runs on the sub-ADC, 50 of them for the Monte Carlo row |
| settle | about 490 | three transients a corner, two of them with Φ2 held for 200 ns, all with steps of 0.1 ns |

Note that the study benches of `make sizing` bind no row, and size.tcl needs every corner of them
(it stops on a missing record), so the cut of the study benches to tt alone is withdrawn. They
could instead run by hand, with size.tcl reading committed records, which would save about 770 s
a run. That choice changes what `make test` promises in the README, so it is left to its own issue.
