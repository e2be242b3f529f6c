Open-loop DC gain of the stage's residue buffers at their operating points
.include $ROOT/benches/stage_clocks.spice
* A step of delta moves each buffer's error (output minus input) by 30 to 200 uV, so the
* tolerances must resolve a fraction of a uV. At tt, reltol=1e-5 moves a0_db by 0.002 dB and
* delta=5m by 0.03 dB.
.options reltol=1e-4 vntol=1e-7

* The stage runs alone. DC gain does not depend on the capacitive load, and the load stage
* would double the run time.
.param vfs=0.4 vdiff=0 delta=10m dstep=0
.param tstep=60n tramp=1n tsettle=100n
.csparam per={per}
.csparam tph={tph}
.csparam tgap={tgap}
.csparam vfs={vfs}
.csparam delta={delta}
.csparam tstep={tstep}
.csparam tread={tstep + tsettle}

Vss vss 0 0
Xclk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb stage_clocks

* input held at one level for the whole run
Vinp vinp 0 {vcm + vdiff/2}
Vinn vinn 0 {vcm - vdiff/2}

* Vrefp, vrefn and vcm step together by dstep, so x1 and y1 move by dstep whatever the code.
Vdd vdd 0 {vdd}
Vrefp vrefp 0 pwl(0 {vrefp} {tstep} {vrefp} {tstep+tramp} {vrefp+dstep})
Vrefn vrefn 0 pwl(0 {vrefn} {tstep} {vrefn} {tstep+tramp} {vrefn+dstep})
Vcm vcm 0 pwl(0 {vcm} {tstep} {vcm} {tstep+tramp} {vcm+dstep})
Vb vb 0 {vb}

* device under test
Xdut vdd vss vinp vinn vrefp vrefn vcm vb phi1 phi1b phi1e phi1eb phi2 phi2b ibufp ibufn
+ resp resn d1 d0 stage

* bias cell on the stage's supply: taps 1 and 2 into the stage's buffers, 3 and 4 into diode loads
.include $ROOT/benches/tap_load.spice
Xbias vdd vss tap1 tap2 tap3 tap4 bias
Vtap1 ibufp tap1 0
Vtap2 ibufn tap2 0
Vtap3 spare3 tap3 0
Vtap4 spare4 tap4 0
Xspare3 spare3 vdd tap_load
Xspare4 spare4 vdd tap_load
.include $ROOT/benches/bias_check.spice

.control
set noaskquit

* freeze every clock in the middle of the second phi2, each buffer then in unity gain
let tfz = per + tph + tgap + tph/2
alterparam tfreeze = $&tfz

* Each level runs with a step of +delta and one of -delta, and only their difference is used.
* The floating x4 and y4 leak by about 1 mV/us at tt, the same in both runs, so it cancels.
set levels = ( lo mid hi )
set k = 1
set above = ""
set failed = 0
foreach side -1 0 1
    set level = $levels[$k]
    let v = $side*vfs
    alterparam vdiff = $&v
    set steps = ( up down )
    set j = 1
    foreach sign 1 -1
        set step = $steps[$j]
        let d = $sign*delta
        alterparam dstep = $&d
        reset
        tran 50p $&tread 0 2n

        * change of each buffer input and of its error (output minus input) across the step
        let errn = v(resn) - v(xdut.x4)
        let errp = v(resp) - v(xdut.y4)
        meas tran n0 find v(xdut.x4) at=$&tstep > /dev/null
        meas tran n1 find v(xdut.x4) at=$&tread > /dev/null
        meas tran en0 find errn at=$&tstep > /dev/null
        meas tran en1 find errn at=$&tread > /dev/null
        meas tran p0 find v(xdut.y4) at=$&tstep > /dev/null
        meas tran p1 find v(xdut.y4) at=$&tread > /dev/null
        meas tran ep0 find errp at=$&tstep > /dev/null
        meas tran ep1 find errp at=$&tread > /dev/null
        let dn = n1 - n0
        let den = en1 - en0
        let dp = p1 - p0
        let dep = ep1 - ep0
        let outn = n0 + en0
        let outp = p0 + ep0
        set dn_{$step} = "$&dn"
        set den_{$step} = "$&den"
        set dp_{$step} = "$&dp"
        set dep_{$step} = "$&dep"
        set resn_{$level}_v = "$&outn"
        set resp_{$level}_v = "$&outp"
        let next = $j + 1
        set j = "$&next"
    end

    * closed-loop gain g = 1 - (error change)/(input change), A0 = g/(1 - g)
    let dxn = ($dn_up) - ($dn_down)
    let dxp = ($dp_up) - ($dp_down)
    if dxn < delta or dxp < delta
        echo "error: at $level x4 moved $&dxn V and y4 $&dxp V for a step of 2 x $&delta V"
        quit 1
    end
    let loss_n = -(($den_up) - ($den_down))/dxn
    let loss_p = -(($dep_up) - ($dep_down))/dxp
    let gn = 1 - loss_n
    let gp = 1 - loss_p

    * A closed-loop gain of 1 or more gives no A0, so such a level is recorded and fails the run.
    if loss_n <= 0
        set above = "$above x4 at $level (g $&gn, resn $&outn)"
        let failed = $failed + 1
        set failed = "$&failed"
    end
    if loss_p <= 0
        set above = "$above y4 at $level (g $&gp, resp $&outp)"
        let failed = $failed + 1
        set failed = "$&failed"
    end
    let a0n = db(gn/abs(loss_n))
    let a0p = db(gp/abs(loss_p))
    set a0_n_{$level}_db = "$&a0n"
    set a0_p_{$level}_db = "$&a0p"
    let next = $k + 1
    set k = "$&next"
end

if $failed > 0
    echo "error: closed-loop gain of 1 or more at$above"
    quit 1
end

* least gain of each buffer over the levels, and of both
let a0_n_db = min($a0_n_lo_db, min($a0_n_mid_db, $a0_n_hi_db))
let a0_p_db = min($a0_p_lo_db, min($a0_p_mid_db, $a0_p_hi_db))
let a0_db = min(a0_n_db, a0_p_db)
echo "a0_db = $&a0_db"
echo "a0_p_db = $&a0_p_db"
echo "a0_n_db = $&a0_n_db"
echo "a0_p_lo_db = $a0_p_lo_db"
echo "a0_p_mid_db = $a0_p_mid_db"
echo "a0_p_hi_db = $a0_p_hi_db"
echo "a0_n_lo_db = $a0_n_lo_db"
echo "a0_n_mid_db = $a0_n_mid_db"
echo "a0_n_hi_db = $a0_n_hi_db"
echo "resp_lo_v = $resp_lo_v"
echo "resp_mid_v = $resp_mid_v"
echo "resp_hi_v = $resp_hi_v"
echo "resn_lo_v = $resn_lo_v"
echo "resn_mid_v = $resn_mid_v"
echo "resn_hi_v = $resn_hi_v"

* CPU time of this ngspice process
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = p if 'ngspice' in s[1] else int(s[3]); s = open('/proc/%d/stat' % p).read().split(); print('cpu_s', chr(61), round((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
