* Test bias cell with a known supply current and set tap currents
* The test writes the values of these parameters into its copy of this file.
.param known_supply=60u known_tap1=25u known_tap2=25u known_tap3=25u known_tap4=25u

.subckt bias_known VDD VSS itap1 itap2 itap3 itap4
Isupply VDD VSS {known_supply}
I1 itap1 VSS {known_tap1}
I2 itap2 VSS {known_tap2}
I3 itap3 VSS {known_tap3}
I4 itap4 VSS {known_tap4}

* the inner nets that the benches name
Rpd VDD pd 1meg
Rref ref VSS 1meg
Rvc vc VSS 1meg
.ends
