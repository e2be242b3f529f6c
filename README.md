# tomecells

tomecells is a Magic Tcl library of analog layout primitives for IHP SG13G2 at 1.2 V: guard ring,
differential pair, cascode mirror array, MOSCAP array, rppd ladder and device row. It is proved on the opamp-less,
fully differential 1.5-bit charge-pump pipeline stage of *Studies on OPAMP-Less Pipelined Analog to
Digital Converter for Deep Submicron Technologies* (Singh, 2016) and on its rppd constant-gm bias
cell.

All six primitives are built, with six pair cells, five MOSCAP cells, seven mirror cells, three
ladder cells and eight device rows (the residue buffer's switches, output devices and bias leg, and a
row at the least sizes) that pass DRC, LVS and extraction in the sign-off, the project's own layout invariants
and the kit's KLayout LVS. The stage's voltage plan, its sampling capacitor and its two-stage residue
buffer are settled by a study recorded in `doc/voltage-plan.md`, with the sizing script
`sizing/size.tcl`. The stage exists as a netlist (`blocks/stage/stage.spice`), with its residue, settle, supply,
buffer-gain, noise and capacitor-mismatch benches and their figures in `doc/stage-schematic.md`.
Its sub-ADC (`blocks/subadc/subadc.spice`) is a block of its own, which the threshold rows and
their bench judge alone. The constant-gm bias cell exists as a netlist too (`blocks/bias/bias.spice`),
with its tap, start-up and supply benches, its Monte Carlo and its crossings in
`doc/bias-schematic.md`, and it feeds the buffer tails in every stage bench and buffer study bench. The layouts of the stage, the sub-ADC and the bias cell are not built yet. The time that
CI spends on each sign-off item, measured and projected, is in `doc/ci-budget.md`. `signoff/pending` lists every block, fault and view that is not built yet, and the four parts of the next release (a MIM-capacitor stage, a 2.5-bit stage, a gain-calibration model and a ten-bit tile). The keys, rules and ports of each primitive are in `doc/primitives.md`, the layout checks
are described in `doc/layout_checks.md`, and the state of every design-review case is in
`doc/design_review.rst`.

## Commands

| command | what it does |
|---|---|
| `make` | builds every cell, `cells/NAME.dict` to `build/mag/NAME.mag` and `build/gds/NAME.gds`, and prints each build time |
| `make test` | runs the bad-dict, layout check, KLayout LVS, well-junction, sizing, EXTBlock, bench-measurement and simulation script tests, the layout invariants and KLayout LVS of every cell, `signoff run signoff/tomecells.toml`, the study benches and the sizing script, then prints the open rows of `signoff/pending`; it prints each step's wall and CPU time |
| `make wells` | extracts each PMOS MOSCAP cell and adds its n-well junction, `build/wells/NAME.spice`, which the sign-off simulates |
| `make study` | runs the study benches at tt, ff_cold and ss_hot with `signoff sim` and writes one run record each to `build/study/` |
| `make sizing` | prints the hand sizing of `sizing/size.tcl` beside the study runs |
| `make stage` | runs every stage bench on its schematic at the three corners and writes one run record each to `build/stage/` |
| `make stage-crossings` | runs the settle bench (or the benches in `STAGE_CROSSINGS`) on the stage's schematic at the plan's four crossings and writes `build/stage/BENCH.CROSSING.txt` |
| `make stage-mc` | runs 50 mismatch samples at tt of the threshold bench (the sub-ADC alone) and of its stage-level study bench, and writes `build/stage/BENCH.mc.txt` and each sample's figures |
| `make threshold-fine` | runs the threshold bench at tt with reltol = 1e-5 and steps of 0.02 ns, nominal and on 10 mismatch samples, and writes `build/stage/threshold_fine.*.txt` |
| `make bias` | runs the bias, startup, bias_supply and bias_loop benches on the bias cell's schematic at the three corners and writes one run record each to `build/bias/` |
| `make bias-mc` | runs the tap_mismatch Monte Carlo, 100 samples at tt, and writes `build/bias/bias.mc.txt` and each sample's taps |
| `make bias-crossings` | runs the same four benches at the plan's four crossings |
| `make check-startup` | runs the startup bench at the three corners and at ss, −40 °C, 1.08 V, and fails when a start-up time exceeds the bias_startup row; the command of the fault bias_startup_removed |
| `make attempts` | runs each buffer attempt of `blocks/stage/attempts/` on the buffer_window and buffer_step benches at the three corners, by hand, and writes one record each to `build/attempts/` |
| `make check-invariants` | checks every cell's GDS for closed guard rings, common-centroid pairs and mirrors, end dummies, mirror unit counts and ladder chains |
| `make check-lvs` | matches every cell against its netlist on the kit's KLayout LVS deck |

