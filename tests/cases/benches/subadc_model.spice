* Test sub-ADC with known trips
* The test writes the values of these parameters into its copy of this file.
.param model_trip_lo=-0.09 model_trip_hi=0.121

.subckt subadc_model VDD VSS vinp vinn vrefp vrefn phi1 d1 d1b d0 d0b
* Track in phi1 and hold after it, through a conductance that follows the clock, so the hold
* starts at the clock's 50 % point wherever the time steps fall.
Bdiff diff 0 v = v(vinp) - v(vinn)
Btrack held 0 i = (v(held) - v(diff))*v(phi1)/{vdd}
Chold held 0 1p

* decisions on the held input and their complements
Bd1 d1 0 v = v(held) > {model_trip_hi} ? {vdd} : 0
Bd0 d0 0 v = v(held) > {model_trip_lo} && v(held) <= {model_trip_hi} ? {vdd} : 0
Bd1b d1b 0 v = {vdd} - v(d1)
Bd0b d0b 0 v = {vdd} - v(d0)
.ends
