Bias start-up from a discharged supply
.param tramp=1u
Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Xdut vdd 0 itap1 itap2 itap3 itap4 bias
.include $ROOT/benches/bias_load.spice

* Only the operating point uses these, so that it finds the loop running even in a cell that
* could not start by itself. Both ramps start with every node at 0 V.
.nodeset v(xdut.pd)={vdd/2} v(xdut.ref)=0.35 v(xdut.vc)=0.55

.control
set wr_singlescale
set wr_vecnames

* final currents, loop running
op
let final1 = -1e6*i(Vtap1)
let final2 = -1e6*i(Vtap2)
let final3 = -1e6*i(Vtap3)
let final4 = -1e6*i(Vtap4)
echo "# design_ua = 25" > startup.dat
echo "# final1_ua = $&final1" >> startup.dat
echo "# final2_ua = $&final2" >> startup.dat
echo "# final3_ua = $&final3" >> startup.dat
echo "# final4_ua = $&final4" >> startup.dat

* timing run, 1 us ramp
tran 5n 11u 0 20n uic
let tap1 = -1e6*i(Vtap1)
let tap2 = -1e6*i(Vtap2)
let tap3 = -1e6*i(Vtap3)
let tap4 = -1e6*i(Vtap4)
echo "# ramp_us = 1" >> startup.dat
wrdata startup_ramp.dat tap1 tap2 tap3 tap4

* slow run, 1 ms ramp
alterparam tramp=1m
reset
tran 1u 1.05m 0 2u uic
let slow1 = -1e6*i(Vtap1)[length(time) - 1]
let slow2 = -1e6*i(Vtap2)[length(time) - 1]
let slow3 = -1e6*i(Vtap3)[length(time) - 1]
let slow4 = -1e6*i(Vtap4)[length(time) - 1]
echo "# slow1_ua = $&slow1" >> startup.dat
echo "# slow2_ua = $&slow2" >> startup.dat
echo "# slow3_ua = $&slow3" >> startup.dat
echo "# slow4_ua = $&slow4" >> startup.dat

* CPU time of this ngspice process
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = p if 'ngspice' in s[1] else int(s[3]); s = open('/proc/%d/stat' % p).read().split(); print('cpu_s', chr(61), round((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
