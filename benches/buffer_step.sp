Residue buffer settling after a full-scale residue of the opposite sign
.include $ROOT/blocks/stage/buffer.spice
.include $ROOT/benches/buffer_load.spice
.options reltol=1e-4

.param vcm=0.30 span=0.2 vb=0.90
.csparam vcm={vcm}
.csparam span={span}

* clock: phi2 high for 9 ns of every 20 ns, first at 10 ns
.param per=20n tp2=9n tr=100p tfirst=10n hold=200n
.param t3={tfirst + 3*per} t4={tfirst + 4*per}
.csparam per={per}
.csparam tp2={tp2}
.csparam tfirst={tfirst}
.csparam hold={hold}
.csparam t3={t3}
.csparam t4={t4}
.csparam tend={t4 + hold}

Vss vss 0 0
Vb vbw 0 {vb}

* In phi1 the buffer is off and a bench switch holds its output and load at the previous
* residue, which is full scale and of the opposite sign to the next one.
.model hold_sw sw vt={vdd/2} vh=0.01 ron=10 roff=1e12
Vold old 0 pulse({vcm-span} {vcm+span} {tfirst+tp2+1n} {tr} {tr} {per-tr} {2*per})

* cycling copy: residues of alternating sign, one a cycle
Ven en 0 pulse(0 {vdd} {tfirst} {tr} {tr} {tp2} {per})
Venb enb 0 pulse({vdd} 0 {tfirst} {tr} {tr} {tp2} {per})
* eq in phi1 with 0.4 ns gaps on both sides of phi2; the held copies keep it low while they hold
.param tgap=0.5n
Veq eq 0 pulse({vdd} 0 {tfirst-tgap} {tr} {tr} {tp2+2*tgap} {per})
Beq3 eq3 0 v = min(v(enb3), v(eq))
Beq4 eq4 0 v = min(v(enb4), v(eq))
Vins ins 0 pulse({vcm-span} {vcm+span} {tfirst} {tr} {tr} {per-tr} {2*per})
Vdds vdds 0 {vdd}
Xs vdds vss ins outs outs ibs en enb eq buffer
Xls outs vbw buffer_load
Ss outs old enb 0 hold_sw

* copy that holds the fourth phi2 (falling residue) for 200 ns
Ven3 en3 0 pwl(0 0 {tfirst+0*per} 0 {tfirst+0*per+tr} {vdd} {tfirst+0*per+tp2} {vdd}
+ {tfirst+0*per+tp2+tr} 0 {tfirst+1*per} 0 {tfirst+1*per+tr} {vdd} {tfirst+1*per+tp2} {vdd}
+ {tfirst+1*per+tp2+tr} 0 {tfirst+2*per} 0 {tfirst+2*per+tr} {vdd} {tfirst+2*per+tp2} {vdd}
+ {tfirst+2*per+tp2+tr} 0 {tfirst+3*per} 0 {tfirst+3*per+tr} {vdd} {tfirst+3*per+hold} {vdd}
+ {tfirst+3*per+hold+tr} 0)
Venb3 enb3 0 pwl(0 {vdd} {tfirst+0*per} {vdd} {tfirst+0*per+tr} 0 {tfirst+0*per+tp2} 0
+ {tfirst+0*per+tp2+tr} {vdd} {tfirst+1*per} {vdd} {tfirst+1*per+tr} 0 {tfirst+1*per+tp2} 0
+ {tfirst+1*per+tp2+tr} {vdd} {tfirst+2*per} {vdd} {tfirst+2*per+tr} 0 {tfirst+2*per+tp2} 0
+ {tfirst+2*per+tp2+tr} {vdd} {tfirst+3*per} {vdd} {tfirst+3*per+tr} 0 {tfirst+3*per+hold} 0
+ {tfirst+3*per+hold+tr} {vdd})
Vin3 in3 0 pwl(0 {vcm-span} {tfirst+0*per} {vcm-span} {tfirst+0*per+tr} {vcm+span}
+ {tfirst+1*per} {vcm+span} {tfirst+1*per+tr} {vcm-span} {tfirst+2*per} {vcm-span}
+ {tfirst+2*per+tr} {vcm+span} {tfirst+3*per} {vcm+span} {tfirst+3*per+tr} {vcm-span})
Vdd3 vdd3 0 {vdd}
X3 vdd3 vss in3 out3 out3 ib3 en3 enb3 eq3 buffer
Xl3 out3 vbw buffer_load
S3 out3 old enb3 0 hold_sw

