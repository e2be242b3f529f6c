# The bias cell at schematic level

The bias cell is the constant-gm reference of the plan (section 3.2) that feeds the buffer tails of
the stage and of the next stage. Its netlist is `blocks/bias/bias.spice`. It places one
`ladder_cgm` cell as the loop resistor R and one `mirror_bias` cell with the reference column and
the four taps, and wires them with kit transistors for the loop pair, the cascode bias and the
start-up. There is no layout yet, so the sign-off holds the bias rows (tap_mismatch and
bias_startup, and the stretch row tap_supply) to this netlist. Every element is a kit device or a
library cell, and the ideal sources live in the benches only.

## Ports

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.2 V and ground |
| itap1, itap2 | out | taps of the stage's two buffers, each sinking 25 µA at tt from the buffer's local mirror (ibufp, ibufn) |
| itap3, itap4 | out | the same for the next stage's two buffers |

The taps send currents. Each one is the drain of an NMOS cascode, so it needs about 0.3 V or more
at the three corners. At the slow, cold crossing the buffer's diode sits lowest, and the tap is no
longer stiff there.

## Circuit

| part | devices | notes |
|---|---|---|
| loop pair | XP1 (PMOS diode, 25.55/2 µm in 7 fingers) and XP2 (four times XP1) | XP2 sits in its own n-well on its source, so body effect does not enter the loop |
| R | `ladder_cgm`, four rppd units of 2.0/9.5 µm in series, 5.05 kΩ at tt | between VDD and XP2's source |
| mirror | `mirror_bias`, NMOS, units of two 2.0/3.0 µm fingers with 2.0/0.3 µm cascodes, R 4, A to D 4 each, E 4 | R takes XP2's current, E returns it into XP1, A to D are the taps (48 µm² of gate each) |
| cascode gate | XP3 (PMOS, 8/2 µm) into Xvc (NMOS diode, 2/4 µm), and Xlift (NMOS diode 1/1 µm from ref to vc) | Xlift is reverse biased while the loop runs |
| start-up | Xsense (PMOS 0.5/1 µm), Xinject (PMOS 1/1 µm), Xhold (NMOS 2/2 µm as a capacitor) | no current once the loop runs |

The loop holds the gm of XP1 at 2(1 − 1/√K)/R with K = 4, so gm·R = 1 in the square law. It is a
PMOS loop because the buffers' input pairs are PMOS (`pair_p_narrow`): their gm then follows R and
not the PMOS mobility, and the buffers' bandwidth with it. An NMOS loop on the same R was tried
first during this work, and its tap current changed by 8.7 to 12 % over the supply range, because
XP2's NMOS counterpart has its drain on a node that moves with VDD and the kit's NMOS keeps an
output conductance of 0.23 /V of its current at 2 µm length and still 0.14 /V at 8 µm. The PMOS loop moves by 2.6 to 3.9 % (see
below).

The mirror's cascodes take their gate from Xvc, a weak diode fed from the loop. A cascode gate
that comes from the loop can leave the cell in a second state, with vc too low for the cascodes and
the reference node pulled up to VDD behind them. During this work the cell without Xlift settled
there at ss, −40 °C and 1.08 V: the operating point found it, at 1.7 µA a tap, and the 1 ms ramp
stayed off. Xlift conducts only in that state and lifts vc until the cascodes carry current.

Xhold keeps the node start at 0 V while the supply comes up from a discharged state. Xinject then
pushes current into the reference node, and through Xlift into vc, until the loop runs and Xsense
pulls start up to VDD. An earlier start-up, two NMOS diodes from pd down to ref, left the cell off
at ss and −40 °C, because ref rose to VDD, above pd, so the diodes never conducted.

## Results on the schematic

All figures come from `make bias` at 8a208f9 (`signoff sim --schematic`, one record a bench and
corner in `build/bias/`). The stage's buffers were sized with 25 µA taps, which is the design value
at tt.

| figure | tt | ff_cold | ss_hot |
|---|---|---|---|
| tap current (µA), bias.tap1_ua | 25.00 | 20.82 | 31.98 |
| supply current of the cell (µA), bias.supply_ua | 57.2 | 47.3 | 73.4 |
| buffer diode voltage that the taps sink from (V), bias.diode_v | 0.713 | 0.860 | 0.594 |
| start-up time (µs), startup.settle_us, against 2 µs | 0.0034 | 0 | 0 |
| 1 ms ramp against the final currents (%), startup.slow_dev_pct | 0 | 0 | −0.039 |
| tap change from 1.08 to 1.32 V (%), bias_supply.tap_change_pct, against 5 % | 3.39 | 3.94 | 2.63 |
| CPU a run (s), bias / startup / bias_supply | 3.3 / 5.8 / 3.9 | 2.9 / 6.6 / 3.7 | 2.8 / 5.6 / 3.9 |

