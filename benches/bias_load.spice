* Bias tap loads at the stage's diode voltage

* The buffer's local mirror diode at the plan's 25 uA tap current, on a supply of its own
Vrep vrep 0 {vdd}
Xrep rep vrep vrep vrep vrep mirror_buf
Irep rep 0 25u

* Each tap sinks from a source at that diode voltage, which follows the supply as the stage's
* own diode would. Vtap1 to Vtap4 measure the tap currents.
Vtap1 itap1 load1 0
Vtap2 itap2 load2 0
Vtap3 itap3 load3 0
Vtap4 itap4 load4 0
Bload1 load1 0 v = max(v(vdd) - {vdd} + v(rep), 0)
Bload2 load2 0 v = max(v(vdd) - {vdd} + v(rep), 0)
Bload3 load3 0 v = max(v(vdd) - {vdd} + v(rep), 0)
Bload4 load4 0 v = max(v(vdd) - {vdd} + v(rep), 0)
