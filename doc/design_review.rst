===================
Design review table
===================

This table follows each case of *Design review of the first-release plan* (DR-1 to DR-14), of its
review of the buffer-class change (DR-15 to DR-17), of its review of the block-layout change
(DR-18 to DR-22), of its review of the sub-ADC change (DR-23 to DR-26) and of its review of the
bias cell in the stage's benches (DR-27 to DR-30), and each case the project found later (TC-1 onwards) from the failing case to the test or run that covers it.
*The plan* is *tomecells — architecture of the first release*. When you close a case, or when an issue
changes its state, you update its row here. Severity is high where a row of the specification or a
planted fault would be judged wrongly, medium where a figure or a run would be wrong but caught
later, and low where only a message or a convenience suffers. The figures in the DR rows are the
design review's own probes and estimates. None of them has been run again by the project yet,
except where a row's state says so.

.. list-table::
   :header-rows: 1
   :widths: 7 27 8 24 20 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - DR-1
     - A PMOS-input five-transistor buffer at ss_hot (1.08 V, 125 °C) covers only about 0.26 to 0.46 V
       against the 0.2 to 0.6 V that x4 and resn swing at full scale.
     - high
     - The buffer-window study comes first. M6 switches the tail mirror's gate, the pair's well is tied
       to its common source, and vcm and vb are set from the measured window. A complementary-input
       pair is used if 0.4 V a side does not fit.
     - The buffer_window bench at three corners, with the tail current within 10 % and a
       residue-referred bend of 2 mV or less over vcm ± 0.2 V.
     - Handled at vcm = 0.30 V. The five-transistor buffer held the window, and the two-stage
       buffer that replaced it (DR-15) covers 0.08 to 0.52 V at ss_hot and 0.06 V to beyond 0.56 V at
       tt and ff_cold, with the bend under 0.25 mV, on ``buffer_window`` at the stage's clock into
       the real load (``make study`` in the clean-clone ``.ci/run`` of 37cdeb3), and 0.06 V to beyond
       0.56 V at both crossings of architecture section 6. The tail-current
       criterion belonged to the five-transistor buffer, and the two-stage buffer's tail is
       switched, so the window edges and the bend now carry this case.
   * - DR-2
     - Near zero bias the MOSCAP gives about 19 % of Cox, so its well junction pushes X to 0.24 to 0.36
       and the residue gain under 1.80.
     - high
     - size.tcl takes the measured C(V). C2 and C4 put their well on x, and C is sized from X and the
       8-bit noise row. C2 and C4 are biased in inversion if X ≤ 0.16 cannot hold in depletion.
     - The moscap_cv bench on the drawn array at three corners, and the X budget printed by size.tcl
       with every term.
     - Handled at schematic level. The MOSCAPs are PMOS in inversion (gate 0.4 to 0.8 V below the
       well, vb = 0.90 V), every well sits on x, and C1 to C4 are moscap_p_dense, which has 8.5 %
       less well junction per pF than moscap_p_12. X is 0.093 to 0.131 with a spread of at most
       0.025, and with the two-stage buffer (A0 39 to 43 dB) size.tcl puts the least residue gain
       at 1.869 to 1.884 (``make sizing`` in the clean-clone ``.ci/run`` of 37cdeb3). The stage's
       residue bench, then the layout, must confirm it.
   * - DR-3
     - Magic's IHP extraction has no n-well-to-substrate capacitance, so the signed netlist lacks the
       largest term of X.
     - high
     - Each drawn well's junction is added to Magic's netlist as the kit's ddnwpsub diode, and the
       project signs off on that netlist.
     - Own test in which the junction added for one well equals a hand calculation within 5 % and a
       well left out fails.
     - Handled. The sign-off refuses an added diode (an X call of ``ddnwpsub`` is "not defined", a D
       element "is no kit device"), so ``checks/well_junction.py`` adds each well as a capacitor at
       0.7 V reverse bias, and the MOSCAP cells sign off on that netlist through ``extracted =``.
       ``make test-wells`` holds the hand case (47.92 fF at 0 V, 32.60 fF at 1.2 V, equal to the
       kit diode in ngspice), a well left out, a value 5 % off and bad inputs.
   * - DR-4
     - Residue points sorted at the ideal ±0.1 V trip points fail the gain and linearity rows under any
       offset the threshold row allows.
     - high
     - Each point is put in its segment by its own latched d1 d0, and points within 5 mV of a measured
       trip point are left out. A missing or out-of-order code prints a failing figure.
     - Post-processing test with a trip at +0.12 V, and a garbled code sequence that must fail.
     - Handled. ``benches/residue.py`` puts each point in the segment of its own latched d1 d0,
       takes each trip point as the midpoint where the code changes and leaves out points closer
       than 5 mV. ``make test-benches`` holds the +0.12 V trip on written sweeps (cases
       ``post_trip_012_least_hi`` and ``post_trip_012_least_lo``, gains and bends equal to the hand
       values), the residue deck on a test stage with its upper trip between 0.12 and 0.14 V
       (``deck_residue_trip_012``), points 5.1 and 4.9 mV from a trip, and six bad sweeps that
       print gain = 0 and dev_mv = 1000.
   * - DR-5
     - A statistic row takes one value a run, and the plan printed two comparators and four taps.
     - high
     - Each bench prints the signed value of largest magnitude under the row's figure, and every
       comparator and tap under its own name.
     - Test of the picker with unequal values in both orders and both signs.
     - Handled for the threshold bench. ``benches/threshold.py`` prints ``error_mv`` once, the
       signed error of the worse comparator, and each comparator as ``error_hi_mv`` and
       ``error_lo_mv``. ``tests/benches/threshold.py`` holds the worse comparator upper or lower
       with a positive or a negative error (``post_worse_hi_positive``, ``post_worse_lo_positive``,
       ``post_worse_hi_negative``, ``post_worse_lo_negative``). The farthest tap comes with the bias
       bench.
   * - DR-6
     - The ring rule clashed with the MOSCAP plate wells and the blocks, and a loose check would let a
       block's outer ring hide a gap in a primitive's ring.
     - medium
     - MOSCAP and ladder arrays get a ptap ring outside the plate wells. Every gate must lie in the hole
       of a closed ring of its own kind, each primitive's outer ring has exactly one hole, and the check
       runs on every primitive and block. The planted gap goes into a primitive's ring.
     - Invariant-check tests with a closed ring, a 0.2 µm gap, a gate outside any ring and a ring of
       the wrong kind.
     - Handled for the primitives drawn so far. ``make check-invariants`` passes on every pair and
       MOSCAP cell, ``make test-layout`` holds the cases (``gap_side``, ``gap_corner``,
       ``gate_out_right``, ``gate_out_left``, ``nmos_in_ntap``, ``pmos_in_ptap``,
       ``pmos_other_well``, and for the MOSCAP's ptap ring outside its plate well ``cap_gap_side``,
       ``cap_well_out``, ``cap_ntap_ring``), and guard_ring_gap is caught. The ladders' resistor
       bodies must lie in their ptap ring too (``ladder_gap``), and the mirrors' rings are checked
       (``mirror_gap``). The blocks come with their issues.
   * - DR-7
     - The ladder current cancels in a signed sum and doubles in an absolute one, and a load stage on
       shared references bills its charge to the DUT.
     - medium
     - The load stage has its own supply and references. The figure is the mean VDD current of stage
       and bias plus the positive mean current of each of the stage's own reference, vcm and vb sources.
     - Supply bench against a hand sum of its branches at tt.
     - Handled on the schematic, without the bias cell. ``benches/supply.sp`` has the load on its
       own supply and references and adds only the positive means, so the ladder counts once at
       vrefp (+9.8 µA) and vrefn (−10.5 µA) counts zero. At tt it reads 0.679 mA against a hand
       sum of about 0.713 mA, and a branch-by-branch run puts the 5 % gap in the buffers (651 µA
       in the stage against 688 µA on ``buffer_step``), ``doc/stage-schematic.md``, *Supply
       current* (``make stage`` at eb1c95f). Its test reads 225 µA from a 9 ns pulse of 500 µA a
       20 ns cycle.
   * - DR-8
     - Settling was read after the next stage had sampled, which shows 0.50 % where 0.67 % is held.
     - medium
     - The error is read at the load stage's Φ1e falling edge, 9 ns or less after Φ2 rises, against the
       same edge of a run with Φ2 held for 200 ns.
     - The settle bench prints the edge time, and a test feeds a known exponential.
     - Handled. ``benches/settle.sp`` reads the residue at the load's Φ1e falling edge, 8.7 ns after
       Φ2 rises, and prints that time as ``sample_ns``. In ``make test-benches`` a test stage with a
       single pole of τ = 1.70 ns, read 0.5 ns early at 8.5 ns, gives 1.339 % against 1.348 % by
       hand (the case's 0.8 V step over its 0.4 V final value, so twice the review's share of the
       step), case ``deck_settle_tau_1p70``, and two cases make the rising and then the falling step
       the larger error.
   * - DR-9
     - The planted faults as first written would not plant (a width that the dict check refuses) or
       would not fail (a quarter tail that still settles).
     - high
     - The tail is drawn as 4k units and the patch keeps k with a re-centred pattern. A tap's ratio and
       pattern change together. Each fault has a build step and is proved at every corner first. The
       design is never slowed so that a fault fails.
     - signoff faults, and each fault's figure at each corner in the fault table below.
     - In part. guard_ring_gap is planted and caught, and so is mirror_unit_taken, the unit-count
       check's own fault. The mirror's dict check refuses a ratio and pattern one unit apart in
       either direction, so a tap's fault must change both. The other three come with the stage and
       bias layouts.
   * - DR-10
     - The threshold Monte Carlo alone takes 67 to 133 minutes on 2 cores with a 500-device bench.
     - medium
     - The threshold bench holds the DUT alone with short cycles and a bench-side successive
       approximation over both comparators. Bias benches load the taps with sources. Every bench prints
       its CPU time.
     - ``make test`` prints each bench's time, and the whole ``.ci/run`` is measured under 60 minutes
       on 2 cores.
     - In part. The threshold bench runs the sub-ADC alone (DR-23) for 18 cycles of the real
       clock, both comparators in one transient, and takes 18 to 19 s of CPU a run (``make stage``
       at 950b1b9), so its 50 samples took 917 s of CPU in ``make stage-mc`` at 950b1b9 with six
       runs side by side. Every stage bench prints ``cpu_s``, and ``make test`` prints each step's
       time. The clean-clone ``.ci/run`` of fbcec07 pinned to two cores took 2,022 s (33.7
       minutes) and 3,741 s of CPU, 745 s of it in the threshold bench, against 3,094 s and
       2,876 s for the stage-level bench at 0cd42a3. With the blocks, faults and bias rows the
       2-core run is projected at 55 to 73 minutes, with the bias rows from their runs on the
       schematic at 8a208f9 (``doc/ci-budget.md``, DR-26).
   * - DR-11
     - Taps of 4 µm² of gate give about 5.2 % at 3σ against the ±3 % row.
     - high
     - Each tap has at least 12 µm² of gate in units at least 2 µm wide, and size.tcl prints the
       Pelgrom estimate.
     - Bias Monte Carlo σ within a factor of 1.5 of the estimate.
     - Handled at tt on the schematic. size.tcl showed that the row's figure, the tap farthest from the
       mean, needs 26 µm² or more. The bias cell's mirror, mirror_bias, first had 32 µm² a tap
       (2.0/2.0 µm units) and gave ±3.1 % at mean ± 3σ over 100 samples, so its units became
       2.0/3.0 µm, 48 µm² a tap: ±2.2 % (mean −0.05 %, σ 0.728 %), and a tap's own σ of 0.55 %
       against size.tcl's 0.63 %, a factor of 1.14 (``make bias-mc`` and ``make sizing`` at
       8a208f9). That is at tt only: at ff_cold, where the taps' gm/I is 14.74 /V (``bias_loop``
       at a59e1be), the row sits at its limit, and at the slow, cold crossing it misses. The
       layout's gradients and wiring are still to come.
   * - DR-12
     - Into the real load of about 0.76 pF a 100 µA tail settles in 9.2 ns at tt, and 1:1 taps at
       300 µA tails draw 1.89 mA.
     - high
     - size.tcl sizes the tails from CL and the slew-plus-linear time. Taps carry a quarter of a tail
       and a local mirror of gain 4 or more multiplies it. The supply is budgeted branch by branch.
     - size.tcl's settling estimate beside the settle bench at tt, within 25 %.
     - In part. size.tcl prints CL by hand (2.23 to 2.46 pF with moscap_p_dense, equal to the
       load that ``buffer_window`` measures), the turn-on, slew and linear times of the two-stage
       buffer, and the supply branch by branch. Its slew time is within 15 % of ``buffer_step`` at
       tt and its τ within 20 % of ``buffer_window``'s. The local mirror has gain 6 (mirror_buf, two
       reference units and twelve tail units), 6.085 on the extracted cell by ``mirror_ratio`` at
       tt (at 758eb22). The two buffers draw 0.59 to 0.81 mA over whole cycles, and the stage with
       the bias cell is budgeted at 0.66 to 0.88 mA against 1.2 mA (``make study`` and ``make
       sizing`` in the clean-clone ``.ci/run`` of 37cdeb3). The stage's settle bench comes with the stage netlist.
   * - DR-13
     - The plan's dict examples used keys that no key list declared.
     - low
     - Each primitive declares its full key set in its defaults proc, and a bad dict is refused with
       the key and the rule, leaving no file.
     - ``make test-dicts``, with an unknown key, the device ``nokit``, off-grid and sub-minimum sizes and
       non-centroid patterns for each primitive.
     - Handled for all six primitives (19 ``cap_``, 49 ``mirror_``, 43 ``lad_`` and 60 ``row_``
       cases).
   * - DR-14
     - The start-up row took "final" from the ramp run itself, so a loop stuck at zero current settles
       to leakage and passes at once. A 1 µs ramp can also couple a loop on that a slow ramp leaves off.
     - high
     - "Final" comes from a separate operating point with the loop running, checked against the design
       value. The 1 µs ramp stays the timing run, a 1 ms ramp from discharged nodes (``uic``) must
       reach the same currents, and a final value at leakage level fails the bench.
     - The startup bench with both ramps at every corner and at the crossings, and a patch on a copy
       that removes the start-up branch and must fail it.
     - Handled on the schematic. The startup bench takes "final" from an operating point started
       near the running state, prints 1000 µs when a final tap lies outside a factor of two of
       25 µA or when the 1 ms ramp from discharged nodes ends more than 1 % away from it, and times
       the 1 µs ramp. Both ramps reach the final currents at the three corners and the four
       crossings (``make bias`` and ``make bias-crossings`` at 8a208f9). A copy without the
       start-up branch starts on its own at the three corners and stays off at ss, −40 °C, 1.08 V,
       so the fault bias_startup_removed runs the bench there as well (TC-31).
   * - DR-15
     - A buffer switched off in Φ1 restarts its Miller loop from V1 = 0 V at every Φ2, so settling
       and supply cannot both close.
     - high
     - V1 is held at a replica of its operating voltage in Φ1 and the output current is cut by series
       switches. The turn-on is budgeted at 1 ns or less in size.tcl, and the two buffers' mean
       current is at most 0.9 mA.
     - The settle bench with a full-scale residue of the opposite sign before the step and the buffer
       off for the whole Φ1, at every corner, with size.tcl's turn-on, slew and linear times beside
       it. Until the stage netlist exists, the study bench ``buffer_step`` stands in: the same
       preconditioning on the buffer alone into the real load, its output held at the opposite
       residue through Φ1.
     - In part. V1 is held at ``vrep``, a 1/20 replica of the output stage, and both output drains
       are cut by series switches in Φ1 (``blocks/stage/buffer.spice``). On ``buffer_step`` the
       turn-on is under 0.1 ns, the error at 9 ns is 0.069 to 0.303 % and the two buffers draw 0.59
       to 0.81 mA (``make study`` in the clean-clone ``.ci/run`` of 37cdeb3), with size.tcl's
       turn-on, slew and linear times beside them in ``doc/voltage-plan.md``. On the stage's
       ``settle`` bench, with the next stage as load and the buffer off for the whole Φ1 after a
       full-scale residue of the opposite sign, the error at the load's Φ1e edge is 0.022, 0.019
       and 0.202 % at tt, ff_cold and ss_hot on the schematic with the bias cell (settle at
       eeccce5, ``doc/stage-schematic.md``). The layout's figures come with the stage
       layout.
   * - DR-16
     - A first stage left on with a free V1 in Φ1 puts a code-dependent charge on x4 through the
       input pair's gate-drain capacitance.
     - high
     - The option is dropped unless V1 is held at a fixed, code-independent level in Φ1.
     - The residue bench reports each segment's gain, and the middle segment at tt and ss_hot.
     - In part. The tail switch opens in Φ1, so the first stage carries no current, and V1 is held
       at ``vrep``, which does not depend on the input. The stage's ``residue`` bench found a second
       path for the same fault (TC-22), now closed. It prints each segment's gain: the middle
       segment's is 1.9030 and 1.8942 at tt and ss_hot, within 0.0011 of the other two, with its
       deviation 0.18 and 0.64 mV, on the schematic (``make stage`` at 8530cd9). The layout's
       figures come with the stage layout.
   * - DR-17
     - An escape clause that let row 3 stand unmet would leave the fault buffer_tail_quarter
       unprovable.
     - high
     - Row 3 stays met. Only row 1 may stand unmet after three recorded attempts, with its best
       figure, and the fault is proved at every corner where row 3 passes.
     - ``signoff faults`` with buffer_tail_quarter at every corner, once the stage layout exists.
     - Open. The buffer's tail is the A letter of mirror_buf, twelve units, so a quarter of it is
       three units. The buffer alone settles to 0.303 % at ss_hot on ``buffer_step``, against 0.5 %
       (``doc/voltage-plan.md``), so the fault has a passing item to turn. The fault row stays
       in ``signoff/pending`` until the stage layout exists.
   * - DR-18
     - The next release's rows kept out of ``signoff/pending`` would leave the printed list short of
       every part not built, and rows the project adds itself fail the lock check.
     - medium
     - The four ``next:`` rows stand in the locked list, and the project copies them into its own,
       so the first release waits for the whole list, a cost taken knowingly.
     - ``signoff run`` says lock PASS with the ``next:`` rows in the project's list.
     - Handled. ``signoff/pending`` holds ``next:stage:cap_cmim``, ``next:stage:2p5bit``,
       ``next:model:gain_calibration`` and ``next:tile:pipeline_10bit`` as locked, and the lock
       check passes with them (``signoff run`` in the clean-clone ``.ci/run`` of ca9bbd2).
   * - DR-19
     - A block that places an rppd cell loses EXTBlock, or breaks the block check by carrying the
       marker in its top cell.
     - high
     - EXTBlock goes into the cell that draws the resistor at every level of the block's GDS, never
       into the top cell.
     - A block test with a ladder placed rotated: DRC clean, and the ladder rule passes in the
       ladder's own frame.
     - Open. The ladder rule already gives the unrotated verdict in all eight orientations (TC-17);
       the block test comes with the first block that places a ladder.
   * - DR-20
     - The stage fails its own block check, because its two buffers and the sub-ADC are blocks with
       no dict.
     - high
     - The block check is recursive: an instance is a library cell checked by its rules or a block
       that passes the block check, and the top-layer and ring-overlap rules hold at every level.
     - Block-check tests with a device drawn in a sub-block's own cell inside the stage, and a ring
       gap in a cell two levels down.
     - Open. Comes with the block check and the residue buffer's layout.
   * - DR-21
     - A fault's copy is simulated on a stale well-junction netlist, so buffer_tail_quarter survives.
     - high
     - Each fault's build is the target CI builds before ``signoff run``, a patch edits the
       hand-written netlist with the dict, and the adder's netlist records its GDS and its check
       refuses a netlist made from another GDS.
     - An adder test in which a netlist made from a different GDS fails, and each fault proved with
       its build on a copy.
     - Open. Comes with the block layouts.
   * - DR-22
     - In a block the well-junction adder would name every MOSCAP well by the label W, which merges
       the buffers' wells and stops the match.
     - high
     - In a block the adder takes each well's net from its devices' bulk in Magic's flat netlist.
     - An adder test in which two instances of one MOSCAP cell on different nets give two capacitors
       on two nets.
     - Open. Comes with the residue buffer's layout.
   * - DR-23
     - A bench of the sub-ADC alone gives the threshold rows no value while the locked rows name the
       stage, so both rows and the fault ladder_tap_off_by_one would stay open for good.
     - high
     - Both locked threshold rows name the sub-ADC. The project copies the lock, gives the sub-ADC a
       ``[[cell]]`` of its own, and the threshold bench places the sub-ADC alone.
     - ``signoff run`` prints both rows from the sub-ADC bench with lock PASS, and the sub-ADC bench
       against the stage-level one at three corners.
     - Handled. ``signoff/tomecells.limits.toml`` equals the lock, and the clean-clone ``.ci/run``
       of fbcec07 says lock PASS and judges threshold_error (+8.4 mV at ss_hot, the worst of
       three) and threshold_error_mc (−55.5 mV at mean − 3σ) on the sub-ADC's schematic. The
       stage-level deck is kept as the study bench ``threshold_stage``. At equal settings it gives
       the sub-ADC bench's trips exactly at tt, ff_cold and ss_hot (±104.4, ±99.6 and ±108.4 mV),
       at 115 to 125 s of CPU a run against 18 to 19 s (``make stage STAGE="threshold
       threshold_stage"`` at 950b1b9). The deck as it stood at ca04f7e, at reltol = 1e-3, is
       within 2.4 mV of the sub-ADC bench at the same reltol and within 3.2 mV (ss_hot's lower trip)
       of the bench as it now stands. The Monte Carlo gap between the two levels is the draws, not
       the circuit (``doc/stage-schematic.md``, *Sub-ADC thresholds*).
   * - DR-24
     - A double-tail first stage cannot give a gain of 4 in time, and a higher gm/Id widens the
       systematic error between the two comparators.
     - high
     - The reference pair sits at vcm (a ladder with half units at both ends, taps at 0.15 to
       0.45 V), and the latch's share of the trip is budgeted at σ ≤ 3 mV from a latch-only Monte
       Carlo, a static preamplifier being the expected way.
     - A latch-only Monte Carlo at tt, and the threshold bench at ss_hot and at the slow, cold
       crossing with the decision time.
     - Open. Belongs to the comparator issue, with TC-24.
   * - DR-25
     - σ ≤ 6 mV with a systematic error ≤ 12 mV does not hold the row's signed worse-of-two
       figure, whose σ grows with the systematic split.
     - high
     - The budget is the row's own figure at tt, σ ≤ 6 mV and systematic ≤ 5 mV a comparator, and
       each trip within ±15 mV at the extremes.
     - size.tcl prints the worse-of-two σ beside the Monte Carlo's σ of error_mv.
     - Open. Belongs to the comparator issue, with TC-24.
   * - DR-26
     - The CI budget left out the planted faults and the bias cell, which put the plan's own figures
       at 51 to 69 minutes on 2 cores before the bias rows.
     - medium
     - A table per sign-off item (runs × CPU a run × the extraction factor), faults and bias rows
       included, held to 50 minutes on 2 cores, with the extraction factor measured on the buffer
       block.
     - A clean-clone ``.ci/run`` pinned to 2 cores with every fault entry present, and
       ``doc/ci-budget.md``.
     - In part. ``doc/ci-budget.md`` holds the clean-clone ``.ci/run`` of 9b37ce1 pinned to two
       cores, 1,889 s (31.5 minutes) and 3,554 s of CPU, item by item, with the bias rows and the
       bias cell in the stage's benches, and projects the blocks' extraction, the three spec
       faults and the views at 52 to 70 minutes with the settle deck's held runs at 0.1 ns steps
       (55 to 73 minutes from the run of fbcec07 before it). Only the four command faults exist,
       so the run could not hold the spec faults. The extraction factor is taken as 1.3 to 2.0
       from cells alone (1.21 and 1.31 on two buffer benches) until the buffer block is laid
       out, and both ends overrun the plan's 50 minutes.
   * - DR-27
     - The settling margin was set at ss_hot and the slow, cold crossing on ideal 25 µA taps. The
       bias cell gives 32 µA at ss_hot and 18.2 µA with high rppd, fast and cold, which was never
       run for settling, so the worst case moves.
     - high
     - The margin holds with the cell's taps at every corner (0.30 % or less) and every crossing
       (0.5 % or less), and stage plus bias draws 1.0 mA or less at every corner and crossing.
     - settle and supply at three corners and four crossings with the bias instance and the
       estimated layout load.
     - Open. The stage's benches take the cell's taps. Without the estimated layout load, settle
       reads 0.022, 0.019 and 0.202 % at tt, ff_cold and ss_hot, and 0.356, 0.009, 0.029 and
       0.163 % at the slow and cold, fast and hot, rppd-high and rppd-low crossings (settle at
       the corners and the crossings of ``make stage-crossings``, by ``benches/simulate.py`` at
       eeccce5). The corners hold 0.30 % and the crossings 0.5 %. Stage plus bias
       draws 0.736 to 0.787 mA at the corners (``make stage JOBS=6`` at 2157d4a). The supply at the crossings and the estimated
       layout load are not run yet (``doc/stage-schematic.md``).
   * - DR-28
     - The buffer's window and gain were judged at 25 µA, a current the buffer never gets at
       ss_hot, where the cell's 32 µA (37.7 µA at low rppd) raises the pair's source and lowers the
       window's top under the 0.518 V that x4 reaches at full scale.
     - medium
     - The buffer's study benches take their tails from a bias instance, and the window and A0
       are judged at the cell's current.
     - buffer_window and buffer_step with the bias instance at three corners, and residue and
       settle at both rppd crossings.
     - In part. buffer_window, buffer_step and buffer_open_loop take each copy's tap from one
       bias cell, and size.tcl takes the tail from their ``tap_ua`` (``make sizing JOBS=6`` at
       060a6f8). The window's top at ss_hot is 0.48 V, against 0.50 V with the ideal tap at
       2042482, so the window misses 0.50 V there, which is left open. settle ran at both rppd
       crossings (0.029 and 0.163 %, the crossings of ``make stage-crossings`` at eeccce5),
       residue did not.
   * - DR-29
     - The CI budget counted the bias instance in the supply bench only, and a cut of the study
       benches to tt would stop size.tcl.
     - medium
     - The instance is counted in every bench and fault, the tt-only cut is withdrawn, and cuts
       are chosen once the extraction factor is measured on the buffer block.
     - ``doc/ci-budget.md`` rewritten with the instance, and a 2-core clean-clone run after the
       buffer block.
     - In part. Every stage bench and buffer study bench holds the instance, so the clean-clone
       ``.ci/run`` of 9b37ce1 pinned to two cores measures it: 1,889 s (31.5 minutes) and 3,554 s
       of CPU, exit 0, SIGNOFF OPEN. ``doc/ci-budget.md`` is rewritten from that run, counts the
       instance in every bench and fault that holds it, and gives its cost from pairs of runs
       side by side at tt (12 to 20 % on the transient benches, 1.5 and 2.6 times on the buffer
       and noise benches). The projection of the first release is 52 to 70 minutes on two cores,
       with the settle deck's held runs at 0.1 ns steps.
       The tt-only cut is withdrawn and no cut is taken. The run after the buffer block, which
       measures the extraction factor, is still to come.
   * - DR-30
     - The faults' patches sat outside ``tests/cases/``, so every ``[[fault]]`` entry pointed outside
       the folder that holds the test inputs the project writes.
     - low
     - The patches move to ``tests/cases/faults/`` with their entries' paths in one commit, and every
       other test input moves to ``tests/cases/`` by area.
     - ``signoff run`` catches every fault from the new paths.
     - Handled. The move is one commit (3d4cd7a); ``signoff run signoff/tomecells.toml --only
       faults`` at that commit catches 4 of 4 from ``tests/cases/faults/``, and every test suite
       prints the counts it printed at 2042482 (dicts 271, layout 136, lvs 22, wells 39, sizing 57,
       extblock 7, benches 6, 19, 26, 15, 12, 63 and 3).
   * - TC-1
     - ``w NaN`` or ``w Inf`` in a dict gave a raw Tcl error that named no key, because Tcl counts NaN
       and Inf as doubles.
     - low
     - Every size and coordinate passes one common number check, which refuses NaN, Inf, an overflow
       such as 1e400 and hex, naming the key and the rule.
     - ``make test-dicts``, cases ``pair_w_nan``, ``pair_w_inf``, ``pair_l_minus_inf``,
       ``pair_w_overflow``, ``pair_w_hex``, ``ring_width_nan``, ``ring_inner_nan``, ``ring_inner_inf``
       and ``file_width_nan``.
     - Handled.
   * - TC-2
     - A key given twice (``w 2.0 w 3.0``) was taken with its last value without a word, in a call and
       in a cell file.
     - medium
     - Every dict is walked for repeated keys before it is merged, and a repeat is refused even with
       the same value.
     - ``make test-dicts``, cases ``pair_repeated_w``, ``pair_repeated_same``, ``ring_repeated_net``
       and ``file_repeated_w``.
     - Handled.
   * - TC-3
     - A number with a leading zero was read as octal, so ``w 010`` drew 8 µm fingers and
       ``units 010`` drew 8 units.
     - medium
     - Sizes and counts with a leading zero are refused.
     - ``make test-dicts``, cases ``pair_w_octal``, ``pair_l_octal``, ``pair_units_octal`` and
       ``ring_port_octal``.
     - Handled.
   * - TC-4
     - A cell file naming no primitive, holding a stray word or missing gave a raw Tcl error.
     - low
     - Cell files are read by one library proc that names the file and the rule.
     - ``make test-dicts``, cases ``file_unknown_primitive``, ``file_three_words`` and
       ``file_missing``.
     - Handled.

   * - TC-5
     - In an interactive Magic session a second call with the same cell name failed with a rename
       error and kept the first geometry, and every painted box printed five lines to the console.
     - medium
     - The work cell gets a new name each call, the written cell is reloaded from its file, a cell
       of that name open from another folder is refused, and boxes are set without printing.
     - ``make test-dicts``, cases ``session_twice`` and ``session_clash``.
     - Handled.
   * - TC-6
     - The kit's KLayout LVS deck reads a kit transistor called as a subcircuit, as the cells' netlists
       are written for ngspice, as nothing at all. It then reports a mismatch against an empty
       reference, and ``run_lvs.py`` exits 0 on a mismatch.
     - medium
     - ``checks/klayout_lvs.sh`` writes a CDL copy with those calls as M elements and reads the
       verdict from the log, never from the exit status.
     - ``make test-lvs``, cases ``cdl_rewrite``, ``match_n_1d``, ``a_finger_short`` and
       ``gate_swap``.
     - Handled.
   * - TC-7
     - A ring check by geometry alone passes a closed tap ring with no contact, which leaves the
       guard ring floating.
     - medium
     - The outermost ring must be on a port net of the cell.
     - ``make test-layout``, case ``ring_floating``.
     - Handled.

   * - TC-8
     - The kit's KLayout LVS deck drops a layout transistor whose four terminals share one net (a
       MOSCAP dummy) but keeps it in the reference, so every MOSCAP cell failed.
     - medium
     - ``checks/klayout_lvs.sh`` turns such lines of the CDL copy into comments, as the sign-off's
       own LVS drops shorted dummies. A missing MOSCAP dummy is left to the invariant check's
       dummies rule.
     - ``make test-lvs``, cases ``match_moscap``, ``cdl_shorted``, ``moscap_unit_short`` and
       ``moscap_no_dummies`` (passes, by design), and ``make test-layout``, cases
       ``cap_dummy_left`` and ``cap_dummy_right``.
     - Handled.
   * - TC-9
     - The n-well layer of KLayout's extraction keeps device pieces apart after merging, so the ring
       rule counted twelve wells in a one-well cell.
     - low
     - The ring rule reads the n-wells flat from the layout.
     - ``make test-layout``, case ``cap_well_out`` (1 of 2 wells outside).
     - Handled.
   * - TC-10
     - ``signoff extract`` refuses a cell whose ``extracted =`` file does not exist yet, which is
       the very netlist the well-junction adder makes from that extraction.
     - low
     - Each plate-well cell's path is a ``[vars]`` entry, and ``make wells`` empties it with
       ``-D`` while it extracts.
     - ``make wells`` in every ``.ci/run``.
     - Handled.

   * - TC-11
     - A ptap ring pulled in over a MOSCAP's plate well, or the well grown into the ring, passed the
       ring rule: the kit's derivation cuts the part under the well out of the ptap, and what was
       left was still a closed ring.
     - medium
     - The ring rule also reads each tap ring as drawn and fails a ptap ring that an n-well overlaps
       (and an ntap ring that leaves its well), naming the overlap; the plate wells are judged
       against the drawn ring's hole.
     - ``make test-layout``, cases ``cap_ring_in`` (7.16 µm² inside the well in the clean-clone
       ``.ci/run`` at a161456) and ``cap_well_grown``.
     - Handled.
   * - TC-12
     - Sizes and counts had no upper limit: ``moscap_array`` with ``l 1e3`` was accepted and drawn
       with 1 mm gates, and ``units 100000000`` was refused only by the pattern cross-check.
     - medium
     - Every size and count of every primitive has a maximum (the key tables of the primitives'
       guide), and the gate area of one device is at most 2000 µm². A value past one is refused
       with its key named and no file left.
     - ``make test-dicts``, a case just past and one at each limit (``*_over`` and
       ``*_at_max``), and ``cap_l_1e3`` and ``cap_units_1e8``.
     - Handled for all six primitives. The mirror's, the ladder's and the device row's limits came
       with them.
   * - TC-13
     - A GDS whose top cell holds instances failed every rule with messages about missing labels
       and gates, because the check reads the top cell's own shapes.
     - low
     - Such a GDS is refused before any rule runs, with one message that says the check reads
       flat primitive cells only.
     - ``make test-layout``, cases ``two_pairs`` and ``wrapped_pair``.
     - Handled until blocks are checked, with the stage and bias layouts.
   * - TC-14
     - The dummies rule took any gate tied to its own drain for a dummy, so the diode-connected
       reference of a simple mirror would have been read as dummies and its units left uncounted.
     - medium
     - A dummy gate is tied to its own source or body in the netlist, or to both its source and
       drain in the layout. A gate on its drain alone is a diode, not a dummy.
     - ``make test-layout``, case ``mirror_tail_diode``, and ``make check-invariants`` on
       mirror_tail.
     - Handled.
   * - TC-15
     - Magic writes rppd without EXTBlock (111/0). Such a GDS passes the kit's DRC, but Magic reads
       it back with no resistor and the kit's KLayout LVS finds none.
     - high
     - ``tomecells/extblock.py`` adds EXTBlock to every GDS that Magic writes, the sign-off judges
       the ladders on that GDS, and the ladder rule of the layout check fails a body without
       EXTBlock over it.
     - ``make test-layout`` and ``make test-lvs``, cases ``ladder_no_extblock`` in each.
     - Handled.
   * - TC-16
     - The window staircase of ``buffer_window`` read each level in the Φ2 after its own, so every
       window edge, the fit and the slope at vcm were taken one 20 mV step off.
     - medium
     - The staircase's level changes in the middle of the Φ1 before the Φ2 that reads it.
     - ``make test-benches``, in which a test follower with known bends must give the hand window
       edges, gain and bend.
     - Handled at 37cdeb3. The figures of ``doc/voltage-plan.md`` come from that commit on.
   * - TC-17
     - mirror_odd turned by 90° failed a correct layout with "A dy -293.33 nm from the centre, the
       least for 3 in 16 is 146.67 nm". Across the rows the rule took the gate pitch as the unit
       pitch, without the fingers, so its least offset was half the true one. The mirrors mirror_buf
       and mirror_tail failed the same way, and every ladder failed when turned by 180° or 270° or
       mirrored, because its chain was walked from TOP.
     - high
     - The mirror's rows run along the axis on which source and drain flank its unit gates, and
       each axis takes its own pitch. A ladder's chain is walked from the end that holds BOT.
     - ``make test-layout``, cases ``orient_CELL`` for all 19 pair, mirror, MOSCAP and ladder cells
       and six failing fixtures, each in eight orientations against its unrotated verdict. Before
       the fix 8 of the 25 failed (at 5aecafc).
     - Handled at ca9bbd2.
   * - TC-18
     - A ladder body cut to half width over 4 µm at mid-length on both sides, its outline box kept,
       passed as "4 units of 1.000 x 38.500 um", although that unit is 10.4 % high. The body's size
       came from its bounding box.
     - high
     - Each body must be a plain rectangle of the dict's ``w`` and ``l``, and one that is not fails
       with its area and its squares against the dict's.
     - ``make test-layout``, cases ``ladder_body_narrowed`` (42.500 squares against 38.500, +10.39 %,
       equal to the hand figure) and ``ladder_body_notch_5nm`` (one grid step deep). Both passed
       before the fix (at 5aecafc).
     - Handled at ca9bbd2.
   * - TC-19
     - The ladder's chain walk did not ask for distinct nodes, so a strap across a unit whose ends
       carry no tap label passed.
     - high
     - A unit with both heads on one net fails as shorted, and a node on the net of an earlier node
       fails naming the units between them.
     - ``make test-layout``, cases ``ladder_sparse_taps`` (five units, only T2 labelled, passes),
       ``ladder_unit_strapped`` (unit 4 shorted) and ``ladder_units_bridged`` (nodes 1 and 3
       joined). The two faults passed before the fix (at 5aecafc).
     - Handled at ca9bbd2.
   * - TC-20
     - A mirror letter with a unit too many moved the centre of all units, so the centroid rule
       named every letter, and the right ones sent you after a fault they do not have.
     - low
     - The centre is the centroid of the letters that hold the dict's count and can sit on it.
     - ``make test-layout``, cases ``mirror_a_end`` and ``mirror_b_start``, in which only the extra
       letter is named, at +2053.33 and −2053.33 nm (7/6 of a 1.76 µm unit, by hand). The library
       refuses one-finger mirror units, so the cases add a whole unit of two fingers, which moves
       the centre in the same way. Before the fix both named every letter (at 5aecafc).
     - Handled at ca9bbd2.
   * - TC-21
     - The comparators' tails kicked the bare ladder taps by about 0.3 V during each decision, so
       the reference pair's common mode rose and the thresholds shrank to about −30 and +10 mV.
     - high
     - Both comparators take t2 − t1 with opposite signs, so each tap carries one gate of each
       comparator side, and a ``moscap_p_6`` with its well on VDD bypasses each of t1 and t2
       (``blocks/subadc/subadc.spice``).
     - The ``residue`` bench's trip points at three corners, and the threshold bench with its
       Monte Carlo once it exists.
     - In part at 8530cd9. The residue sweep puts both trip points within 10 mV of ±100 mV at every
       corner (``make stage`` at 8530cd9). Before the fix the first sweep of the stage showed the
       shrunken thresholds, on a netlist that was not committed.
   * - TC-22
     - The buffer's input pair held a gate charge at the end of Φ1 that depended on the last
       residue, because its common source floated to the lower of x4 and the output. When Φ2 turned
       the pair on, x4 moved by about 3.7 % of the residue's step: 15 mV at each code change,
       dev_mv of 11.1 to 12.3 mV at the three corners, and a final residue of 0.423 V instead of
       0.393 V after a full-scale step of the opposite sign.
     - high
     - In Φ1 the buffer's ``eq`` control (Φ1 in the stage) ties the pair's feedback gate and its
       common source to inp, so the pair holds no channel charge whatever the last residue was, and
       the feedback gate returns to the output in Φ2 (``blocks/stage/buffer.spice``).
     - The ``residue`` and ``settle`` benches at three corners.
     - Handled on the schematic at 8530cd9: dev_mv 0.53, 0.36 and 0.94 mV and the three segments'
       gains within 0.0011 of each other (``make stage`` at 8530cd9). With the bias cell the settle
       bench's final residues are ±0.3835 to ±0.3920 V at the three corners (settle at
       eeccce5). The failing figures were made during this work on a netlist that was not committed.
   * - TC-23
     - At the slow, cold crossing (ss, −40 °C, 1.08 V) the 4 µm NMOS input switches at x4 and y4
       cannot pass 0.5 V and do not settle in Φ1 after a full-scale step. The stage's full-scale
       residue is short, the settle bench read a miss of row 3, and row 2 misses when the inputs
       come in random order, because each residue keeps part of the previous sample.
     - high
     - Not mended. Wider input switches at x4 and y4 (10 µm, on a copy that was not committed)
       bring the full-scale residue back to that of tt.
     - The settle and residue benches at both crossings of the plan, section 6, before the stage's
       corners count as closed.
     - Open. The slow settling was the settle deck's own fault (TC-37): read on the same edge,
       the slow, cold crossing settles to 0.356 % with the bias cell's 19.5 µA tap, and its
       full-scale residue is 6 % under that of tt (settle at eeccce5). The residue bench's rising staircase moves x4 and y4 by 10 mV a cycle and reads
       6.94 mV there (at b62e398), which leaves out that memory. The hot crossing (ff, 125 °C,
       1.08 V) reads 0.76 mV on residue (at b62e398) and settles to 0.009 % (settle at
       eeccce5).
   * - TC-24
     - The sub-ADC's trip points spread with σ of 9.5 mV (upper) and 13.1 mV (lower) over the threshold Monte
       Carlo, 2.4 and 3.4 times the Pelgrom figure of size.tcl for the two pairs (3.90 mV), and the worse comparator's
       error is −4.3 ± 50.8 mV at mean ± 3σ (−55.2 mV at its low end) against ±50 mV.
     - high
     - Not mended. With the mismatch of each comparator's tail, latch and reset transistors turned
       off (``mm_ok=0``) the spread falls to 5.0 and 5.5 mV, 1.3 to 1.4 times the estimate. A
       20 mV shift in one latch or reset transistor moves the trip by 9 to 25 mV, so the StrongARM's
       input pairs give it a gain near one before the latch decides. Larger latch and reset
       transistors (L = 0.5 µm) leave the spread at 11 to 13 mV and slow the decision from 0.43 to
       1.13 ns at tt and from 0.68 to 1.87 ns at ss_hot, past Φ2's start 1 ns after Φ1 falls. All
       these runs were on copies that were not committed. The comparator needs more gain ahead of
       its latch, for example a preamplifier, or a faster latch of larger devices.
     - The threshold bench's Monte Carlo of 50 samples at tt, and ``error_hi_mv``,
       ``error_lo_mv`` beside size.tcl's estimate.
     - Open. Figures in ``doc/stage-schematic.md``, *Sub-ADC thresholds* (``make stage-mc`` at
       eb1c95f). On the sub-ADC alone at reltol = 1e-4 (DR-23) the spread is 11.8 and 13.5 mV, and
       the row's figure −0.9 ± 54.6 mV at mean ± 3σ misses at both ends (``make stage-mc`` at
       950b1b9). Over 300 samples, run during this work at 950b1b9, it is −0.6 ± 48.2 mV, so the
       row's 50 fixed seeds read about 6 mV wide of the larger set. The runs on copies above were made on the whole stage at reltol = 1e-3 and are
       to be repeated on the sub-ADC by the comparator issue. threshold_error_mc stands in
       ``signoff/pending`` with its figure.
   * - TC-25
     - At ss_hot a full-scale residue puts x4 and y4 at 0.518 V, above the buffer's 0.50 V window,
       where the tail mirror has 86 mV across it and the follower's closed-loop gain is 1.017, so
       the stretch row buffer_gain has no figure there.
     - medium
     - Not mended. More headroom for the tail (a lower vcm or a wider tail switch and mirror) is the
       way out. The residue bench's linearity at ss_hot (0.94 mV) does not show it yet.
     - The buffer bench at ss_hot.
     - Open. The least gain at tt and ff_cold is 33.7 dB, at the 0.12 V output (``make stage`` at
       eb1c95f). With the bias cell's 32 µA tap at ss_hot the closed-loop gain at 0.519 V is 1.021,
       and the window's top falls to 0.48 V (``make stage JOBS=6`` at 2157d4a, DR-28).
   * - TC-26
     - One threshold Monte Carlo sample in 50 stopped on a time step too small at d1 while a
       comparator decided, which voids the statistic row's run.
     - medium
     - The deck takes steps of 0.2 ns at most and Gear integration, and each decision is read
       through a smooth tanh instead of a comparison, which had stopped the solver on its own. The
       failing sample then runs through. A rarer failure is not ruled out.
     - The threshold Monte Carlo in ``make stage-mc`` and in ``signoff run``.
     - In part. All 50 samples of ``make stage-mc`` at eb1c95f ran through. At reltol = 1e-3 a
       copy of the stage with its sub-ADC placed first stopped once in 50 samples, at d1 (sample
       33), during this work. At reltol = 1e-4 every sample of ``make stage-mc`` and ``make
       threshold-fine`` at 950b1b9 ran through (50 on the sub-ADC, 50 on the stage and 10 at
       reltol = 1e-5), and 300 more on the sub-ADC during this work.
   * - TC-27
     - The bias cell's cascode gate comes from the loop, and at ss, −40 °C, 1.08 V the cell has a
       second operating point with vc too low for the cascodes and the reference node near VDD, at
       1.7 µA a tap. The first start-up, two NMOS diodes from pd to ref, cannot leave it.
     - high
     - A diode from ref to vc (Xlift), reverse biased while the loop runs, and a start-up whose
       node is held at 0 V by a capacitor as the supply comes up, so that a PMOS pushes current
       into ref until the loop pulls that node to VDD.
     - The startup and bias benches at the slow, cold crossing.
     - Handled on the schematic: 19.4 µA a tap and 0.38 µs to settle there (``make
       bias-crossings`` at 8a208f9).
   * - TC-28
     - The bias loop's current lies 16.7 % above the square-law hand figure 2(1 − 1/√K)²/(βR²) at
       tt, against the 10 % the bias issue asked for, because XP1 runs in moderate inversion
       (gm/I = 8.7 /V).
     - low
     - Not mended. gm·R, the loop's own law, is within 8.2 % of 1 at tt.
     - ``bias_loop`` at three corners and four crossings.
     - Open, listed in the bias guide (``make bias`` at 8a208f9).
   * - TC-29
     - The constant-gm taps carry 20.8 µA at ff_cold and 32.0 µA at ss_hot, and 18.2 to 37.7 µA at
       the crossings, while the stage's benches still feed the buffers ideal 25 µA taps.
     - medium
     - Every bench that holds a buffer takes its tails from one bias cell, taps 1 and 2 into the
       stage's buffers and 3 and 4 into the load stage's, with an operating-point check that stops a
       bench whose taps are dead (``benches/bias_check.spice``).
     - The stage's residue, settle, supply, buffer, noise and cap_mismatch benches and the buffer's
       study benches with the bias cell.
     - Handled in the benches (``make stage JOBS=6`` at 2157d4a, ``make sizing JOBS=6`` at
       060a6f8). The cell's currents leave the window short at ss_hot (DR-28).
   * - TC-30
     - At ss, −40 °C, 1.08 V the tap current moves by 9.99 % from 1.08 to 1.32 V, against the 5 %
       of the stretch row tap_supply, which holds at the three corners (2.6 to 3.9 %).
     - low
     - Not mended. The low supply leaves the E column and XP2 little headroom there.
     - ``bias_supply`` at the crossings.
     - Open, listed (``make bias-crossings`` at 8a208f9).
   * - TC-31
     - The fault bias_startup_removed survives at the three corners, where the cell without its
       start-up branch starts on its own in both ramps, 0.13 to 0.22 µs after the supply.
     - medium
     - The fault's command runs the startup bench at the slow, cold crossing too, where the copy
       stays off and prints 1000 µs. Once the bias cell is laid out and the fault moves to the
       bias_startup row, which runs at the three corners only, it would survive.
     - ``make check-startup`` on a patched copy, and signoff faults.
     - In part: caught by the sign-off's faults check on the schematic (``make check-startup`` on a
       patched copy of 8a208f9). The move to the row is open.
   * - TC-32
     - mirror_bias, with 48 µm² a tap, measures 1,727 µm², against the stretch row bias_area of
       2,000 µm² for the whole bias cell.
     - low
     - Not mended. A tighter pattern or a shorter cascode row would give area back.
     - bias_area, once the cell is laid out.
     - Open (signoff's area figure of mirror_bias, 8a208f9).
   * - TC-33
     - Magic gives a device whose source and drain lie on one net the whole net's area and
       perimeter, its metal included, as junction. The dummies of diff_pair, mirror_array and
       moscap_array cells have both sides on one rail, so the extracted netlists carry a junction
       that is not drawn: 11.35 µm² and 91.8 µm on the S net of pair_n_1d, 6.37 µm² and 53.0 µm on
       the SRC net of mirror_tail, and 37.7 µm² and 295 µm on ``out`` of an early draft of row_n_sw.
     - medium
     - Mended in the device row, whose dummies all have one side on the ring, after which every
       terminal of row_n_sw carries its own drawn area (``signoff extract``). Not mended yet in
       the other three primitives. The extra junction matters only where the dummies' net and the
       ring differ, as on the tail of the sub-ADC's pair_p_1d pairs, whose ring is on VDD. In the
       MOSCAP cells, whose dummies sit wholly on their well, and in mirror_bias, mirror_buf and
       pair_p_narrow as the blocks' netlists place them, the two are one node.
     - ``signoff extract`` on pair_n_1d, mirror_tail and row_n_sw, read by hand; no test yet.
     - Open for diff_pair, mirror_array and moscap_array (extraction of 229f80e).
   * - TC-34
     - The hand X of ``size.tcl`` takes 3 fF of switch junction on x, where the kit's model gives
       the vb and SA switches 8.4 fF at the plan's bias, so the hand gain is about 0.004 high.
     - low
     - Not mended yet. The stage's schematic benches carry the kit's own junctions, so only the
       hand figure is off. The switches' device rows come with the stage's layout.
     - The voltage plan's *Switch junctions as drawn*, and ``row_junction`` once the stage's
       switch rows exist.
     - Open. On x4 the drawn input-side switches and the input switch by the kit's model give
       2.0 fF against the estimate of 2 fF (``make study`` in the clean-clone ``.ci/run`` of 320fb78).
   * - TC-35
     - A device row drawn with ``dummies 2`` passed the invariant check against a dict of
       ``dummies 1``, because the end-dummy rule asked only for at least the dict's count. Every end
       dummy after the first has all its terminals on B, and the KLayout LVS deck drops such a
       device, so no check saw the difference. Pairs, mirrors and MOSCAP arrays had the same rule.
     - medium
     - Each end of every row of every primitive must hold exactly the dict's count; a device row's
       gap dummies between devices are not end dummies.
     - ``make test-layout``, cases row_dummy_extra_both, row_dummy_extra_start,
       row_dummy_extra_end, row_dummy_fewer_end, row_dummy_fewer_both, pair_dummy_extra,
       mirror_dummy_extra and cap_dummy_extra, the failing row fixtures in eight orientations.
     - Handled (``make test-layout`` at 901e7d4: 148 passed, 0 failed; ``make check-invariants``:
       29 cells, 0 failures).
   * - TC-36
     - ``buffer_window_hg`` still feeds its buffer from an ideal 80 µA source, the one bench holding a
       buffer that the bias cell does not feed.
     - low
     - Not changed. The bench holds the retired five-transistor attempts of the voltage-plan study,
       whose ×4 tail mirrors were sized for 60 to 80 µA at ibuf, which no single tap gives, and it
       binds no row. Feeding it from parallel taps would change the recorded attempts' figures.
     - ``doc/voltage-plan.md``, *Five-transistor buffer*.
     - Open, listed.
   * - TC-37
     - settle read the step on the load's sampling edge and the final value off it, counting the
       load's pull as error.
     - high
     - The held Φ2 ends on that edge, and both read there.
     - ``deck_settle_pulled_settled``, ``deck_settle_pulled_tau_1p70``.
     - Handled at 85f9ed5; both cases pass on the deck at eeccce5.
   * - TC-38
     - settle counted the held residue's droop over 200 ns as settling error.
     - high
     - The held residue's line is moved back to the sampling instant.
     - ``deck_settle_droop_settled``, ``deck_settle_droop_tau_1p70``, ``deck_settle_second_pole``.
     - Handled at eeccce5.

Fault figures
=============

Each planted fault (the plan, section 8) is listed with the item it must fail and its figure at each
corner from ``signoff sim`` on the patched copy. A fault that survives stays listed with its figures.

.. list-table::
   :header-rows: 1
   :widths: 22 26 13 13 13

   * - Fault
     - Must fail
     - tt
     - ff_cold
     - ss_hot
   * - guard_ring_gap
     - the invariant check (a command fault, no corner)
     - caught: ``make check-invariants`` exits 2 with "outer ptap ring is one region with 0 holes"
       (signoff faults in the clean-clone ``.ci/run`` of ded6a59)
     - not applicable
     - not applicable
   * - mirror_unit_taken
     - the invariant check (a command fault, no corner)
     - caught: ``make check-invariants`` fails with "A holds 3 units (6 fingers), the dict gives 4"
       (signoff faults in the clean-clone ``.ci/run`` of b0ece0c)
     - not applicable
     - not applicable
   * - row_drain_on_source
     - the invariant check (a command fault, no corner)
     - caught: ``make check-invariants`` fails with "sw_n holds 7 fingers, the dict gives 8" and
       five more rows (``make check-invariants`` on a patched copy of 63b90e8, and signoff faults,
       4 of 4, in the clean-clone ``.ci/run`` of 046023c)
     - not applicable
     - not applicable
   * - bias_startup_removed
     - the startup bench on the schematic (a command fault, ``make check-startup``)
     - passes: 0.221 µs; caught at ss, −40 °C, 1.08 V with 1000 µs (no start)
     - passes: 0.132 µs
     - passes: 0.129 µs
   * - mirror_unit_removed
     - tap_mismatch
     - not run yet
     - not run yet
     - not run yet
   * - buffer_tail_quarter
     - residue_settling
     - not run yet
     - not run yet
     - not run yet
   * - ladder_tap_off_by_one
     - threshold_error
     - not run yet
     - not run yet
     - not run yet
