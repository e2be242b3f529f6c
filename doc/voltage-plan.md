# Voltage plan of the stage

This is the decision record for the stage's voltages, its sampling capacitors and its residue buffer,
settled by the study benches `moscap_cv`, `buffer_window`, `buffer_step` and `buffer_open_loop` and
by `sizing/size.tcl`. The stage itself (thesis section 4.2.2) is drawn in a later issue on this plan.

## The plan

| item | choice |
|---|---|
| input common mode vcm | 0.30 V, so each input swings 0.10 to 0.50 V at full scale |
| references | vrefp = 0.50 V, vrefn = 0.10 V (Vref = 0.4 V) |
| vb (x2, x3, y2, y3 in Φ1) | 0.90 V, so x swings 0.725 to 1.075 V in Φ2 |
| MOSCAP device | `sg13_lv_pmos` in inversion, each capacitor in its own n-well tied to its source and drain |
| orientation | C1: gate on x1, well on x2. C2: gate on x4, well on x3. C3 and C4 the same on y1 and y4. Every well sits on x (or y) and no well sits on x4 (y4) |
| C1 to C4 | `moscap_p_dense`: eight units of 10.0 × 1.2 µm in one row, one dummy at each end, 0.81 to 1.20 pF over the signal and the corners |
| residue buffer | two-stage amplifier in unity gain with a class-AB output, on only in Φ2 (`blocks/stage/buffer.spice`, described under *Residue buffer*) |

Each capacitor holds vin − vb in both phases, so its gate sits 0.4 to 0.8 V below its well
(Vgw = −0.8 to −0.4 V). That keeps every unit inverted, and because the charge pump ignores C(V)
(thesis eq. 4.8) only the parasitic factor X of eq. 4.14 depends on it. Both wells of a half sit on
x, where a parasitic counts once in X, and never on x4, where it would count twice. x stays within
the rails because it moves only about ±0.175 V around vb in Φ2 (vb + vdacp − vinp). The vb and SA
switches must therefore be PMOS, and the input switches can be NMOS.

With this plan `size.tcl` estimates the least residue gain at 1.869 to 1.884 over the corners,
against the row's 1.80, because the two-stage buffer's open-loop gain is 39 to 43 dB. The
five-transistor buffer of the first study reached 21 to 23 dB and an estimate of 1.72 to 1.76, and
three attempts inside that class reached 26.5 dB at most (*Five-transistor buffer* below). The
estimate is the buffer's own, on the study benches. The stage's residue bench, with its switches
and comparators, comes with the stage netlist.

## How you rerun it

    make study      # signoff sim of each study bench at tt, ff_cold and ss_hot
    make sizing     # tclsh sizing/size.tcl build/study
    make attempts   # the buffer attempts of blocks/stage/attempts/ on buffer_window and buffer_step

`make study` writes one run record a bench and corner to `build/study/BENCH.CORNER.txt`, with the
command, the commit, the CPU time and the figure line that `signoff sim` printed. It runs the
benches through `benches/simulate.py`, every bench and corner side by side on its own copy of the
configuration with the bench renamed, as many at once as the machine has cores unless you set
`JOBS`. `size.tcl` reads those records and the plan entries in `sizing/plan.tcl`, prints each hand
figure beside its ngspice figure and the run record it came from, and stops with an error on a
missing or garbled record. Both run in `make test`. `make attempts` is run by hand, one attempt
after another. It runs each bench on a copy that includes the attempt's netlist in place of
`blocks/stage/buffer.spice`, and writes the records `build/attempts/ATTEMPT.BENCH.CORNER.txt`.

Unless a table says otherwise, every figure below comes from `make study` and `make sizing` in the
clean-clone `.ci/run` of commit 37cdeb3 on 2026-12-20, on the extracted netlists of the cells (Magic,
with the well junctions added by `make wells`). The buffer's own netlist is hand-written, so only
its cells are extracted. In that run `signoff sim` with its ngspice run took 6 to 7 s of CPU a
corner for `moscap_cv`, 89 to 93 s for `buffer_window`, 89 to 93 s for `buffer_step` and 56 to
60 s for `buffer_open_loop`, with the four benches running side by side on 8 cores, and the whole
`.ci/run` took 498 s.

