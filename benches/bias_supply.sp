Bias tap currents over the supply range
Vdd vdd 0 {vdd}
Xdut vdd 0 itap1 itap2 itap3 itap4 bias
.include $ROOT/benches/bias_load.spice

.control
echo "# run, supply (V), tap, current (uA)" > bias_supply.dat

* corner's own supply
op
let supply = v(vdd)
let tap1 = -1e6*i(Vtap1)
let tap2 = -1e6*i(Vtap2)
let tap3 = -1e6*i(Vtap3)
let tap4 = -1e6*i(Vtap4)
echo "own $&supply 1 $&tap1" >> bias_supply.dat
echo "own $&supply 2 $&tap2" >> bias_supply.dat
echo "own $&supply 3 $&tap3" >> bias_supply.dat
echo "own $&supply 4 $&tap4" >> bias_supply.dat

* low supply
alterparam vdd=1.08
reset
op
let supply = v(vdd)
let tap1 = -1e6*i(Vtap1)
let tap2 = -1e6*i(Vtap2)
let tap3 = -1e6*i(Vtap3)
let tap4 = -1e6*i(Vtap4)
echo "low $&supply 1 $&tap1" >> bias_supply.dat
echo "low $&supply 2 $&tap2" >> bias_supply.dat
echo "low $&supply 3 $&tap3" >> bias_supply.dat
echo "low $&supply 4 $&tap4" >> bias_supply.dat

* high supply
alterparam vdd=1.32
reset
op
let supply = v(vdd)
let tap1 = -1e6*i(Vtap1)
let tap2 = -1e6*i(Vtap2)
let tap3 = -1e6*i(Vtap3)
let tap4 = -1e6*i(Vtap4)
echo "high $&supply 1 $&tap1" >> bias_supply.dat
echo "high $&supply 2 $&tap2" >> bias_supply.dat
echo "high $&supply 3 $&tap3" >> bias_supply.dat
echo "high $&supply 4 $&tap4" >> bias_supply.dat

* CPU time of this ngspice process
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = p if 'ngspice' in s[1] else int(s[3]); s = open('/proc/%d/stat' % p).read().split(); print('cpu_s', chr(61), round((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
