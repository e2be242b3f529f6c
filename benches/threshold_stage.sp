Sub-ADC trip points inside the whole stage, a study beside the threshold bench
.include $ROOT/benches/stage_clocks.spice

* whole stage alone, on its own supply and references
Xsup vdd vrefp vrefn vcm vb stage_supply
Xdut vdd vss vinp vinn vrefp vrefn vcm vb phi1 phi1b phi1e phi1eb phi2 phi2b ibufp ibufn
+ resp resn d1 d0 stage

* bias cell on the stage's supply: taps 1 and 2 into the stage's buffers, 3 and 4 into diode loads
.include $ROOT/benches/tap_load.spice
Xbias vdd vss tap1 tap2 tap3 tap4 bias
Vtap1 ibufp tap1 0
Vtap2 ibufn tap2 0
Vtap3 spare3 tap3 0
Vtap4 spare4 tap4 0
Xspare3 spare3 vdd tap_load
Xspare4 spare4 vdd tap_load
.include $ROOT/benches/bias_check.spice

* search, its record and the run
.include $ROOT/benches/threshold_search.spice
.end
