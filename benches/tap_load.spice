* Bias tap load at the stage's diode voltage

* A source at the voltage of the buffer's local mirror diode (mirror_buf) at the plan's 25 uA,
* taken from a copy on a supply of its own. It follows the supply on VDD, as the stage's own
* diode would, so it also follows a ramp or a supply sweep.
.subckt tap_load tap VDD
Vrep vrep 0 {vdd}
Xrep rep vrep vrep vrep vrep mirror_buf
Irep rep 0 25u
Bload tap 0 v = max(v(VDD) - {vdd} + v(rep), 0)
.ends
