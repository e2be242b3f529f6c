=======================================
Cases from a second review of the plan
=======================================

This page holds the cases from a second review of the plan, *tomecells — architecture of the first
release*, that hold for it. The cases were found by reading the plan; nothing was simulated for them.
Each case gives where it sits in the plan, the case itself, whether it held, the rule taken and its
state now.


Case 1: the start-up row passes a bias cell that never starts
==============================================================

Where
   The plan, section 2 (Specification), row ``bias_startup``; the plan, section 6 (Benches), the
   startup bench.

The case
   The row ramps the supply 0 → vdd in 1 µs and measures the time from vdd reached until every tap is
   within 1 % of "final", and the plan takes "final" as the current each tap settles to in that same
   run. A constant-gm loop that stays in its zero-current state settles to leakage: every tap is then
   within 1 % of that leakage at once, and the row passes on a bias cell that never starts.
   The other bias benches do not catch it, since they may start from an operating point where the loop
   already runs. And a 1 µs ramp can couple the loop on through gate capacitance where a slow ramp
   would leave it off, so the fast ramp alone says nothing of the start-up branch.

Held
   Yes, it holds for the plan as written.

Rule taken
   The bias cell is not built yet, so the rule stands in the reason of the ``bias_startup`` row of
   the pending list, and here, until the bias cell and its startup bench are written:

   - "final" comes from a separate run at the same corner: a DC operating point with the loop running,
     its tap currents compared with the design value;
   - the 1 µs ramp stays as the timing run, and ``startup.settle_us`` is read against that final;
   - a second run ramps the supply over a millisecond from fully discharged nodes (all node voltages
     0, ``uic``) and must reach the same tap currents;
   - a final value at zero current or at leakage level fails the bench.

State
   Not built yet. The case stands on the pending list under the ``bias_startup`` row until the bias
   cell and its startup bench exist.