The measurements inside the three buffer benches have their own tests (`make test-benches`, 6
cases). Each bench runs on a test netlist in place of the buffer whose figures are known by hand:
a follower with a transfer of slope 0.99 that bends to 0.9375 past a corner, a 1.5 ns time constant,
20 fF at its input and a supply current of 50 µA plus 450 µA in Φ2, and an amplifier of gain 100.
The window edges fall one step inside a 2.1 mV deviation (so 2.1 mV is judged outside and 1.05 mV
inside), the bend and the settling error come from a bend at the upper end and, in a second
follower, at the lower end, so the larger of the two errors is taken in both orders, and a missing
netlist must stop the bench. These tests found the staircase reading each level one cycle late,
which the benches of bfae38a and before still did.

The script's own tests (`make test-sizing`, 51 cases) check eq. 6.4 at 10 bits, 0.8 V and
300.15 K against 325.6 fF within 0.5 % (it gives 325.9 fF), eq. 6.13 at A0 = 32 against 8 LSB, and a
behavioural 10-bit pipeline coded apart from the formula (`sizing/pipeline.tcl`, first-stage gain
2(1 − 1/A0), ideal later stages): its code gaps at the two thresholds are 7.96 LSB at A0 = 32 and
3.98 LSB at A0 = 64, within 10 % of eq. 6.13. X is checked against a hand figure (C = 500 fF,
Cpx = 30 fF, Cpx4 = 10 fF give X = 1.06 × 1.02 − 0.98 = 0.1012, and C2 = 400 fF gives 0.1065), and
the A0 that row 1 needs against another (X = 0.10 needs A_buff = 1.80 × 1.10/2.10 = 0.9429, so
A0 = 16.5 or 24.35 dB). Each limit the script judges (turn-on, window edges, bend, the two buffers'
current, the stage's current) has a case just inside and one just past it. A missing record, a
missing run line, a missing figure, a garbled, empty, NaN, infinite, repeated or non-positive value,
and a capacitor cell other than the two below each stop the script with an error.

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
| moscap_p_dense | tt | 1144.5 | 1093.6 | 836.9 | 34.14 | 34.14 |
| moscap_p_dense | ff_cold | 1200.1 | 1165.6 | 956.3 | 34.14 | 31.62 |
| moscap_p_dense | ss_hot | 1087.0 | 1028.5 | 811.0 | 34.14 | 31.22 |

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

moscap_p_dense cuts that junction where the layout allows. Its eight units of 10.0 × 1.2 µm have
the same 96 µm² of gate as moscap_p_12, in one row, so its well is 16.72 × 11.21 µm (187.43 µm²,
55.86 µm perimeter). By the same hand sum, 8.50 fF (area) + 21.32 fF (sidewall) + 4.32 fF = 34.14 fF,
equal to the adder's figure. Per pF of plate at vin = 0.10 V that is 29.8, 28.5 and 31.4 fF at tt,
ff_cold and ss_hot, against 32.6, 31.1 and 34.3 fF for moscap_p_12, so 8.5 % less. One dummy at each
row end is the least the primitive draws, and the well's enclosure and row spacing are fixed, so a
larger cut would need a larger capacitor. C1 to C4 are now moscap_p_dense.

Eq. 6.4 asks for 325.9 fF at 10 bits and 20.4 fF at 8 bits at 27 °C (432.3 and 27.0 fF at 125 °C).
The smallest C of moscap_p_dense (811 fF at ss_hot) is 1.9 times the 10-bit bound and 30 times the
8-bit bound, so noise does not size the capacitor. X does.

## Residue buffer

The buffer is a two-stage amplifier in unity gain, on only in Φ2. Its first stage is the PMOS pair
pair_p_narrow on an NMOS mirror load. Its second stage is an NMOS common source (gate V1) with a PMOS
source whose gate floats on a battery capacitor from V1 in Φ2, so the source pushes harder when V1
falls and the output is class AB. Rz and Cc compensate the loop from V1 to the output.

| port | connects to |
|---|---|
| VDD, VSS | the stage's supply |
| inp | x4 (or y4), the non-inverting input |
| inn | the output, for unity gain |
| out | resn (or resp) |
| ibuf | ibufn (or ibufp), the bias tap that sinks 25 µA |
| en, enb | Φ2 and its complement |
| eq | Φ1, added with the stage netlist |

| part | devices | role |
|---|---|---|
| local mirror | mirror_buf: R 2, A 12 and B 1 units of 8.0/0.5 µm | the 25 µA tap sets a 150 µA tail (gain 6) and a 12.5 µA bias leg |
| tail switch | PMOS 20/0.13 µm | closed in Φ2, open in Φ1 |
| input pair | pair_p_narrow, well on the common source | inn on the diode side |
| first-stage load | NMOS mirror 30/0.3 µm | |
| output NMOS | 300/0.2 µm in 60 fingers | gate V1, wide so that the output reaches 0.10 V |
| output PMOS | 20 × 1/0.15 µm, 250 µA quiescent | gate g6 on the battery |
| series switches | NMOS 100/0.13 µm at both output drains | open in Φ1, so no output current flows |
| battery | moscap_p_6, gate on g6, well on V1 | recharged in Φ1 to the PMOS bias through an NMOS 2/0.13 µm switch |
| bias leg | NMOS diode and sink 8/1 µm, PMOS diode 1/0.15 µm | 12.5 µA, the output PMOS's bias |
| replica | PMOS 1/0.15 µm, NMOS 15/0.2 µm, two switches 5/0.13 µm | the output stage at 1/20, sets vrep |
| V1 hold | NMOS 1/0.13 µm | V1 to vrep in Φ1 |
| Φ1 equalization, added with the stage netlist | NMOS 4/0.13 µm from the pair's feedback gate to inn, closed in Φ2, and two NMOS 1/0.13 µm from that gate and from the common source to inp, closed in Φ1 | the pair holds no charge in Φ1 (TC-22 of the review table) |
| Miller compensation | Rz, rppd 0.5/2 µm (about 1.1 kΩ), and Cc, two moscap_p_12 in parallel | Cc's gate on the output, its well on vc between Rz and Cc |

The figures in this record were made before the buffer gained its Φ1 equalization with the stage
netlist. `doc/stage-schematic.md` gives its study figures with it, which differ by 2 fF of input
capacitance, up to 0.014 % of error at 9 ns and 0.02 V at the window's upper edge at ss_hot.

In Φ1 the tail switch opens, so the first stage carries no current and never runs open loop. V1 is
held at vrep, which the replica sets to the output NMOS's gate voltage at the output PMOS's
current, and both output drains are cut from the output by their series switches. The battery is
recharged at the same time to the difference between the PMOS bias and vrep. When Φ2 starts the
loop therefore resumes from its own operating point, as DR-15 and DR-16 require, and vrep does not
depend on the input. The buffer draws 62 to 69 µA in Φ1, where the tap (25 µA), the bias leg, the
PMOS diode and the replica (12.5 µA each) make 62.5 µA by hand, and 585 to 797 µA settled in Φ2.

Cc sits near zero bias, so each moscap_p_12 is in depletion. `moscap_cv` reads the cell with its
well at vcm and its gate 0.2 V below, at and 0.2 V above the well, which covers V1 against the
output swing: 258, 261 and 285 fF at tt, 251, 258 and 278 fF at ff_cold, and 302, 271 and 299 fF at
ss_hot. The two cells therefore make 0.50 to 0.60 pF, which the plan takes as 600 fF. Their gates
are on the output and their wells on vc, because V1 sits 0.1 to 0.3 V below the output at the top of
the window. The other way round, with the well on the output, the gate falls far enough below the
well at ff and 125 °C to invert the cell (attempt buffer_2s_3 below), so Cc doubles and the loop's
bandwidth halves. The battery, moscap_p_6 with its gate 0.3 V above its well, reads 152, 148 and
162 fF, four times the 38 fF of the output PMOS's gate oxide (3 µm² at 12.7 fF/µm²).

## Buffer window and gain

`buffer_window` runs the buffer in unity gain at the stage's clock (Φ2 for 9 ns of each 20 ns) into
the real load, which is the next stage's C1 and C4 (two moscap_p_dense with their wells on vb), two
comparator gates (25.4 fF) and 30 fF of wiring. The input climbs a staircase from 0.04 to 0.56 V in
20 mV steps, one step a cycle, and the output is read at the end of each Φ2. The window edges are
where the output leaves its tangent at vcm by 2 mV. The bend is the largest difference of the
line-fit error at vcm + d and vcm − d over vcm ± 0.2 V, which is what the two buffers of a stage put
into the residue. A0 is g/(1 − g) from the slope at vcm. A second copy, held in Φ2, takes a 20 mV
input step for the input capacitance (the charge into the input) and the small-signal time
constant (the 63 % point). `buffer_open_loop` measures A0 a second way. Two copies with the loop
broken share the inverting input with a closed-loop copy's output, and their non-inverting inputs
sit 0.5 mV above and below vcm, so A0 is their output difference over 1 mV after 600 ns in Φ2.

| corner | window (V) | bend (mV) | closed-loop gain | A0, buffer_window (dB) | A0, buffer_open_loop (dB) | Cin (fF) | τ (ns) | load (pF) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.06 to 0.56 or more | 0.16 | 0.9900 | 40.51 | 41.18 | 15.9 | 0.80 | 2.34 |
| ff_cold | 0.06 to 0.56 or more | 0.14 | 0.9910 | 41.50 | 43.11 | 16.1 | 0.66 | 2.46 |
| ss_hot | 0.08 to 0.52 | 0.21 | 0.9907 | 39.68 | 38.99 | 16.3 | 1.05 | 2.23 |

The window covers 0.10 to 0.50 V at every corner with the bend under 0.25 mV, and A0 is 39 to 43 dB
by both benches, which agree within 1.7 dB. The upper edge at ss_hot is the one with the least
margin: the 0.54 V step already leaves the tangent. The staircase ends at 0.56 V, so "or more"
marks an edge that the bench did not reach. The open-loop copies give a systematic offset of 2.3,
3.0 and 0.8 mV, which is the same for both buffers of a stage and so leaves the residue.

The figures in this section and the next were run with an ideal 25 µA tap in each buffer copy.
The study benches now take each copy's tap from one bias cell, and `size.tcl` takes the tail (six
times `tap_ua`) and the cell's own supply (`bias_ua`) from those runs. Their figures with the
cell's taps stand beside the ideal ones in `doc/stage-schematic.md` (*Results*). At ss_hot the
cell gives 32.0 µA, and the window's upper edge falls to 0.48 V, against 0.50 V with an ideal tap
in the `make sizing` run at 2042482 (DR-28).

