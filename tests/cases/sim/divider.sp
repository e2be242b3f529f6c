Divider bench for the simulation script tests
Vdd vdd 0 dc {vdd}
R1 vdd mid 1k tc1=0.005
.include $ROOT/tests/cases/sim/lower.spice

* Only for signoff, which wants a bench to hold a cell of the library. It loads nothing.
Xladder vdd 0 tap 0 ladder_min

.control
op
let half = v(mid)
print half
echo "half = $&half" > half.dat
.endc
.end
