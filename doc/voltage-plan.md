# Voltage plan of the stage

This is the decision record for the stage's voltages, its sampling capacitors and its residue buffer,
settled by the study benches `moscap_cv`, `buffer_window` and `buffer_open_loop` and by
`sizing/size.tcl`. The stage itself (thesis section 4.2.2) is drawn in a later issue on this plan.

## The plan

| item | choice |
|---|---|
| input common mode vcm | 0.30 V, so each input swings 0.10 to 0.50 V at full scale |
| references | vrefp = 0.50 V, vrefn = 0.10 V (Vref = 0.4 V) |
| vb (x2, x3, y2, y3 in Φ1) | 0.90 V, so x swings 0.725 to 1.075 V in Φ2 |
| MOSCAP device | `sg13_lv_pmos` in inversion, each capacitor in its own n-well tied to its source and drain |
| orientation | C1: gate on x1, well on x2. C2: gate on x4, well on x3. C3 and C4 the same on y1 and y4. Every well sits on x (or y) and no well sits on x4 (y4) |
| C1 to C4 | `moscap_p_12`: twelve units of 4.0 × 2.0 µm in three rows, one dummy at each row end, 0.82 to 1.21 pF over the signal and the corners |
| residue buffer | five-transistor PMOS-input amplifier in unity gain (`blocks/stage/buffer.spice`): pair `pair_p_narrow` (4.0 × 0.3 µm fingers, 32 µm a side) with its well on the common source, NMOS mirror load, 80 µA tail from ibuf through a ×4 PMOS mirror, enable on the tail gate |

Each capacitor holds vin − vb in both phases, so its gate sits 0.4 to 0.8 V below its well
(Vgw = −0.8 to −0.4 V). That keeps every unit inverted, and because the charge pump ignores C(V)
(thesis eq. 4.8) only the parasitic factor X of eq. 4.14 depends on it. Both wells of a half sit on
x, where a parasitic counts once in X, and never on x4, where it would count twice. x stays within
the rails because it moves only about ±0.175 V around vb in Φ2 (vb + vdacp − vinp). The vb and SA
switches must therefore be PMOS, and the input switches can be NMOS.

With this plan the residue gain row (1.80 to 2.00) cannot be met with the five-transistor buffer.
The estimate is 1.72 to 1.76, because the buffer's open-loop gain is only 21 to 23 dB. Three
attempts at a higher-gain five-transistor buffer reached 26.5 dB at most (see *Buffer gain* below).
The capacitor is sized so that a buffer of 30 dB (the buffer_gain stretch row) meets the row.

## How you rerun it

    make study     # signoff sim of each study bench at tt, ff_cold and ss_hot
    make sizing    # tclsh sizing/size.tcl build/study

`make study` writes one run record a bench and corner to `build/study/BENCH.CORNER.txt`, with the
command, the commit, the CPU time and the figure line that `signoff sim` printed. `size.tcl` reads
those records and the plan entries in `sizing/plan.tcl`, prints each hand figure beside its ngspice
figure and the run record it came from, and stops with an error on a missing or garbled record.
Both run in `make test`. In the run named below, `signoff sim` with its ngspice run took 7 to 8 s of
CPU a corner for `moscap_cv`, 27 to 29 s for `buffer_window` and 6 to 7 s for `buffer_open_loop`,
and the whole `.ci/run` took 222 s on this machine's 8 cores. Unless a table says otherwise, every figure below comes from `make study`
and `make sizing` in the clean-clone `.ci/run` of commit c16e896 on 2026-12-20, on the extracted
netlists (Magic, with the well junctions added by `make wells`).

The script's own tests (`make test-sizing`, 20 cases) check eq. 6.4 at 10 bits, 0.8 V and
300.15 K against 325.6 fF within 0.5 % (it gives 325.9 fF), eq. 6.13 at A0 = 32 against 8 LSB, and a
behavioural 10-bit pipeline coded apart from the formula (`sizing/pipeline.tcl`, first-stage gain
2(1 − 1/A0), ideal later stages): its code gaps at the two thresholds are 7.96 LSB at A0 = 32 and
3.98 LSB at A0 = 64, within 10 % of eq. 6.13. X is checked against a hand figure (C = 500 fF,
Cpx = 30 fF, Cpx4 = 10 fF give X = 1.06 × 1.02 − 0.98 = 0.1012, and C2 = 400 fF gives 0.1065).
A missing record, a missing run line, a garbled, empty, NaN, infinite or repeated value each stop
the script with an error.