## Settling and supply

`buffer_step` drives the same load with residues of alternating sign at the stage's clock. In Φ1
the buffer is off, and a bench switch holds its output and load at the previous residue, which is
full scale and of the opposite sign. The error is read 9 ns after Φ2 rises, against copies that
hold that Φ2 for 200 ns, in % of the final residue |V − vcm| (0.2 V at one output, so 0.5 % is
1 mV). The turn-on is the time from Φ2 to 10 % of the rising step, and the slew time to 90 %.

| corner | error, falling (%) | error, rising (%) | turn-on (ns) | slew to 90 % (ns) | Φ1 current (µA) | mean current of one buffer (µA) | two buffers (mA) |
|---|---|---|---|---|---|---|---|
| tt | 0.105 | 0.039 | 0.07 | 1.88 | 64.7 | 344.9 | 0.690 |
| ff_cold | 0.069 | 0.017 | 0.06 | 1.47 | 68.7 | 406.7 | 0.813 |
| ss_hot | 0.303 | 0.175 | 0.07 | 2.53 | 62.5 | 295.0 | 0.590 |

Every corner settles to within 0.31 %, against the 0.5 % that row 3 allows, and the two buffers
draw 0.59 to 0.81 mA over whole cycles, under the 0.9 mA of the plan. ss_hot has the least margin,
and the falling step is the slower one there. The mean current includes the
two bias taps, which flow through the buffers' diodes. A hand check of the mean, 0.45 of the Φ2
current plus 0.55 of the Φ1 current, gives 339, 396 and 298 µA, within 3 % of the bench. With
70 µA for the comparators, the ladder and the bias cell, `size.tcl` puts the stage and the bias cell
at 0.66 to 0.88 mA against 1.2 mA.

