Residue buffer attempts at higher gain into the stage load, window and 9 ns step
.include $ROOT/blocks/stage/attempts/buffer_hg_3.spice

.param vcm=0.30 span=0.2 cl=2.4p itail=320u
.csparam vcm={vcm}
.csparam span={span}
.csparam vsweep={vdd-0.1}

* step timing: settle, off for one phase, step with the enable, hold
.param ton=100n toff=11n thold=100n tedge=100p
.param t1={ton+toff} t2={t1+thold} t3={t2+toff} tend={t3+thold}
.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam tend={tend}

* buffer in unity gain with the next stage as load
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin in 0 dc {vcm} ac 1
+ pwl(0 {vcm-span} {t1} {vcm-span} {t1+tedge} {vcm+span} {t3} {vcm+span} {t3+tedge} {vcm-span})
Ven en 0 dc {vdd}
+ pwl(0 {vdd} {ton} {vdd} {ton+tedge} 0 {t1} 0 {t1+tedge} {vdd} {t2} {vdd} {t2+tedge} 0 {t3} 0 {t3+tedge} {vdd})
Venb enb 0 dc 0
+ pwl(0 0 {ton} 0 {ton+tedge} {vdd} {t1} {vdd} {t1+tedge} 0 {t2} 0 {t2+tedge} {vdd} {t3} {vdd} {t3+tedge} 0)
Ibias ibuf 0 {itail/4}
Xbuf vdd vss in out out ibuf en enb buffer_hg
Cload out 0 {cl}
Iprobe 0 out dc 0 ac 0

.control
* operating point at vcm
op
let itail_ua = i(Vss)*1e6
let idd_dc_ua = -i(Vdd)*1e6
echo "itail_ua = $&itail_ua"
echo "idd_dc_ua = $&idd_dc_ua"

* window edges: where the output leaves its tangent at vcm by more than 2 mV
dc Vin 0 $&vsweep 2m
let vin = v(in)
let vout = v(out)
let n = length(vin)
let kc = floor(vcm/2m + 0.5)
let slope = (vout[kc+1] - vout[kc-1])/(vin[kc+1] - vin[kc-1])
let err = abs(vout - vout[kc] - slope*(vin - vin[kc]))
let k = kc
while (k > 0) & (err[k-1] <= 2m)
  let k = k - 1
end
let lo_v = vin[k]
let k = kc
while (k < n - 1) & (err[k+1] <= 2m)
  let k = k + 1
end
let hi_v = vin[k]
echo "lo_v = $&lo_v"
echo "hi_v = $&hi_v"

* gain, bend and tail current over vcm +- span
let vlo = vcm - span
let vhi = vcm + span
dc Vin $&vlo $&vhi 2m
let x = v(in)
let y = v(out)
let it = i(Vss)
let n = length(x)
let xm = mean(x)
let ym = mean(y)
let gain = mean((x - xm)*(y - ym))/mean((x - xm)*(x - xm))
let e = y - ym - gain*(x - xm)

* bend: the two buffers of a stage sit at vcm + d and vcm - d
let bend = 0
let k = 0
while k < n
  let bend = max(bend, abs(e[k] - e[n-1-k]))
  let k = k + 1
end
let bend_mv = bend*1e3
let ic = it[(n-1)/2]
let itail_dev_pct = 100*vecmax(abs(it - ic))/ic
echo "gain = $&gain"
echo "bend_mv = $&bend_mv"
echo "itail_dev_pct = $&itail_dev_pct"

* input capacitance and loop gain at vcm
* a0 is A0 = g/(1 - g) from the closed-loop small-signal gain g, so the loop is never opened
ac lin 1 10k 10k
let cin_ff = -imag(i(Vin))/(2*pi*10k)*1e15
let g = real(v(out))
let a0 = g/(1 - g)
let a0_db = db(a0)
echo "cin_ff = $&cin_ff"
echo "a0_db = $&a0_db"
set a0 = "$&a0"

* pair transconductance from the unity-gain output impedance, 1/zout = gm (1 + 1/a0)
alter Vin acmag = 0
alter Iprobe acmag = 1
ac lin 1 10k 10k
let zout = real(v(out))
let gm_us = $a0/(1 + $a0)/zout*1e6
echo "gm_us = $&gm_us"

* full-scale steps of both signs, each read 9 ns after the enable and after the hold
* idd_ua is the mean supply current over the two 9 ns windows
* the measures go to /dev/null so that only the figures are printed
let vstart = vcm - span
alter Vin dc = $&vstart
tran 10p $&tend
let tup = t1 + 9n
let tdn = t3 + 9n
meas tran v9up find v(out) at=$&tup > /dev/null
meas tran vfup find v(out) at=$&t2 > /dev/null
meas tran v9dn find v(out) at=$&tdn > /dev/null
meas tran vfdn find v(out) at=$&tend > /dev/null
let step = vfup - vfdn
let settle_pct = 100*max(abs(v9up - vfup), abs(v9dn - vfdn))/step
let lvlup = vfup - 0.1*step
let lvldn = vfdn + 0.1*step
meas tran tslup trig at=$&t1 targ v(out) val=$&lvlup rise=1 td=$&t1 > /dev/null
meas tran tsldn trig at=$&t3 targ v(out) val=$&lvldn fall=1 td=$&t3 > /dev/null
let t_slew_ns = max(tslup, tsldn)*1e9
meas tran iup avg i(Vdd) from=$&t1 to=$&tup > /dev/null
meas tran idn avg i(Vdd) from=$&t3 to=$&tdn > /dev/null
let idd_ua = -(iup + idn)/2*1e6
echo "settle_pct = $&settle_pct"
echo "t_slew_ns = $&t_slew_ns"
echo "idd_ua = $&idd_ua"

* CPU time of this ngspice process
* rusage prints wall time only and as text, so the process's own counters are read instead
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = p if 'ngspice' in s[1] else int(s[3]); s = open('/proc/%d/stat' % p).read().split(); print('cpu_s', chr(61), round((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
