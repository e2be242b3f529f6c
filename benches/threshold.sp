Sub-ADC trip points by a successive-approximation search
.include $ROOT/benches/stage_clocks.spice

* sub-ADC alone, on the stage's supply and references
Vdd vdd 0 {vdd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Xdut vdd vss vinp vinn vrefp vrefn phi1 d1 d1b d0 d0b subadc

* search, its record and the run
.include $ROOT/benches/threshold_search.spice
.end
