Settling of the stage after full-scale residues of both signs
.include $ROOT/benches/stage_clocks.spice
.options reltol=1e-3

* input: -vfs, +vfs, -vfs, ... one a cycle, so every residue is full scale and of the opposite
* sign to the one before; cycle 3 is the rising step and cycle 4 the falling one
.param vfs=0.4 hold=200n
.csparam vsupply={vdd}
.csparam per={per}
.csparam tph={tph}
.csparam hold={hold}
.csparam tearly={tearly}
.csparam tr={tr}
.csparam tend={5*per}

Vss vss 0 0
Xclk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb stage_clocks
Vin vin 0 pulse({-vfs} {vfs} {per} {tr} {tr} {per-tr} {2*per})
Bvinp vinp 0 v = {vcm} + 0.5*v(vin)
Bvinn vinn 0 v = {vcm} - 0.5*v(vin)

* device under test
Xsup vdd vrefp vrefn vcm vb stage_supply
Xdut vdd vss vinp vinn vrefp vrefn vcm vb phi1 phi1b phi1e phi1eb phi2 phi2b ibufp ibufn
+ resp resn d1 d0 stage

* load: a second stage in antiphase on its own supply and references
Xsup_load vdd_load vrefp_load vrefn_load vcm_load vb_load stage_supply
Xload vdd_load vss resp resn vrefp_load vrefn_load vcm_load vb_load phi2 phi2b phi2e phi2eb phi1 phi1b
+ ibufp_load ibufn_load resp_load resn_load d1_load d0_load stage

* bias cell on the stage's supply: taps 1 and 2 into the stage's buffers, 3 and 4 into the load's
Xbias vdd vss tap1 tap2 tap3 tap4 bias
Vtap1 ibufp tap1 0
Vtap2 ibufn tap2 0
Vtap3 ibufp_load tap3 0
Vtap4 ibufn_load tap4 0
.include $ROOT/benches/bias_check.spice

.control
set noaskquit

* Cycling run: phi2 rises and the load's phi1e falls, then the residue at that edge. Steps of
* 0.5 ns read a single pole of 1.7 ns 2.5 % low at 8.5 ns, steps of 0.1 ns 0.13 % low.
tran 20p $&tend 0 0.1n
let half = vsupply/2
meas tran t_rise3 when v(phi2)=$&half rise=4 > /dev/null
meas tran t_rise4 when v(phi2)=$&half rise=5 > /dev/null
meas tran t_edge3 when v(phi2e)=$&half fall=4 > /dev/null
meas tran t_edge4 when v(phi2e)=$&half fall=5 > /dev/null
let vres = v(resp) - v(resn)
meas tran v_rise find vres at=$&t_edge3 > /dev/null
meas tran v_fall find vres at=$&t_edge4 > /dev/null

* Values are kept in variables, because each tran starts a new plot. A held phi2 rises with
* the cycle's and lasts hold, and its phi2e falls tearly before it, as in a cycle.
let release3 = t_rise3 - tr/2 + hold - tearly
let release4 = t_rise4 - tr/2 + hold - tearly
let freeze3 = t_rise3 + tph/2
let freeze4 = t_rise4 + tph/2
let tend3 = release3 + tearly + tr
let tend4 = release4 + tearly + tr
let sample_ns = 1e9*max(t_edge3 - t_rise3, t_edge4 - t_rise4)
set half = "$&half"
set v_rise = "$&v_rise"
set v_fall = "$&v_fall"
set t_rise3 = "$&t_rise3"
set t_rise4 = "$&t_rise4"
set t_edge3 = "$&t_edge3"
set t_edge4 = "$&t_edge4"
set release3 = "$&release3"
set release4 = "$&release4"
set freeze3 = "$&freeze3"
set freeze4 = "$&freeze4"
set tend3 = "$&tend3"
set tend4 = "$&tend4"
set sample_ns = "$&sample_ns"

