# CI budget

CI runs `.ci/run`, which builds the cells and runs `make test`. The plan holds that run under 60
minutes on two cores and plans it at 50 minutes, so that the blocks, the bias cell, the planted
faults and the views still fit when they come. This page keeps the time of every sign-off item as
runs × CPU a run, measured where the item exists and projected where it does not yet, so that you
can see which item a change will push over the budget before CI does.

## The measured run

The figures below come from one clean clone of fbcec07 with a copy of shared beside it and an
empty HOME, pinned to two cores:

    d=$(mktemp -d); cp -r ../shared $d/; git clone -q . $d/main
    cd $d/main && HOME=$(mktemp -d) taskset -c 6,7 bash .ci/run

It ended with exit code 0 and SIGNOFF OPEN, after 2,022 s (33.7 minutes) and 3,741 s of CPU, so
the two cores were busy 1.85 on average. The commits after fbcec07 change only documents and how
the two threshold decks share their search, which gives the same trips. The other six cores of the machine were running Monte
Carlo runs of the threshold benches at the same time, which shared the memory and the caches, so
the CPU times are on the high side. `make test` prints each step's wall and CPU time (the lines
that start with `time:`), and each bench prints the CPU time of its own ngspice run (`cpu_s`).
DRC, LVS, extraction and the faults run side by side with the spec check inside `signoff run`,
so their CPU was measured once more on the same clone and cores, each with `signoff run
signoff/tomecells.toml --only CHECK` alone.

For comparison, the clean-clone run of 0cd42a3 on two cores took 3,094 s and 5,899 s of CPU,
2,876 s of it in the threshold bench on the whole stage. The threshold rows now run on the
sub-ADC alone (design review DR-23), which takes 745 s for the same 53 runs.

## Measured items