The turn-on is under 0.1 ns, against the 1 ns that `size.tcl` budgets, because V1 and the battery
start Φ2 at their operating voltages. `size.tcl` sums the settling by hand as turn-on, slew at the
first stage's limit (step × Cc/I_tail = 0.4 V × 600 fF/150 µA = 1.60 ns) and linear settling over
ln(0.4 V/1 mV) = 5.99 time constants, with τ = Cc/gm1 = 0.64 ns from gm/Id = 12.5 /V. That gives
6.43 ns against 9 ns. The hand slew time is 15 % under the bench at tt, 9 % over at ff_cold and 37 %
under at ss_hot. The hand τ is 20 % under the bench's 0.80 ns at tt, because the second pole adds to
it. With the bench's own τ the same sum gives 7.41, 6.56 and 8.88 ns and an error of 0.070, 0.012
and 0.445 %, against the bench's 0.105, 0.069 and 0.303 %. The single-pole sum is therefore within
a factor of six of the bench's error, and it does not see the second pole's ringing.

## X and the residue gain

`size.tcl` takes X of eq. 4.14 term by term. Cpx is the two wells on x (2 × 34.1 fF with
moscap_p_dense) and the switch junctions (3 fF, an estimate until the switches are drawn). Cpx4 is
the buffer's input capacitance and 2 fF of switch. At a differential input 2d, C1 = C(vcm + d) and
C2 = C(vcm − d). A_buff is the closed-loop gain of `buffer_window`.

