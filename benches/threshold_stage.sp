Sub-ADC trip points inside the whole stage, a study beside the threshold bench
.include $ROOT/benches/stage_clocks.spice

* whole stage alone, on its own supply, references and bias taps
Xsup vdd vrefp vrefn vcm vb ibufp ibufn stage_supply
Xdut vdd vss vinp vinn vrefp vrefn vcm vb phi1 phi1b phi1e phi1eb phi2 phi2b ibufp ibufn
+ resp resn d1 d0 stage

* search, its record and the run
.include $ROOT/benches/threshold_search.spice
.end