* copy that holds the fifth phi2 (rising residue) for 200 ns
Ven4 en4 0 pwl(0 0 {tfirst+0*per} 0 {tfirst+0*per+tr} {vdd} {tfirst+0*per+tp2} {vdd}
+ {tfirst+0*per+tp2+tr} 0 {tfirst+1*per} 0 {tfirst+1*per+tr} {vdd} {tfirst+1*per+tp2} {vdd}
+ {tfirst+1*per+tp2+tr} 0 {tfirst+2*per} 0 {tfirst+2*per+tr} {vdd} {tfirst+2*per+tp2} {vdd}
+ {tfirst+2*per+tp2+tr} 0 {tfirst+3*per} 0 {tfirst+3*per+tr} {vdd} {tfirst+3*per+tp2} {vdd}
+ {tfirst+3*per+tp2+tr} 0 {tfirst+4*per} 0 {tfirst+4*per+tr} {vdd} {tfirst+4*per+hold} {vdd}
+ {tfirst+4*per+hold+tr} 0)
Venb4 enb4 0 pwl(0 {vdd} {tfirst+0*per} {vdd} {tfirst+0*per+tr} 0 {tfirst+0*per+tp2} 0
+ {tfirst+0*per+tp2+tr} {vdd} {tfirst+1*per} {vdd} {tfirst+1*per+tr} 0 {tfirst+1*per+tp2} 0
+ {tfirst+1*per+tp2+tr} {vdd} {tfirst+2*per} {vdd} {tfirst+2*per+tr} 0 {tfirst+2*per+tp2} 0
+ {tfirst+2*per+tp2+tr} {vdd} {tfirst+3*per} {vdd} {tfirst+3*per+tr} 0 {tfirst+3*per+tp2} 0
+ {tfirst+3*per+tp2+tr} {vdd} {tfirst+4*per} {vdd} {tfirst+4*per+tr} 0 {tfirst+4*per+hold} 0
+ {tfirst+4*per+hold+tr} {vdd})
Vin4 in4 0 pwl(0 {vcm-span} {tfirst+0*per} {vcm-span} {tfirst+0*per+tr} {vcm+span}
+ {tfirst+1*per} {vcm+span} {tfirst+1*per+tr} {vcm-span} {tfirst+2*per} {vcm-span}
+ {tfirst+2*per+tr} {vcm+span} {tfirst+3*per} {vcm+span} {tfirst+3*per+tr} {vcm-span}
+ {tfirst+4*per} {vcm-span} {tfirst+4*per+tr} {vcm+span})
Vdd4 vdd4 0 {vdd}
X4 vdd4 vss in4 out4 out4 ib4 en4 enb4 eq4 buffer
Xl4 out4 vbw buffer_load
S4 out4 old enb4 0 hold_sw

* Bias cell on a supply of its own, so that each copy's supply still carries its buffer and tap
* alone. Taps 1 to 3 feed the cycling copy and the two held copies, tap 4 a diode load.
.include $ROOT/benches/tap_load.spice
Vddb vddb 0 {vdd}
Xbias vddb vss tap1 tap2 tap3 tap4 bias
Vtap1 ibs tap1 0
Vtap2 ib3 tap2 0
Vtap3 ib4 tap3 0
Vtap4 spare4 tap4 0
Xspare4 spare4 vddb tap_load
.include $ROOT/benches/bias_check.spice

.control
tran 50p $&tend

* error at 9 ns of the cycling copy against the copies that hold phi2 for 200 ns
let tdn = t3 + tp2
let tup = t4 + tp2
let tdnf = t3 + hold
let tupf = t4 + hold
meas tran v9dn find v(outs) at=$&tdn > /dev/null
meas tran v9up find v(outs) at=$&tup > /dev/null
meas tran vfdn find v(out3) at=$&tdnf > /dev/null
meas tran vfup find v(out4) at=$&tupf > /dev/null
let settle_dn_pct = 100*abs(v9dn - vfdn)/abs(vfdn - vcm)
let settle_up_pct = 100*abs(v9up - vfup)/abs(vfup - vcm)
let settle_pct = max(settle_dn_pct, settle_up_pct)
echo "settle_dn_pct = $&settle_dn_pct"
echo "settle_up_pct = $&settle_up_pct"
echo "settle_pct = $&settle_pct"

* turn-on and slew of the rising residue: phi2 rising to 10 % and to 90 % of the step
let lvl10 = v9dn + 0.1*(vfup - v9dn)
let lvl90 = v9dn + 0.9*(vfup - v9dn)
meas tran ton trig at=$&t4 targ v(outs) val=$&lvl10 rise=1 td=$&t4 > /dev/null
meas tran t90 trig at=$&t4 targ v(outs) val=$&lvl90 rise=1 td=$&t4 > /dev/null
let t_on_ns = ton*1e9
let t_slew_ns = t90*1e9
echo "t_on_ns = $&t_on_ns"
echo "t_slew_ns = $&t_slew_ns"

* supply current of one buffer, tap current included: off in phi1, and the mean over
* four whole cycles
let toff0 = tfirst + 3*per - 8n
let toff1 = tfirst + 3*per - 1n
let tm0 = tfirst
let tm1 = tfirst + 4*per
meas tran ioff avg i(Vdds) from=$&toff0 to=$&toff1 > /dev/null
meas tran imean avg i(Vdds) from=$&tm0 to=$&tm1 > /dev/null
let ioff_ua = -ioff*1e6
let idd_ua = -imean*1e6
echo "ioff_ua = $&ioff_ua"
echo "idd_ua = $&idd_ua"

* supply current of the bias cell's own branches over the same cycles
meas tran ibias avg i(Vddb) from=$&tm0 to=$&tm1 > /dev/null
let bias_ua = -ibias*1e6
echo "bias_ua = $&bias_ua"

* CPU time of this ngspice process
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = p if 'ngspice' in s[1] else int(s[3]); s = open('/proc/%d/stat' % p).read().split(); print('cpu_s', chr(61), round((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