The start-up time counts from the end of the 1 µs supply ramp. At ff_cold and ss_hot every tap is
within 1 % of its final current when the supply reaches its value, so the figure is 0. "Final" is
the operating point found from a start near the running state (a `.nodeset` on pd, ref and vc),
and the bench prints 1000 µs if any final tap lies outside a factor of two of the 25 µA design
value, or if the 1 ms ramp ends more than 1 % away from it.

The supply current checks against a hand sum of the loop's branches at tt: XP1 and XP2 carry the
24.5 µA of the reference each, and XP3 has 8/25.55 of XP1's width, so 7.7 µA, which gives 56.7 µA
against the 57.2 µA printed.

The taps each sink from a source at the stage's diode voltage, one `tap_load` of
`benches/tap_load.spice` a tap, placed by `benches/bias_load.spice`. Each load takes that voltage
from a copy of the buffer's local mirror (`mirror_buf`) carrying 25 µA on a supply of its own. The
source follows the bench's supply, so it also follows the ramps and the supply sweep. The stage's
buffer and threshold_stage benches and the buffer's study benches sink their spare taps into the
same loads. `make bias JOBS=6` at 060a6f8, after the loads became one subcircuit a tap, gives the
figures of `make bias` at 2042482, before that change, to the last printed digit.

## Tap mismatch

The row's Monte Carlo is 100 samples at tt, the count of the locked row (`make bias-mc` at
8a208f9, 145.5 s of CPU). The bench prints the tap farthest from the mean of the four as
bias.tap_dev_pct. The row is held at tt only; at ff_cold, where the taps' gm/I is 14.74 /V
(`bias_loop` at a59e1be), the row sits at its limit, and at the slow, cold crossing it misses.

| figure | value |
|---|---|
| bias.tap_dev_pct, mean | −0.05 % |
| bias.tap_dev_pct, σ | 0.728 % |
| mean − 3σ, mean + 3σ | −2.23 %, +2.14 %, against ±3 % |
| σ of one tap against the mean of four, all four taps | 0.48 % |
| σ of one tap alone, from that, as σ / √(3/4) | 0.55 % |
| Pelgrom estimate of size.tcl at 48 µm² and gm/I = 10.95 /V | 0.63 % a tap, 0.82 % for the farthest tap |

The Monte Carlo and the Pelgrom estimate agree within a factor of 1.14 for one tap and 1.13 for the
row's figure (`make sizing` prints both). The gm/I of a tap column, 10.95 /V at 25 µA and tt, is
measured by `bias_loop`.

