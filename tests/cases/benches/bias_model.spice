* Test bias cell with known tap currents
* Each tap sinks its current times v(slow)/vdd, where slow follows VDD through 0.5 us, and
* times 1 + 0.1 /V (VDD - 1.2 V), so that both ramps and the supply change have hand figures.

.subckt bias_model VDD VSS itap1 itap2 itap3 itap4
Rslow VDD slow 500k
Cslow slow VSS 1p
B1 itap1 VSS i = 25.5u*v(slow)/{vdd}*(1 + 0.1*(v(VDD) - 1.2))
B2 itap2 VSS i = 25.0u*v(slow)/{vdd}*(1 + 0.1*(v(VDD) - 1.2))
B3 itap3 VSS i = 24.9u*v(slow)/{vdd}*(1 + 0.1*(v(VDD) - 1.2))
B4 itap4 VSS i = 24.6u*v(slow)/{vdd}*(1 + 0.1*(v(VDD) - 1.2))

* the inner nets that the benches name
Rpd VDD pd 1meg
Rref ref VSS 1meg
Rvc vc VSS 1meg
Rsp VDD sp 1meg
.ends
