Bias taps at the operating point
Vdd vdd 0 {vdd}
Xdut vdd 0 itap1 itap2 itap3 itap4 bias
.include $ROOT/benches/bias_load.spice

.control
op

* tap currents into the loads, in uA
let tap1 = -1e6*i(Vtap1)
let tap2 = -1e6*i(Vtap2)
let tap3 = -1e6*i(Vtap3)
let tap4 = -1e6*i(Vtap4)
let supply = -1e6*i(Vdd)
let diode = v(load1)
echo "# diode_v = $&diode" > bias.dat
echo "# tap, current (uA)" >> bias.dat
echo "1 $&tap1" >> bias.dat
echo "2 $&tap2" >> bias.dat
echo "3 $&tap3" >> bias.dat
echo "4 $&tap4" >> bias.dat
echo "supply_ua = $&supply"
echo "diode_v = $&diode"

* CPU time of this ngspice process
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = p if 'ngspice' in s[1] else int(s[3]); s = open('/proc/%d/stat' % p).read().split(); print('cpu_s', chr(61), round((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