The simulation targets, from `make study` to `make attempts` and `make check-startup`, go through
`benches/simulate.py`. It gives each run its own copy of the configuration with the bench renamed,
because `signoff sim` empties a bench's run folder, and runs as many side by side as the machine has
cores, or `JOBS` if you set it (`make bias JOBS=4`). A Monte Carlo run takes all of them. Each run
leaves a record with a `# run:` line (the command and the commit), a `# cpu:` line and the figure
lines that `signoff sim` printed. A target ends with an error, after writing every other record,
when a run prints no figures. `python3 benches/simulate.py -h` lists the script's options.

CI runs `.ci/run`, which installs what is missing and calls `make test` with an empty HOME.

## What you need

- Magic 8.3 with Tcl, netgen, KLayout and ngspice
- a Python with KLayout's module, named by `PYTHON_EXE` (CI installs the module with pip if it is missing)
- the IHP SG13G2 PDK, with `PDK_ROOT` set to the folder that holds `ihp-sg13g2`
- the sign-off command `signoff` on your PATH
- GNU make, bc, GNU time (`/usr/bin/time`) and Tcl with tcllib

## Using the library in Magic

Start Magic with the kit's startup file, add the library's folder to Tcl's package path and load the
package:

    magic -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

    % lappend auto_path /path/to/tomecells/tomecells
    % package require tomecells
    % tomecells::diff_pair my_pair {device sg13_lv_pmos w 2.0 l 0.5 fingers 2 units 4 pattern ABBA/BAAB} mag

The last command writes `mag/my_pair.mag` and opens it in the window. Keys you leave out take their
defaults, and a bad dict is refused with the key and the rule, leaving no file. Run it again with a
changed dict and the cell is rewritten and reloaded.

## Cells

Every cell of the library has two files in `cells/`. `NAME.dict` names the primitive and its dict, and
`NAME.spice` is the cell's netlist, written by hand from the design intent and never generated. The
sign-off matches each layout against its netlist, so LVS checks the generator as well as the cell. To
add a cell, write both files and add its name to `cells` in `signoff/tomecells.toml`.

## Sign-off verdicts

`make test` ends with the verdict of `signoff run`. Only SIGNOFF PASS is signed off.

| last line | what it means for you |
|---|---|
| SIGNOFF PASS | every check passed, or had nothing to judge. The design is signed off. |
| SIGNOFF OPEN | something failed, but every failure is a row of `signoff/pending`. CI passes, and no release can be cut until the list is empty. |
| SIGNOFF FAIL | a check failed that no pending row covers. CI fails, and you must mend the design, never the limits. |
| SIGNOFF ERROR | the configuration could not be read. CI fails. |

The specification is `signoff/tomecells.limits.toml`, a locked copy that is never eased. The reports
of the last run are in `build/signoff/tomecells/`.

## Repository

| folder | contents |
|---|---|
| `tomecells/` | the Tcl library: common procs, one file a primitive, the cell build script and the GDS step that adds EXTBlock over rppd |
| `cells/` | the dict file and hand-written netlist of each cell |
| `checks/` | the layout invariant check, the KLayout LVS script, the well-junction adder and the start-up check of the fault bias_startup_removed |
| `blocks/stage/` | the stage's netlist, the residue buffer's netlist and the recorded buffer attempts |
| `blocks/subadc/` | the sub-ADC's netlist: ladder, comparators and latches |
| `blocks/bias/` | the bias cell's netlist: constant-gm loop, tap mirror, cascode bias and start-up |
| `benches/` | the stage and bias benches with their clocks, loads and post scripts, the study benches and the script that runs them outside the sign-off |
| `sizing/` | the sizing script, its plan entries and the behavioural pipeline |
| `tests/` | the test scripts by area: the bad-dict tests, the layout check tests with their fixture generators, the KLayout LVS tests, the well-junction, sizing, EXTBlock, bench-measurement and simulation script tests |
| `tests/cases/` | every test input the project writes, by area (`layout/`, `cell_files/`, `benches/`, `sizing/`, `wells/`, `lvs/`, `sim/`), and the planted faults' patches in `faults/` |
| `tests/fixtures/` | files taken from elsewhere, each with its origin in its README (none yet) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the primitives guide, the layout checks guide, the voltage-plan record, the stage's and the bias cell's schematic guides, the CI budget and the design review table |