## Sampling capacitor

`moscap_cv` holds each PMOS MOSCAP cell's well at vb = 0.90 V, sets its gate to the input voltage and
reads the capacitance between the plates at 100 kHz. It also reads the well's capacitance to the
substrate and the kit's `ddnwpsub` diode of the same well at 0.70 V.

| cell | corner | C at vin 0.10 V (fF) | C at 0.30 V (fF) | C at 0.50 V (fF) | well junction in the netlist (fF) | kit diode (fF) |
|---|---|---|---|---|---|---|
| moscap_p_6 | tt | 578.7 | 553.2 | 426.9 | 27.07 | 27.07 |
| moscap_p_6 | ff_cold | 606.8 | 589.7 | 488.9 | 27.07 | 25.18 |
| moscap_p_6 | ss_hot | 549.5 | 519.9 | 411.1 | 27.07 | 25.27 |
| moscap_p_9 | tt | 865.9 | 827.6 | 638.1 | 34.18 | 34.18 |
| moscap_p_9 | ff_cold | 908.0 | 882.4 | 731.2 | 34.18 | 31.64 |
| moscap_p_9 | ss_hot | 822.1 | 777.7 | 614.5 | 34.18 | 31.18 |
| moscap_p_12 | tt | 1154.3 | 1103.3 | 850.7 | 37.61 | 37.61 |
| moscap_p_12 | ff_cold | 1210.5 | 1176.3 | 974.8 | 37.61 | 34.74 |
| moscap_p_12 | ss_hot | 1096.0 | 1036.8 | 819.2 | 37.61 | 33.96 |

The bench also prints C against Vgw from −1.2 to −0.2 V (in `build/study/moscap_cv.CORNER.ngspice.log`).
At tt, moscap_p_12 gives 1169 fF at −1.2 V, 1103 fF at −0.6 V, 851 fF at −0.4 V, 433 fF at −0.3 V
and 258 fF at −0.2 V, so the inputs must not go much above 0.50 V. Strong inversion agrees with a
hand figure: twelve units of 8 µm² at the architecture's 12.7 fF/µm² give 1219 fF, and the bench
gives 1169 fF (96 %).

The well junction is the largest single parasitic. `make wells` adds it to Magic's netlist as a
capacitor from W to the ring at 0.70 V reverse bias, the lowest voltage x reaches, where the junction
is largest. For moscap_p_12 the well is 15.20 × 14.93 µm (226.94 µm², 60.26 µm perimeter), and the
kit's model gives 10.29 fF (area) + 23.00 fF (sidewall) + 4.32 fF (the corner diode's fixed
14.4 µm) = 37.61 fF by hand, equal to the adder's figure. The kit diode gives less at the other
corners (34.0 fF at ss_hot), so the fixed value is the larger one, as X wants.

Eq. 6.4 asks for 325.9 fF at 10 bits and 20.4 fF at 8 bits at 27 °C (432.3 and 27.0 fF at 125 °C).
The smallest C of moscap_p_12 (819 fF at ss_hot) is 1.9 times the 10-bit bound and 30 times the
8-bit bound, so noise does not size the capacitor. X does.

## Buffer window

`buffer_window` runs the buffer in unity gain with a 0.9 pF load. It sweeps the input, reads the
tail current, the closed-loop slope, the bend (the largest difference of the line-fit error at
vcm + d and vcm − d, which is what the two buffers of a stage put into the residue), the input
capacitance at 10 kHz, and a 9 ns full-scale step of both signs with the enable switched on at the
step. The window edges are where the output leaves its tangent at vcm by 2 mV.