| corner | X at d = −0.2, 0, +0.2 V | spread of X | A_buff | A_buff·(2+X)/(1+X), least | A0 that row 1 needs | worst X with moscap_p_12 |
|---|---|---|---|---|---|---|
| tt | 0.101, 0.099, 0.124 | 0.025 | 0.9900 | 1.8712 | 26.0 dB | 0.130 |
| ff_cold | 0.095, 0.093, 0.110 | 0.017 | 0.9910 | 1.8841 | 25.0 dB | 0.115 |
| ss_hot | 0.106, 0.106, 0.129 | 0.023 | 0.9907 | 1.8685 | 26.4 dB | 0.136 |

The least gain is 1.869 at ss_hot, against 1.80, and the buffer's 39.7 dB there is 13 dB above
the A0 that the row then needs. moscap_p_dense lowers the worst X by 0.005 to 0.007 against
moscap_p_12, which lowers that A0 by about 0.3 dB. The spread of X is within the 0.05 that the
linearity row allows.

### Switch junctions as drawn

The residue buffer's switches are now drawn as device rows (`doc/primitives.md`), so their junctions
can be read from the layout. The study bench `row_junction` holds the extracted cells row_n_sw and
row_n_in, drives one net with 1 V of AC at 1 MHz while every other port sits at its DC bias, and
takes the current that flows into the cell's ring. That current carries the junction and the wire
to the ring, and not the gate overlap, whose current flows into the gate's own source. The switches
are open (gates at 0 V), `out` and `dn5` sit at 0.60 V and `inp`, which is x4 in the stage, at
0.30 V.

The hand junction is the kit's PSP junction model evaluated on the drawn diffusion: the bottom area
AB at CJORBOT = 0.976 fF/µm², the diffusion edge along the field oxide LS at CJORSTI = 0.0253 fF/µm
and the gate edge LG at CJORGAT = 0.030 fF/µm, each scaled by (1 + V/VBIR)^−P with VBIR = 0.708,
0.794 and 2.0 V and P = 0.313, 0.274 and 0.542 (tt values of `sg13g2_moslv_parm.lib`). The wire to
the ring is the capacitor that Magic's extraction gives between the net and B.

