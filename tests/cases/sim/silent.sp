Divider bench that prints no figure
Vdd vdd 0 dc {vdd}
R1 vdd mid 1k
.include $ROOT/tests/cases/sim/lower.spice
Xladder vdd 0 tap 0 ladder_min

.control
op
.endc
.end