| corner | tail (µA) | tail change over vcm ± 0.2 V | bend (mV) | window (V) | closed-loop gain | A0 (dB) | Cin (fF) | step error at 9 ns | ngspice CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 80.8 | 5.8 % | 0.56 | 0.116 to 0.522 | 0.9252 | 21.97 | 16.2 | 0.20 % | 24.7 |
| ff_cold | 84.5 | 5.5 % | 0.25 | 0.108 to 0.520 | 0.9297 | 22.51 | 16.5 | 0.23 % | 24.5 |
| ss_hot | 79.1 | 7.3 % | 1.80 | 0.140 to 0.526 | 0.9171 | 21.25 | 15.9 | 0.39 % | 23.1 |

The tail stays within 10 % and the bend within 2 mV at every corner, so the five-transistor
buffer holds the window (DR-1) and the complementary-input pair was not needed. The 2 mV tangent
edges are stricter than the bend and miss 0.10 V at every corner. At ss_hot the bend falls with
vcm: 3.02 mV at 0.28 V, 1.80 mV at 0.30 V and 0.79 mV at 0.33 V (`signoff sim ... --schematic --at
vcm=...` runs made with pair_p_buf while the buffer was designed, whose bend at 0.30 V is the same
1.80 mV), so vcm = 0.30 V is the floor and 0.33 V the most the MOSCAPs allow. The buffer was first
drawn with pair_p_buf (64 µm a side). That pair gives 1 to 1.5 dB more A0 but 36 fF of input
capacitance, twice the narrow pair's, and Cpx4 costs more in X than the gain returns (below).

A0 in `buffer_window` is g/(1 − g) from the closed-loop gain. `buffer_open_loop` measures it a second
way, with the loop broken and the inverting input held by a source at the closed-loop output level:
22.00, 22.51 and 21.24 dB at tt, ff_cold and ss_hot, within 0.04 dB of the first figure.

## X and the residue gain

`size.tcl` takes X of eq. 4.14 term by term. Cpx is the two wells on x (2 × 37.6 fF) and the switch
junctions (3 fF, an estimate until the switches are drawn). Cpx4 is the buffer's input capacitance
and 2 fF of switch. At a differential input 2d, C1 = C(vcm + d) and C2 = C(vcm − d).

| corner | X at d = −0.2, 0, +0.2 V | spread of X | A_buff | A_buff·(2+X)/(1+X), least |
|---|---|---|---|---|
| tt | 0.106, 0.105, 0.131 | 0.026 | 0.9252 | 1.744 |
| ff_cold | 0.100, 0.099, 0.116 | 0.017 | 0.9297 | 1.763 |
| ss_hot | 0.111, 0.111, 0.135 | 0.024 | 0.9171 | 1.725 |

The spread of X is within the 0.05 that the linearity row allows, but the gain misses 1.80 at every
corner. With this capacitor, A_buff must reach 0.957 (A0 27.0 dB) at ss_hot for the row, and a
30 dB buffer gives 1.823. Smaller capacitors make X larger: with moscap_p_9 the same sum gives
X = 0.17 at ss_hot, where even 30 dB gives only 1.796. With pair_p_buf in the buffer (the `.ci/run`
of commit 09b2f13) X reaches 0.18 and the least gain is 1.712, so the narrow pair is kept.

### Buffer gain

Three attempts at a higher open-loop gain, all with pair_p_buf, were run into the real load of the
chosen capacitor (cl = 2.4 pF) with `signoff sim signoff/tomecells.toml buffer_window_hg --corner C --schematic`,
the deck including each netlist of `blocks/stage/attempts/` in turn, before commit 09b2f13.

| attempt | what changed | tail | A0 tt / ff_cold / ss_hot (dB) | step error at 9 ns | what limited it |
|---|---|---|---|---|---|
| 1 | load 16/1 µm × 4 | 240 µA | 23.0 / 23.2 / 22.5 | 0.52 / 0.48 / 1.16 % | the NMOS load's output conductance at 0.3 V drain voltage |
| 2 | current bleeding, load carries about 23 µA | 240 µA | 26.4 / 26.5 / 25.3 | 3.2 / 1.1 / 4.2 % | the sinks' own conductance, and the window shrinks to 0.17 to 0.22 V at its low edge |
| 3 | load 16/1.5 µm × 6 | 320 µA | 23.5 / 23.6 / 23.1 | 0.94 / 0.96 / 0.17 % | load conductance again, and the tail loses headroom at ss_hot (tail change 20 %) |