* Runs with phi2 of cycle 3, then of cycle 4, held. The held nodes leak, so the settled residue
* droops along a straight line through the held phase. The deck reads that line at 20 ns after
* phi2 rises and 1 ns before the release edge begins, and stops if the residue halfway between
* lies off it by more than bend_max, because the residue is then still settling. The final value
* is read at the 50 % point of the load's phi1e fall that ends the held phase, because that edge
* pulls the residue too, and is moved back along the line to the sampling instant of the cycle.
* The held runs take the cycling run's step limit, so that all three runs are integrated alike.
let bend_max = 0.05m
set bend_max = "$&bend_max"
alterparam tfreeze = $freeze3
alterparam trelease = $release3
reset
tran 20p $tend3 0 0.1n
let vres = v(resp) - v(resn)
let t_a = $t_rise3 + 20n
let t_b = $release3 - 1n
let t_m = (t_a + t_b)/2
meas tran v_a find vres at=$&t_a > /dev/null
meas tran v_b find vres at=$&t_b > /dev/null
meas tran v_m find vres at=$&t_m > /dev/null
meas tran t_final3 when v(phi2e)=$half fall=last > /dev/null
meas tran v_end find vres at=$&t_final3 > /dev/null
let slope = (v_b - v_a)/(t_b - t_a)
let bend_rise = abs(v_m - (v_a + v_b)/2)
if bend_rise gt $bend_max
    echo "error: rising residue still settling in the held phase: $&bend_rise V off the line"
    quit 1
end
let f_rise = v_end - slope*(t_final3 - $t_edge3)
let droop_rise = -1e-6*slope*f_rise/abs(f_rise)
set f_rise = "$&f_rise"
set droop_rise = "$&droop_rise"
set bend_rise = "$&bend_rise"
alterparam tfreeze = $freeze4
alterparam trelease = $release4
reset
tran 20p $tend4 0 0.1n
let vres = v(resp) - v(resn)
let t_a = $t_rise4 + 20n
let t_b = $release4 - 1n
let t_m = (t_a + t_b)/2
meas tran v_a find vres at=$&t_a > /dev/null
meas tran v_b find vres at=$&t_b > /dev/null
meas tran v_m find vres at=$&t_m > /dev/null
meas tran t_final4 when v(phi2e)=$half fall=last > /dev/null
meas tran v_end find vres at=$&t_final4 > /dev/null
let slope = (v_b - v_a)/(t_b - t_a)
let bend_fall = abs(v_m - (v_a + v_b)/2)
if bend_fall gt $bend_max
    echo "error: falling residue still settling in the held phase: $&bend_fall V off the line"
    quit 1
end
let f_fall = v_end - slope*(t_final4 - $t_edge4)
let droop_fall = -1e-6*slope*f_fall/abs(f_fall)
set f_fall = "$&f_fall"
set droop_fall = "$&droop_fall"
set bend_fall = "$&bend_fall"

* error at the sampling edge as a share of the final residue
let error_rise_pct = 100*abs($v_rise - $f_rise)/abs($f_rise)
let error_fall_pct = 100*abs($v_fall - $f_fall)/abs($f_fall)
let error_pct = max(error_rise_pct, error_fall_pct)
echo "error_pct = $&error_pct"
echo "error_rise_pct = $&error_rise_pct"
echo "error_fall_pct = $&error_fall_pct"
echo "final_rise_v = $f_rise"
echo "final_fall_v = $f_fall"
echo "sample_ns = $sample_ns"
echo "droop_rise_mv_ns = $droop_rise"
echo "droop_fall_mv_ns = $droop_fall"
let bend_mv = 1e3*max($bend_rise, $bend_fall)
echo "bend_mv = $&bend_mv"

* CPU time of this ngspice process
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = p if 'ngspice' in s[1] else int(s[3]); s = open('/proc/%d/stat' % p).read().split(); print('cpu_s', chr(61), round((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