| item | what runs | runs | CPU a run (s) | CPU (s) |
|---|---|---|---|---|
| cells | `make -j2 cells`, dict to GDS in Magic, with the rest of `.ci/run` outside `make test` (the run's CPU less that of the steps below) | 19 | about 1 | 21 |
| test-dicts | bad-dict tests in Magic | 1 | | 7 |
| test-layout | layout check tests on drawn and edited fixtures | 1 | | 147 |
| test-lvs | KLayout LVS tests | 1 | | 189 |
| test-wells | well-junction adder tests | 1 | | 13 |
| test-sizing | sizing script tests | 1 | | 14 |
| test-extblock | EXTBlock step tests | 1 | | 2 |
| test-benches | bench measurement tests on test netlists | 1 | | 177 |
| check-invariants | layout invariants of every cell | 19 | 0.1 | 2 |
| check-lvs | KLayout LVS of every cell | 19 | about 9 | 169 |
| signoff drc | the kit's DRC of every cell | 19 | 1.5 | 29 |
| signoff lvs | Magic extraction and netgen of every cell | 19 | 0.9 | 17 |
| signoff pex | Magic extraction with parasitics of every cell | 19 | 1.3 | 24 |
| signoff faults | guard_ring_gap and mirror_unit_taken, each a copy, `make cells` and the invariant check | 2 | 21 | 42 |
| residue_gain, residue_linearity | `residue` at three corners, stage schematic | 3 | 217 to 297 | 790 |
| residue_settling | `settle` at three corners, three transients a run | 3 | 86 to 139 | 311 |
| threshold_error, threshold_error_mc | `threshold` at three corners and 50 samples at tt, sub-ADC schematic | 53 | 9.8 to 18.5 | 745 |
| supply_current | `supply` at three corners | 3 | 38 to 47 | 124 |
| buffer_gain (stretch) | `buffer` at three corners | 3 | 44 to 47 | 137 |
| sampled_noise (stretch) | `noise` at three corners | 3 | 14 to 17 | 45 |
| sizing | study benches moscap_cv, buffer_window, buffer_step and buffer_open_loop at three corners, then size.tcl | 12 | 6 to 97 | 707 |

The bias cell's rows came after that run. Their runs on the bias cell's schematic, from `make
bias`, `make bias-mc` and `make check-startup` at 8a208f9 on eight cores (each figure is the CPU
of `signoff sim` and its ngspice run), are:

| item | what runs | runs | CPU a run (s) | CPU (s) |
|---|---|---|---|---|
| tap_mismatch | `bias` at 100 samples at tt, an operating point each | 100 | 1.46 | 146 |
| bias_startup | `startup` at three corners, an operating point and both ramps | 3 | 5.6 to 6.6 | 18 |
| tap_supply (stretch) | `bias_supply` at three corners, three operating points | 3 | 3.7 to 3.9 | 12 |
| bias_startup_removed | a copy, and `startup` at three corners and one crossing | 4 | about 6 | 25 |
| test-benches, more | the bias bench measurement tests, 63 cases with three deck runs | 1 | | about 25 |

The buffer bench stops at ss_hot with no figure (TC-25), before it prints its time, so that run is
counted at 45 s like the other two. `signoff run` took 2,293 s of CPU, of which the benches' own
ngspice runs printed 2,107 s plus the ss_hot buffer run, and DRC, LVS, extraction and the faults
took 112 s in their own runs, which leaves about 30 s for the sign-off itself and the post
scripts.

The device row added nine cells (eight rows and mirror_load), 60 bad-dict cases, 12 layout check
cases with 80 more orientation runs, and the study bench `row_junction` with its three deck tests.
The clean-clone `.ci/run` of 320fb78 on eight cores, with the 29 cells, gives these figures (wall
and CPU from the `time:` lines, the sign-off checks from their own lines):

| item | what runs | runs | wall (s) | CPU (s) |
|---|---|---|---|---|
| test-layout | layout check tests, the device row's included | 1 | 53 | 224 |
| check-lvs | KLayout LVS of every cell | 29 | 42 | 292 |
| signoff drc, lvs, pex | each over the 29 cells, side by side with the spec check | 29 | 55, 42, 64 | |
| sizing | the study benches with `row_junction` at three corners (5.2 to 5.9 s CPU a run) | 15 | 493 | 1,266 |

The whole run took 1,380 s on eight cores. The fault row_drain_on_source came after it. In the
clean-clone `.ci/run` of 046023c, with that fault, the sign-off's faults check took 43 s for its
four copies and the whole run 1,187 s, on the same eight cores.

On two cores the nine cells add about 9 × 9 s of KLayout LVS and about 9 × 3.7 s of sign-off DRC,
LVS and extraction, 115 s of CPU, and the tests about 80 s more, so the measured two-core run grows
by about 3 minutes.

## Projected items

The stage, the sub-ADC, the buffer and the bias cell have no layout yet. Once they do, every row
runs on their extracted netlists, their own DRC, LVS and extraction join the sign-off, and the
three spec faults and the bias rows come in. Each projection below names the measured figure it
scales and the factor.

The extraction factor is the CPU of a bench on extracted netlists over its CPU on the schematic.
The plan asks for it from the buffer block, which is not laid out yet. On cells alone it is 1.21
for `buffer_step` (91.1 s against 75.5 s) and 1.31 for `buffer_window` (93.9 s against 71.8 s),
`signoff sim` at tt with and without `--schematic` on the same clone and cores, during this work.
The blocks add their wiring to that, so the projection takes 1.3 to 2.0 until the buffer block
gives the real figure.

The bias benches now exist and run on the bias cell's schematic in CI (the table above), which
replaces the two proxy decks that stood in for them before. Their projection scales those runs by
the extraction factor.

Each spec fault rebuilds its copy and extracts the block it touches before it simulates its row.
That is taken as the cells' and blocks' builds (21 and 60 s) and the block's extraction at the
cells' 0.096 s a device (24 s over 249 devices), about 120 s for the stage and about 100 s for the
sub-ADC or the bias cell.

| item | runs | scales | factor | CPU (s) |
|---|---|---|---|---|
| stage rows on the extracted stage (residue, settle, supply, buffer, noise) | 15 | 1,407 s, their CPU on the schematic | 1.3 to 2.0 | +420 to +1,410 over today |
| threshold rows on the extracted sub-ADC | 53 | 745 s, their CPU on the schematic | 1.3 to 2.0 | +225 to +745 over today |
| DRC, LVS and extraction of buffer, sub-ADC, stage and bias (89, 94, 342 and about 80 devices) | 4 | 0.28 s a device, the cells' 70 s over their 249 devices | 2 for the blocks' wiring | 340 |
| block builds and their well-junction netlists | 4 | 0.084 s a device, the cells' 21 s of build over their 249 devices | 1.2 for the adder's extraction | 60 |
| buffer_tail_quarter | a copy, its build and extraction, settle at three corners | 311 s of settle, and 120 s of build and extraction | 1.3 to 2.0 for settle | 520 to 740 |
| ladder_tap_off_by_one | a copy, its build and extraction, threshold at three corners | 14 s a threshold run, and 100 s of build and extraction | 1.3 to 2.0 for threshold | 155 to 185 |
| bias rows on the extracted bias cell (tap_mismatch, bias_startup, tap_supply) and the start-up fault | 110 | 201 s, their CPU on the schematic, above | 1.3 to 2.0 | 261 to 402 |
| mirror_unit_removed | a copy, its build, 100 samples at tt | 1.46 s, and 100 s of build and extraction | 1.3 to 2.0 | 290 to 392 |
| supply_current with the bias cell | 3 | 124 s of supply | 1.12, for about 80 more devices on the bench's 684 | +15 |
| views (LEF and rebuilt, the xschem symbol test, the residue bench on the Verilog-A model) | 3 | nothing measured yet, taken as 30 s in all | | 30 |
| all projected items | | | | +2,320 to +4,320 |

## Total and what to do about it

| run | CPU (s) | wall at 1.85 cores busy (minutes) |
|---|---|---|
| measured, fbcec07 | 3,741 | 33.7, as measured |
| projected first release, low end | 6,060 | 55 |
| projected first release, high end | 8,060 | 73 |

The measured run keeps 16 minutes of the plan's 50. The projection of the whole first release
does not fit: 55 minutes if the blocks' extraction factor is 1.3, and 73 minutes, over the plan's
60, if it is 2.0. Measure the factor on the buffer block before the stage's benches move to its
extraction, and rewrite this table from that run. These are the largest items to look at, most
CPU first:

| item | CPU today (s) | where it goes |
|---|---|---|
| residue | 790 | 41 input levels, one a cycle, with a load stage, at three corners |
| threshold rows | 745 | 53 runs on the sub-ADC, 50 of them for the Monte Carlo row |
| sizing | 707 | the four study benches at three corners on every CI run, for size.tcl's table |
| settle | 311 | three transients a corner, two of them with Φ2 held for 200 ns |

Note that the study benches of `make sizing` bind no row. They could run by hand and size.tcl
could read their committed records, which would save 707 s a run. That choice changes what
`make test` promises in the README, so it is left to its own issue.