The taps first had units of 2.0/2.0 µm (32 µm² a tap, as in `mirror_taps`). The same Monte Carlo
gave σ = 1.04 % and so about ±3.1 % at mean ± 3σ, over the row. A longer unit lowers both the
threshold spread and the gm/I, so 3.0 µm took the row to ±2.2 % with the same widths, at the cost
of area: `mirror_bias` measures 1,727 µm² (signoff's area figure), which leaves little of the
stretch row bias_area (2,000 µm²) for the rest of the cell.

## The loop against its hand figure

`bias_loop` is a study bench. It reads the loop current from the drop across R, with R from a copy
of `ladder_cgm` at the same current, the gm of XP1 from a copy of XP1 at ±1 % of that current,
and the square-law β of XP1 from the same copy at 0.8 and 1.2 times it.

| figure | tt | ff_cold | ss_hot |
|---|---|---|---|
| R (Ω) | 5,051 | 5,012 | 5,138 |
| gm·R, against 2(1 − 1/√K) = 1 | 1.082 | 1.110 | 1.058 |
| reference current (µA) | 24.47 | 19.95 | 31.77 |
| hand current 2(1 − 1/√K)²/(β R²) (µA) | 20.98 | 16.23 | 28.45 |
| reference over hand | +16.7 % | +22.9 % | +11.7 % |
| gm/I of a tap column (/V) | 10.95 | 14.74 | 7.36 |

gm·R is within 8.2 % of the hand figure at tt. The current is 16.7 % above the square-law hand
figure at tt, outside the 10 % the bias issue asked for. XP1 runs at gm/I = 8.7 /V, in moderate
inversion, where the current for a given gm lies between the square law (gm·R = 1) and weak
inversion (gm·R = ln K = 1.39), and the β fitted between 0.8 and 1.2 times the current carries that
too. This comparison is left as a miss, and the design keeps the sizes, because moving XP1 into
strong inversion costs the headroom of the E column at ss_hot.

## Crossings

`make bias-crossings` at 8a208f9 runs the bias benches at the crossings of the plan (section 6).
The two crossings of passives against transistors take the temperature and supply of the corner
whose transistors they use: rppd high (`res = "wcs"`, 286 Ω/□) with ff at −40 °C and 1.32 V, and
rppd low (`res = "bcs"`, 234 Ω/□) with ss at 125 °C and 1.08 V. These are the lowest and the
highest currents that a constant-gm loop gives.

| crossing | tap (µA) | supply (µA) | settle_us | slow_dev_pct | tap_change_pct | gm·R |
|---|---|---|---|---|---|---|
| ss, −40 °C, 1.08 V | 19.42 | 44.3 | 0.380 | −0.0005 | 9.99 | 1.071 |
| ff, 125 °C, 1.08 V | 31.40 | 72.1 | 0 | −0.021 | 1.78 | 1.073 |
| rppd high, ff, −40 °C, 1.32 V | 18.18 | 41.2 | 0 | 0 | 4.17 | 1.124 |
| rppd low, ss, 125 °C, 1.08 V | 37.70 | 86.6 | 0 | 0 | 2.62 | 1.047 |

The cell starts and reaches its final currents at every crossing. The supply change misses the
stretch row's 5 % at the slow, cold crossing, where 1.08 V leaves the E column and XP2 little
headroom. That case is listed in the review table (TC-30). Over the corners and crossings the taps
run from 18.2 to 37.7 µA. The stage's benches were first run on ideal 25 µA taps, and now take
their taps from this cell (TC-29, `doc/stage-schematic.md`).

## Start-up fault

`tests/cases/faults/bias_startup_removed.patch` removes the start-up branch (Xsense, Xinject and Xhold)
from a copy. At the three corners the copy still starts in both ramps: in weak inversion the
loop's gain exceeds one, so the ramp's displacement current and the junctions' leakage are enough
to start it. At the slow, cold crossing it stays off. The fault's command, `make check-startup`,
therefore runs the startup bench at the three corners and at that crossing, and fails when any
settle_us exceeds the 2 µs of bias_startup.

| run | clean | start-up removed |
|---|---|---|
| tt | 0.0034 µs | 0.221 µs |
| ff_cold | 0 µs | 0.132 µs |
| ss_hot | 0 µs | 0.129 µs |
| ss, −40 °C, 1.08 V | 0.380 µs | 1000 µs (no start) |

The clean column is `make bias` and `make bias-crossings` at 8a208f9, the other column `make
check-startup` on a patched copy of 8a208f9 during this work, and the sign-off's faults check
catches it. When the bias cell is laid out, the plan moves this fault to the bias_startup row, which
runs at the three corners only, where the copy passes, so the fault would then survive unless the
row's corners change.

## What is not done

- The bias cell has no layout. Its loop pair, cascode bias and start-up are kit transistors that
  go into device rows (the sixth primitive) before it is drawn.
- The stage's benches and the buffer's study benches take their tails from this cell, and the
  supply bench counts its own supply once. With its currents the buffer's window at ss_hot ends at
  0.48 V, while the settle row holds at the three corners (`doc/stage-schematic.md`, *What is
  still missing*).
- The fault mirror_unit_removed needs the bias cell's layout and stays on the pending list.
- The startup bench's `.nodeset`, `bias_loop` and the bias check of the stage's benches
  (`benches/bias_check.spice`) name the inner nets pd, ref, vc and sp, so the layout must label
  them in its top cell for the benches to run on its extraction.

## How you rerun it

    make bias            # bias, startup, bias_supply and bias_loop at tt, ff_cold and ss_hot
    make bias-mc         # the tap_mismatch Monte Carlo, 100 samples at tt
    make bias-crossings  # the same four benches at the four crossings
    make check-startup   # the fault's command: startup at three corners and the slow, cold crossing
    make sizing          # size.tcl, with the Pelgrom estimate beside the Monte Carlo

Each writes one record a run to `build/bias/` (`build/check-startup/` for the last), with the
command, the commit, the CPU time and the figure line, and `make bias-mc` writes each sample's
taps to `build/bias/bias.mc.samples.txt`. The runs go through `benches/simulate.py`, side by side,
each on a copy of the configuration in which the bench is renamed (the bench bias shares its name
with the cell, which keeps its own). The crossings are one list in the Makefile, `CROSSINGS`, which
`make stage-crossings` runs too. Because the locked limits define only the three corners, the
script adds the two rppd crossings to the copies that need them as corners: ff_rhigh (ff, 1.32 V,
−40 °C, `res = "wcs"`) and ss_rlow (ss, 1.08 V, 125 °C, `res = "bcs"`). `make check-startup`
passes the logs `build/check-startup/startup.RUN.log` to `checks/startup_check.py`, and fails if
a run printed no figures or any settle_us exceeds the row.