| node | drawn diffusion | hand junction (fF) | wire to ring (fF) | hand sum (fF) | extracted, tt / ff_cold / ss_hot (fF) | schematic, tt (fF) |
|---|---|---|---|---|---|---|
| dn5, sw_n alone | AB = 4 × 0.38 × 12.5 = 19.0 µm², LS = 3.04 µm, LG = 100 µm, at 0.60 V | 17.98 | 0.48 | 18.45 | 18.61 / 16.89 / 20.70 | 21.74 |
| inp (x4), eq_fb and eq_cs | AB = 0.38 × 1.0 = 0.38 µm², LS = 0.76 µm, LG = 2 µm, at 0.30 V | 0.41 | 0.18 | 0.59 | 0.59 / 0.55 / 0.65 | 0.74 |
| out, sw_n and sw_p | AB = 9 × 0.38 × 12.5 = 42.75 µm², LS = 6.84 µm, LG = 225 µm, at 0.60 V | 40.45 | 4.38 | 44.83 | 56.51 / 52.87 / 60.98 | 58.53 |

The extracted figures come from `make study` (`signoff sim signoff/tomecells.toml row_junction
--corner CORNER`) in the clean-clone `.ci/run` of 320fb78, and the schematic one from the same
command with `--schematic` at b1096c3, whose bench and cells are the same. The hand sums are at tt.

A series switch is drawn drain first, so its drain on `out` and its source on `dn5` hold the same
diffusion, eight half regions of 0.38 × 12.5 µm and eight gate edges of 12.5 µm. `dn5`, which no
other device touches, therefore measures one series switch's drain junction: 18.0 fF by hand and
18.6 fF extracted, 0.9 % apart. `out` holds both switches and the inner halves of the two end
dummies. Its further 11.7 fF over the hand sum is the overlap of those dummies' gates, which sit on
the ring, so their overlap current flows into it (the kit's model gives 5.7 fF of overlap and 2.5 fF
of fringe a 12.5 µm finger at zero bias). The schematic netlist has no diffusion areas, so the kit's
model takes its own, with the source at the ends of the fingers. For the series switch that puts
22.75 µm² on `dn5`, and the schematic's 21.7 fF there stands against the layout's 18.6 fF.

The input-side switches add 0.41 fF of junction and 0.18 fF of wire on x4. The estimate of 2 fF
for Cpx4 was meant for the stage's input switch (4/0.13 µm, one finger), which is not drawn yet. The
kit's model gives its drain 4 × 0.34 = 1.36 µm², 1.41 fF at 0.30 V, so x4 holds about 2.0 fF of
switch with the wire, the estimate.

On x the estimate of 3 fF is low. The vb and SA switches (PMOS, 10/0.13 µm in two fingers) are not
drawn yet either. By the kit's model for their schematic sizes, x holds the drains of both vb
switches and both sides of the SA switch, 9.1 µm² with 40 µm of gate edge, which is 8.4 fF at the
0.30 V below VDD that x sits at in Φ2 (PMOS CJORBOT = 0.863 fF/µm², CJORGAT = 0.027 fF/µm). The
stage's schematic benches already carry these junctions, because the kit's model adds them, so only
the hand X of `size.tcl` misses 5.4 fF. On C1 of about 1 pF that lowers the hand gain by about
0.004 (design review, TC-34).

## Buffer attempts

Each attempt with the two-stage class has its netlist in `blocks/stage/attempts/` and ran through
`make attempts`, on the schematic netlists of the cells: on `buffer_window` at commit 37cdeb3, and on
`buffer_step` at 758eb22 (buffer_2s_1 and buffer_2s_2) and bfae38a (buffer_2s_3), whose step bench is
the same. The chosen buffer's row is from `make study` above.