A cascoded load does not fit, because the output must reach 0.10 V, and a load with positive
feedback would have to hold over an output swing of 0.1 to 0.5 V against a diode side near 0.28 V.
A single-stage buffer at 1.2 V with this output range stays near 23 to 26 dB, so the next attempt
for the residue gain row must change the buffer class (a second gain stage, or gain boosting of the
pair's output), which is outside the thesis's five-transistor buffer.

## Settling and supply

The load of one buffer is the next stage's C1 and C4 at their largest C, with two comparator gates
and 30 fF of wiring: 2.25 to 2.48 pF. By the single-pole estimate of `size.tcl` (slew at I_tail/CL,
then τ = CL/gm with the measured gm/Id of 16.9), a full-scale step settles to 0.5 % in 9 ns only
with a tail of 290 to 320 µA. The buffer of this study, at 80 µA, settles its own 0.9 pF bench load
to 0.20 to 0.39 %. At 240 µA into 2.4 pF (attempt 1) it reaches 0.52 %, 0.48 % and 1.16 %. The
settle row therefore needs the stage's tails near 320 µA and is at risk at ss_hot.

The hand slew time agrees with the bench to 20 % at tt, 17 % at ff_cold and 35 % at ss_hot, once
the slewing current is taken as the mean supply current in the step less the bias diode (140, 184
and 118 µA): the enable's kick capacitor drives the tail above its DC value while it turns on.

The supply row counts the stage and the bias cell. With two tails of 320 µA, their two bias taps at
a quarter (80 µA each), two comparators of 10 µA, a ladder of four rppd units of 10 kΩ (10 µA) and two
bias-cell branches of 20 µA, the sum is 0.87 mA against 1.2 mA. Taps 3 and 4 feed the load stage from
its own supply and are not counted. `plan.tcl` still holds the study buffer's 80 µA, for which
`size.tcl` prints 0.27 mA.

## Mismatch

By Pelgrom with A_VT = 3.9 mV·µm, a comparator pair of 2.0 × 0.5 µm has σ = 5.5 mV, 16.5 mV at
3σ, against the ±50 mV threshold row. A bias tap of 12 µm² at 0.2 V overdrive has σ = 1.14 % in
current. One tap against the mean of four gives 2.95 % at 3σ, but the row's figure is the tap
farthest from the mean, which `size.tcl` draws 20,000 times with a fixed seed: 4.44 % at 3σ against
±3 %. The tap cells of the mirror array therefore need about 2.2 times more gate, 26 µm² or more
(DR-11). The tap cell that was then drawn, mirror_taps, has 32 µm² a tap, and `plan.tcl` now holds
that size, for which `size.tcl` gives 2.72 % at 3σ for the farthest tap (`make sizing` in the
clean-clone `.ci/run` of b0ece0c). The Monte Carlo figures come with the threshold and bias benches.

## What this leaves unmet

| row | estimate on this plan | what the next attempt changes |
|---|---|---|
| residue_gain | 1.725 (ss_hot) to 1.763 (ff_cold) | a buffer of 30 dB or more, which a single stage at 1.2 V did not reach in three attempts |
| residue_settling | 0.5 % needs tails near 320 µA into 2.4 pF; 1.16 % at ss_hot with 240 µA | the stage's own settle bench with the real switches and tail |
| tap_mismatch | 4.4 % at 3σ with 12 µm² taps | taps of 26 µm² or more in the mirror array |
| buffer_gain (stretch) | 21.3 to 22.5 dB, 26.5 dB at best (attempt 2) | as residue_gain |

The residue linearity (spread of X 0.03, bend under 2 mV), the supply budget, the noise bound of
eq. 6.4 and the comparator offset estimate all fit this plan.
