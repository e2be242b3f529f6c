* Bias tap loads at the stage's diode voltage
.include $ROOT/benches/tap_load.spice

* Each tap sinks from a load of its own. Vtap1 to Vtap4 measure the tap currents.
Vtap1 itap1 load1 0
Vtap2 itap2 load2 0
Vtap3 itap3 load3 0
Vtap4 itap4 load4 0
Xload1 load1 vdd tap_load
Xload2 load2 vdd tap_load
Xload3 load3 vdd tap_load
Xload4 load4 vdd tap_load