| attempt | what changed | A0 tt / ff_cold / ss_hot (dB) | window at ss_hot (V) | error at 9 ns tt / ff_cold / ss_hot (%) | mean current of one buffer tt / ff_cold / ss_hot (µA) | what limited it |
|---|---|---|---|---|---|---|
| buffer_2s_1 | class A, the output PMOS on the tail's bias node, V1 and the diode node held at the replica | 58.4 / 59.5 / none | none | 0.24 / 0.094 / 0.62 | 273 / 273 / 256 | The output drains' switching kicks the shared bias node, which recovers over several ns, so the output creeps through Φ2. At ss_hot the slope at vcm read at 9 ns comes out above 1, so A0 = g/(1 − g) has no value and the bench stops, and the error misses 0.5 %. |
| buffer_2s_2 | the output PMOS on its own diode, a wide 1:4 tail mirror, the diode-node hold dropped, one moscap_p_12 as Cc | 41.0 / 41.5 / 42.2 | 0.10 to 0.56 | 0.11 / 0.061 / 0.25 | 391 / 461 / 337 | Two buffers draw 0.92 mA at ff_cold, because the PMOS diode is fed through a 0.2 µm NMOS mirror whose output conductance lifts the current. The kick on the PMOS gate still recovers during Φ2, and the class-A output rises at no more than its quiescent current over the load. |
| buffer_2s_3 | class AB through the battery, the PMOS bias recharged in Φ1, a 150 µA tail from mirror_buf, two moscap_p_12 as Cc with their wells on the output | 40.7 / 41.7 / 40.0 | 0.08 to 0.52 | 0.040 / 0.022 / 0.097 | 346 / 408 / 296 | Meets the plan at the three corners, but at ff and 125 °C with 1.08 V its window ends at 0.44 V and the rising step misses with 3.85 %, because a low V1 under a high output inverts Cc. |
| buffer (chosen) | buffer_2s_3 with Cc's gate on the output and its well on vc | 40.5 / 41.5 / 39.7 | 0.08 to 0.52 | 0.105 / 0.069 / 0.303 | 345 / 407 / 295 | Meets the plan at the three corners and at both crossings. ss_hot keeps the least margin in settling and at the window's upper edge. |

The crossings of architecture section 6 were run on the buffer with `signoff sim
signoff/tomecells.toml BENCH --corner ss_hot --at temp=-40 --schematic` (ss, −40 °C, 1.08 V) and
`--corner ff_cold --at temp=125 --at vdd=1.08 --schematic` (ff, 125 °C, 1.08 V). The window and A0
are from `buffer_window` at commit 37cdeb3, the error and current from `buffer_step` at 4196de1 for
buffer_2s_3 and at bfae38a for the chosen buffer.

| buffer | crossing | window (V) | A0 (dB) | error at 9 ns (%) | mean current (µA) |
|---|---|---|---|---|---|
| buffer_2s_3 | ss, −40 °C, 1.08 V | 0.08 to 0.56 or more | 42.79 | 0.137 | 276 |
| buffer_2s_3 | ff, 125 °C, 1.08 V | 0.08 to 0.44 | 38.08 | 3.851 | 341 |
| buffer (chosen) | ss, −40 °C, 1.08 V | 0.06 to 0.56 or more | 42.72 | 0.118 | 276 |
| buffer (chosen) | ff, 125 °C, 1.08 V | 0.06 to 0.56 or more | 38.55 | 0.197 | 337 |

## Five-transistor buffer

The first study used the thesis's five-transistor buffer (now `blocks/stage/attempts/buffer_5t.spice`):
the pair pair_p_narrow on an NMOS mirror load, an 80 µA tail from ibuf through a ×4 PMOS mirror and
the enable on the tail gate. Into a 0.9 pF load (the clean-clone `.ci/run` of commit c16e896) it
gave:

| corner | tail (µA) | tail change over vcm ± 0.2 V | bend (mV) | window (V) | closed-loop gain | A0 (dB) | Cin (fF) | step error at 9 ns | ngspice CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 80.8 | 5.8 % | 0.56 | 0.116 to 0.522 | 0.9252 | 21.97 | 16.2 | 0.20 % | 24.7 |
| ff_cold | 84.5 | 5.5 % | 0.25 | 0.108 to 0.520 | 0.9297 | 22.51 | 16.5 | 0.23 % | 24.5 |
| ss_hot | 79.1 | 7.3 % | 1.80 | 0.140 to 0.526 | 0.9171 | 21.25 | 15.9 | 0.39 % | 23.1 |


It held the window and the bend, but its A0 of 21 to 23 dB gave a least residue gain of 1.725 to
1.763 with moscap_p_12. Three attempts at a higher open-loop gain inside that class, all with
pair_p_buf, ran into the real load of 2.4 pF with `signoff sim signoff/tomecells.toml
buffer_window_hg --corner C --schematic`, the deck including each of `blocks/stage/attempts/buffer_hg_*.spice`
in turn, before commit 09b2f13:

| attempt | what changed | tail | A0 tt / ff_cold / ss_hot (dB) | step error at 9 ns | what limited it |
|---|---|---|---|---|---|
| 1 | load 16/1 µm × 4 | 240 µA | 23.0 / 23.2 / 22.5 | 0.52 / 0.48 / 1.16 % | the NMOS load's output conductance at 0.3 V drain voltage |
| 2 | current bleeding, load carries about 23 µA | 240 µA | 26.4 / 26.5 / 25.3 | 3.2 / 1.1 / 4.2 % | the sinks' own conductance, and the window shrinks to 0.17 to 0.22 V at its low edge |
| 3 | load 16/1.5 µm × 6 | 320 µA | 23.5 / 23.6 / 23.1 | 0.94 / 0.96 / 0.17 % | load conductance again, and the tail loses headroom at ss_hot (tail change 20 %) |


A cascoded load does not fit, because the output must reach 0.10 V, and a single stage at 1.2 V
with this output range stays near 23 to 26 dB. That is why the buffer changed class.

`buffer_window_hg` is the one buffer bench that keeps an ideal bias source. It holds these
retired attempts, whose ×4 tail mirror takes a quarter of their 240 to 320 µA tail, 60 to 80 µA,
which no tap of the bias cell gives.

## Mismatch

By Pelgrom with A_VT = 3.9 mV·µm, a comparator pair of 2.0 × 0.5 µm has σ = 5.5 mV, 16.5 mV at
3σ, against the ±50 mV threshold row. A bias tap of 12 µm² at 0.2 V overdrive has σ = 1.14 % in
current. One tap against the mean of four gives 2.95 % at 3σ, but the row's figure is the tap
farthest from the mean, which `size.tcl` draws 20,000 times with a fixed seed: 4.44 % at 3σ against
±3 %. The tap cells of the mirror array therefore need about 2.2 times more gate, 26 µm² or more
(DR-11). The tap cell that was then drawn, mirror_taps, has 32 µm² a tap, for which `size.tcl`
gave 2.72 % at 3σ for the farthest tap (`make sizing` in the clean-clone `.ci/run` of b0ece0c).
The bias cell's Monte Carlo then missed the row with that size, so its mirror, mirror_bias, has
48 µm² a tap, and `plan.tcl` now holds that size (`doc/bias-schematic.md`). The sub-ADC that was drawn has two `pair_p_1d` (8.0 × 0.5 µm a
side) in each comparator, and `plan.tcl` now holds that size with both pairs, for which `size.tcl`
gives 3.90 mV a comparator. The threshold bench's Monte Carlo on the sub-ADC alone spreads about three
times wider (`doc/stage-schematic.md`, *Sub-ADC thresholds*). The bias Monte Carlo agrees with
`size.tcl` within a factor of 1.14 (`doc/bias-schematic.md`).

## What this leaves unmet

| row | estimate on this plan | what is still missing |
|---|---|---|
| residue_gain | 1.869 (ss_hot) to 1.884 (ff_cold), buffer alone | the stage netlist and its residue bench, then the layout |
| residue_settling | 0.303 % at 9 ns at ss_hot, buffer alone into the real load | the stage's settle bench with its switches, then the layout |
| supply_current | two buffers 0.59 to 0.81 mA, stage and bias 0.66 to 0.88 mA by the budget | the supply bench on the stage and the bias cell |
| tap_mismatch | 2.72 % at 3σ for the farthest of four 32 µm² taps | the bias cell and its Monte Carlo |
| buffer_gain (stretch) | 39.0 to 43.1 dB by the two benches | the buffer bench on the stage |

The residue linearity (spread of X 0.025, bend under 0.25 mV), the noise bound of eq. 6.4 and the
comparator offset estimate also fit this plan. One risk is carried to the stage: the pair's gate
charge changes when the tail turns on at the start of Φ2, and x4 floats then, so the residue bench
must show that this charge does not bend the middle segment.
