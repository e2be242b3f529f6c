# Review table

One row per finding of the *Design review of the first-release plan* (DR-1 … DR-13). The middle column is
the test or run that the design review's last column asks for; the last column says where the project
stands now. Only the first issue is under way: the library skeleton, the Tcl library core (`common`,
`guard_ring`, `diff_pair`), the five pair cells and the bad-dict tests. "The plan" is *tomecells —
architecture of the first release*.

| # | finding | test or run that handles it | state now |
|---|---|---|---|
| DR-1 | The PMOS-input five-transistor buffer cannot follow the 0.2–0.6 V that x4 and resn swing at full scale at ss_hot. | The buffer_window study bench at the three corners: tail current within 10 % and residue-referred bend ≤ 2 mV over vcm ± 0.2 V. | Not handled yet. Comes with the issue "Voltage-plan study and the sizing script". |
| DR-2 | Near zero bias the MOSCAP gives about 19 % of Cox, so its well junction is a large part of X and can push the gain under 1.80. | The moscap_cv study bench on the drawn array at the three corners; the X budget printed by size.tcl with every term. | Not handled yet. Comes with the issue "Voltage-plan study and the sizing script". |
| DR-3 | Magic's IHP extraction has no n-well-to-substrate capacitance, so the extracted netlist lacks the largest term of X. | Own test: the junction added for one drawn well matches a hand calculation within 5 %; a well left out fails. | Not handled yet. Comes with the issue "Voltage-plan study and the sizing script". |
| DR-4 | Residue points sorted at the ideal ±0.1 V trip points fail the gain and linearity rows under any comparator offset the threshold row allows. | Residue post-processing test with a trip at +0.12 V: gain and deviation come out right; a garbled code sequence fails. | Not handled yet. Comes with the issue "The stage at schematic level". |
| DR-5 | A statistic row takes one value a run; the plan printed two (comparators) and four (taps). | Test of the picker (signed value of largest magnitude) with unequal values in both orders and both signs. | Not handled yet. Comes with the issue "The stage at schematic level". |
| DR-6 | The ring rule clashed with the MOSCAP plate wells and the blocks, and a loose check would let a block's outer ring hide a primitive's gap. | Invariant-check tests: a closed ring passes; a 0.2 µm gap fails; a gate outside any ring fails; a ring of the wrong kind fails. | In part. Every pair cell carries a closed ring of its own kind, drawn by the guard_ring primitive: ptap round NMOS, ntap in the pair's own well round PMOS. The geometric check that shows it, `checks/invariants.py`, and its tests come with the next issue, "Layout checks that read the GDS". |
| DR-7 | Supply current counted wrongly: the ladder current cancels in a signed sum and doubles in an absolute one, and a load stage sharing references bills its charge to the DUT. | Supply bench against a hand sum of its branches at tt. | Not handled yet. Comes with the issue "The stage at schematic level". |
| DR-8 | Settling was read after the next stage had already sampled. | Settle bench prints the time of the load stage's Φ1e falling edge; a test feeds a known exponential and checks the figure. | Not handled yet. Comes with the issue "The stage at schematic level". |
| DR-9 | The planted faults as first written would not plant, or would not fail. | signoff faults; each fault's figure at each corner recorded below. | Not handled yet. The faults of the plan, section 8: guard_ring_gap comes with the issue "Layout checks that read the GDS", the other three with the stage and bias layouts. |
| DR-10 | Run time: the threshold Monte Carlo alone would overrun CI. | `make test` prints each bench's CPU time; the whole `.ci/run` measured under 60 minutes on 2 cores. | Not handled yet. Comes with the issue "The stage at schematic level". |
| DR-11 | Tap units of 4 µm² are too small for ±3 % at 3σ. | Bias Monte Carlo σ against size.tcl's Pelgrom estimate, within a factor 1.5. | Not handled yet. Comes with the issue "Voltage-plan study and the sizing script". |
| DR-12 | Settling into the real load needs more than about 100 µA a buffer, and 1:1 taps then break the supply row. | size.tcl's settling estimate beside the settle bench at tt, within 25 %. | Not handled yet. Comes with the issue "Voltage-plan study and the sizing script". |
| DR-13 | The plan's dict examples used keys missing from the key list. | Bad-dict tests per primitive: unknown key, device `nokit`, off-grid size, W or L under the kit's minimum, non-centroid pattern `AABB`, counts that disagree with the pattern; each must raise a Tcl error naming the key and the rule and leave no file. | Handled for guard_ring and diff_pair by the bad-dict tests in `tests/`; each primitive declares its key set in its `defaults` proc. The mirror, MOSCAP and ladder primitives get their tests when they are drawn. |

## Fault figures (DR-9)

Each fault's figure at each corner, from `signoff sim` on the patched copy, once the fault is planted.

| fault | must fail | tt | ff_cold | ss_hot |
|---|---|---|---|---|
| guard_ring_gap | the invariant check (a command fault, no corner) | not run yet | — | — |
| mirror_unit_removed | tap_mismatch | not run yet | not run yet | not run yet |
| buffer_tail_quarter | residue_settling | not run yet | not run yet | not run yet |
| ladder_tap_off_by_one | threshold_error | not run yet | not run yet | not run yet |
