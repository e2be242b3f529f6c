Supply current of the stage over whole conversion cycles
.include $ROOT/benches/stage_clocks.spice
* Gear integration, because the trapezoidal rule stopped a run with seven warm cycles on a time
* step too small at ibufp as phi2 fell.
.options reltol=1e-3 method=gear

* Five input levels from -vfs to +vfs in 0.2 V steps, one a cycle, so that the window holds
* every code and both extremes. The levels repeat every nlev cycles and the warm cycles take the
* last two, so the window starts and ends in the same state and no stored charge biases it.
.param vfs=0.4 nlev=5 nwarm=2
.param dv={2*vfs/(nlev-1)}
* 0.5 is added inside floor, because -5/5 evaluates just below -1 and floor then gives -2.
.func level(n) {n - nlev*floor((n + 0.5)/nlev)}
.csparam per={per}
.csparam t0={nwarm*per}
.csparam t1={(nwarm+nlev)*per}

Vss vss 0 0
Xclk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb stage_clocks

* input: each level set at the start of its cycle, 100 ps ramp
Bvin vin 0 v = {-vfs} + {dv}*(level(floor(time/{per}) - {nwarm} - 1)
+ + (level(floor(time/{per}) - {nwarm}) - level(floor(time/{per}) - {nwarm} - 1))
+ * min(1, (time - {per}*floor(time/{per}))/{tr}))
Bvinp vinp 0 v = {vcm} + 0.5*v(vin)
Bvinn vinn 0 v = {vcm} - 0.5*v(vin)

* DUT supply and references
* These are stage_supply's sources written out, so that each current can be read by name.
Vdd vdd 0 {vdd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Vcm vcm 0 {vcm}
Vb vb 0 {vb}

* device under test
Xdut vdd vss vinp vinn vrefp vrefn vcm vb phi1 phi1b phi1e phi1eb phi2 phi2b ibufp ibufn
+ resp resn d1 d0 stage

* load: a second stage in antiphase on its own supply and references
Xsup_load vdd_load vrefp_load vrefn_load vcm_load vb_load stage_supply
Xload vdd_load vss resp resn vrefp_load vrefn_load vcm_load vb_load phi2 phi2b phi2e phi2eb phi1 phi1b
+ ibufp_load ibufn_load resp_load resn_load d1_load d0_load stage

* Bias cell on the stage's supply, so that Vdd carries both, with its own share sensed: taps 1
* and 2 into the stage's buffers, 3 and 4 into the load's.
Vdd_bias vdd vdd_bias 0
Xbias vdd_bias vss tap1 tap2 tap3 tap4 bias
Vtap1 ibufp tap1 0
Vtap2 ibufn tap2 0
Vtap3 ibufp_load tap3 0
Vtap4 ibufn_load tap4 0
.include $ROOT/benches/bias_check.spice

.control
set noaskquit
tran 50p $&t1 0 0.5n

* Mean current of each DUT source over the window, positive when the source delivers it. The
* means are charges over the window's length, because meas avg reads high when its window ends
* on the last time point.
meas tran q_dd integ i(Vdd) from=$&t0 to=$&t1 > /dev/null
meas tran q_refp integ i(Vrefp) from=$&t0 to=$&t1 > /dev/null
meas tran q_refn integ i(Vrefn) from=$&t0 to=$&t1 > /dev/null
meas tran q_cm integ i(Vcm) from=$&t0 to=$&t1 > /dev/null
meas tran q_b integ i(Vb) from=$&t0 to=$&t1 > /dev/null
meas tran q_bias integ i(Vdd_bias) from=$&t0 to=$&t1 > /dev/null
meas tran q_tap1 integ i(Vtap1) from=$&t0 to=$&t1 > /dev/null
meas tran q_tap2 integ i(Vtap2) from=$&t0 to=$&t1 > /dev/null
let window = t1 - t0
let idd = -q_dd/window
let irefp = -q_refp/window
let irefn = -q_refn/window
let icm = -q_cm/window
let ib = -q_b/window
let ibias = q_bias/window
let itaps = (q_tap1 + q_tap2)/window

* A source that sinks on average counts zero, so the ladder current is counted once, at vrefp.
let refs = max(irefp, 0) + max(irefn, 0) + max(icm, 0) + max(ib, 0)
let current_ma = (idd + refs)*1e3
let idd_ma = idd*1e3
let refs_ua = refs*1e6
let vrefp_ua = irefp*1e6
let vrefn_ua = irefn*1e6
let vcm_ua = icm*1e6
let vb_ua = ib*1e6
let bias_ua = ibias*1e6
let taps_ua = itaps*1e6
let stage_ma = (idd - ibias)*1e3

* The stage's share of the supply carries both of its tap currents, so less than that means no
* DUT is connected.
if idd - ibias > itaps
    echo "current_ma = $&current_ma"
    echo "idd_ma = $&idd_ma"
    echo "refs_ua = $&refs_ua"
    echo "vrefp_ua = $&vrefp_ua"
    echo "vrefn_ua = $&vrefn_ua"
    echo "vcm_ua = $&vcm_ua"
    echo "vb_ua = $&vb_ua"
    echo "stage_ma = $&stage_ma"
    echo "bias_ua = $&bias_ua"
    echo "taps_ua = $&taps_ua"
else
    echo "error: the DUT draws $&stage_ma mA, less than its two tap currents of $&taps_ua uA"
    quit 1
end

* CPU time of this ngspice process
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = p if 'ngspice' in s[1] else int(s[3]); s = open('/proc/%d/stat' % p).read().split(); print('cpu_s', chr(61), round((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
