Residue buffer window and gain in unity gain at the stage's clock
.include $ROOT/blocks/stage/buffer.spice
.include $ROOT/benches/buffer_load.spice
.options reltol=1e-4

.param vcm=0.30 span=0.2 vb=0.90
.csparam vcm={vcm}
.csparam span={span}

* clock: phi2 high for 9 ns of every 20 ns, first at 10 ns
.param per=20n tp2=9n tr=100p tfirst=10n
.csparam per={per}
.csparam tp2={tp2}
.csparam tfirst={tfirst}

* window staircase from 0.04 V in 20 mV steps, one level a cycle
.param vstart=0.04 vstep=0.02 levels=27
.csparam vstart={vstart}
.csparam vstep={vstep}
.csparam levels={levels}
.csparam tend={tfirst + levels*per}

Vss vss 0 0
Vb vbw 0 {vb}

* clock, and eq in phi1 with 0.4 ns gaps on both sides of phi2
.param tgap=0.5n
Ven en 0 pulse(0 {vdd} {tfirst} {tr} {tr} {tp2} {per})
Venb enb 0 pulse({vdd} 0 {tfirst} {tr} {tr} {tp2} {per})
Veq eq 0 pulse({vdd} 0 {tfirst-tgap} {tr} {tr} {tp2+2*tgap} {per})

* window copy: the input steps in the middle of phi1
Vddw vddw 0 {vdd}
Bw inw 0 v = {vstart} + {vstep}*floor((time - {tfirst} + {per/2})/{per})
Xw vddw vss inw outw outw ibw en enb eq buffer
Xlw outw vbw buffer_load

* load alone, for its capacitance
Vlm lm 0 dc {vcm-span} ac 1
Xlm lm vbw buffer_load

* input capacitance copy: phi2 held, a 20 mV input step after 60 ns
.param tcin=60n dvin=20m
.csparam tcin={tcin}
.csparam dvin={dvin}
Venc enc 0 pwl(0 0 {tfirst} 0 {tfirst+tr} {vdd})
Venbc enbc 0 pwl(0 {vdd} {tfirst} {vdd} {tfirst+tr} 0)
Beqc eqc 0 v = min(v(enbc), v(eq))
Vinc inc 0 pwl(0 {vcm} {tcin} {vcm} {tcin+tr} {vcm+dvin})
Vddc vddc 0 {vdd}
Xc vddc vss inc outc outc ibc enc enbc eqc buffer
Xlc outc vbw buffer_load

* Bias cell on a supply of its own, so that each copy's supply still carries its buffer and tap
* alone. Tap 1 feeds the window copy, tap 2 the input capacitance copy, taps 3 and 4 diode loads.
.include $ROOT/benches/tap_load.spice
Vddb vddb 0 {vdd}
Xbias vddb vss tap1 tap2 tap3 tap4 bias
Vtap1 ibw tap1 0
Vtap2 ibc tap2 0
Vtap3 spare3 tap3 0
Vtap4 spare4 tap4 0
Xspare3 spare3 vddb tap_load
Xspare4 spare4 vddb tap_load
.include $ROOT/benches/bias_check.spice

.control
tran 50p $&tend

* output at the end of every phi2 of the window copy
let n = levels
let vin = vector(n)
let vout = vector(n)
let k = 0
while k < n
  let tk = tfirst + k*per + tp2 - 20p
  meas tran vk find v(outw) at=$&tk > /dev/null
  let vin[k] = vstart + vstep*k
  let vout[k] = vk
  let k = k + 1
end

* window edges: where the output leaves its tangent at vcm by more than 2 mV
let kc = floor((vcm - vstart)/vstep + 0.5)
let slope = (vout[kc+1] - vout[kc-1])/(vin[kc+1] - vin[kc-1])
let err = abs(vout - vout[kc] - slope*(vin - vin[kc]))
let k = kc
while k > 0
  if err[k-1] > 2m
    break
  end
  let k = k - 1
end
let lo_v = vin[k]
let k = kc
while k < n - 1
  if err[k+1] > 2m
    break
  end
  let k = k + 1
end
let hi_v = vin[k]
echo "lo_v = $&lo_v"
echo "hi_v = $&hi_v"

* gain and bend over vcm +- span, the two buffers of a stage sitting at vcm + d and vcm - d
let m = floor(span/vstep + 0.5)
let x = vin[kc-m,kc+m]
let y = vout[kc-m,kc+m]
let xm = mean(x)
let ym = mean(y)
let gain = mean((x - xm)*(y - ym))/mean((x - xm)*(x - xm))
let e = y - ym - gain*(x - xm)
let bend = 0
let k = 0
while k <= 2*m
  let bend = max(bend, abs(e[k] - e[2*m-k]))
  let k = k + 1
end
let bend_mv = bend*1e3
echo "gain = $&gain"
echo "bend_mv = $&bend_mv"

* loop gain from the slope at vcm, A0 = g/(1 - g)
let a0 = slope/(1 - slope)
let a0_db = db(a0)
echo "a0_db = $&a0_db"

* input capacitance: charge into the input over the settled 20 mV step
let tc2 = tcin + 20n
meas tran qin integ i(Vinc) from=$&tcin to=$&tc2 > /dev/null
let cin_ff = -qin/dvin*1e15
echo "cin_ff = $&cin_ff"

* small-signal time constant: the output's 63 % point after the 20 mV input step
meas tran vc0 find v(outc) at=$&tcin > /dev/null
meas tran vc1 find v(outc) at=$&tc2 > /dev/null
let lvl63 = vc0 + 0.632*(vc1 - vc0)
meas tran t63 trig at=$&tcin targ v(outc) val=$&lvl63 rise=1 td=$&tcin > /dev/null
let tau_ns = t63*1e9
echo "tau_ns = $&tau_ns"

* supply current of one buffer settled in phi2, tap current included
meas tran ion avg i(Vddc) from=40n to=55n > /dev/null
let ion_ua = -ion*1e6
echo "ion_ua = $&ion_ua"

* load capacitance at the lowest output level, where the MOSCAPs are largest
ac lin 1 100k 100k
let cl_ff = abs(imag(i(Vlm)))/(2*pi*100k)*1e15
echo "cl_ff = $&cl_ff"

* CPU time of this ngspice process
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = p if 'ngspice' in s[1] else int(s[3]); s = open('/proc/%d/stat' % p).read().split(); print('cpu_s', chr(61), round((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
