Residue buffer open-loop gain with the loop broken, in phi2 after a phi1 preset
.include $ROOT/blocks/stage/buffer.spice
.include $ROOT/benches/buffer_load.spice
.options reltol=1e-4

.param vcm=0.30 vb=0.90 delta=0.5m
.param tfirst=11n tr=100p tread=600n
.csparam vcm={vcm}
.csparam delta={delta}
.csparam tread={tfirst + tread}

Vss vss 0 0
Vb vbw 0 {vb}

* buffer off for one phi1, then on for 600 ns, six time constants of the dominant pole
Ven en 0 pwl(0 0 {tfirst} 0 {tfirst+tr} {vdd})
Venb enb 0 pwl(0 {vdd} {tfirst} {vdd} {tfirst+tr} 0)
Veq eq 0 pwl(0 {vdd} {tfirst-0.5n} {vdd} {tfirst-0.5n+tr} 0)

* closed-loop copy sets the output level
Vddc vddc 0 {vdd}
Vin in 0 {vcm}
Xclosed vddc vss in closed closed ibc en enb eq buffer
Xlc closed vbw buffer_load

* open-loop copies: the inverting input follows the closed copy's output, and the
* non-inverting input sits delta above or below vcm, so both copies share its offset
Einn inn 0 closed 0 1
Vinp inp 0 {vcm+delta}
Vinm inm 0 {vcm-delta}
Vddp vddp 0 {vdd}
Xplus vddp vss inp inn outp ibp en enb eq buffer
Xlp outp vbw buffer_load
Vddm vddm 0 {vdd}
Xminus vddm vss inm inn outm ibm en enb eq buffer
Xlm outm vbw buffer_load

* Bias cell on a supply of its own, as in the other buffer benches. Taps 1 to 3 feed the
* closed-loop copy and the two open-loop copies, tap 4 a diode load.
.include $ROOT/benches/tap_load.spice
Vddb vddb 0 {vdd}
Xbias vddb vss tap1 tap2 tap3 tap4 bias
Vtap1 ibc tap1 0
Vtap2 ibp tap2 0
Vtap3 ibm tap3 0
Vtap4 spare4 tap4 0
Xspare4 spare4 vddb tap_load
.include $ROOT/benches/bias_check.spice

.control
tran 100p $&tread

* gain from the two open outputs, offset from the closed copy
meas tran vp find v(outp) at=$&tread > /dev/null
meas tran vm find v(outm) at=$&tread > /dev/null
meas tran vc find v(closed) at=$&tread > /dev/null
let a0_open_db = db((vp - vm)/(2*delta))
let offset_mv = (vc - vcm)*1e3
let swing_mv = (vp - vm)*1e3
echo "a0_open_db = $&a0_open_db"
echo "offset_mv = $&offset_mv"
echo "swing_mv = $&swing_mv"

* CPU time of this ngspice process
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = p if 'ngspice' in s[1] else int(s[3]); s = open('/proc/%d/stat' % p).read().split(); print('cpu_s', chr(61), round((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
