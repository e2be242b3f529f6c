Residue of the stage over the full scale
.include $ROOT/benches/stage_clocks.spice
* Gear integration, because the trapezoidal rule stopped one sweep on a time step too small at x2
* as phi1 fell.
.options reltol=1e-3 method=gear

* staircase: npts levels from -vfs to +vfs, one a cycle after nwarm cycles at the first level
.param vfs=0.4 npts=41 nwarm=2
.param dv={2*vfs/(npts-1)}
.csparam vsupply={vdd}
.csparam per={per}
.csparam tph={tph}
.csparam tgap={tgap}
.csparam tearly={tearly}
.csparam tr={tr}
.csparam npts={npts}
.csparam nwarm={nwarm}
.csparam tend={(nwarm+npts)*per}

Vss vss 0 0
Xclk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb stage_clocks

* input: each level set at the start of its cycle, 100 ps ramp
Bvin vin 0 v = {-vfs} + {dv}*max(0, min({npts-1}, floor(time/{per}) - 1 - {nwarm}
+ + min(1, (time - {per}*floor(time/{per}))/{tr})))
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
tran 50p $&tend 0 0.5n
let vres = v(resp) - v(resn)

* residue, input and code at the load's phi1e falling edge of every point
let tsample = tph + tgap + tph - tearly + tr/2
echo "# vin and vres (V), d1 and d0 (vdd) at the sampling edge" > residue.dat
let k = 0
while k < npts
    let ts = (nwarm + k)*per + tsample
    meas tran m_vin find v(vin) at=$&ts > /dev/null
    meas tran m_res find vres at=$&ts > /dev/null
    meas tran m_d1 find v(d1) at=$&ts > /dev/null
    meas tran m_d0 find v(d0) at=$&ts > /dev/null
    let m_d1 = m_d1/vsupply
    let m_d0 = m_d0/vsupply
    echo "$&m_vin $&m_res $&m_d1 $&m_d0" >> residue.dat
    let k = k + 1
end
let sample_ns = (tsample - tph - tgap - tr/2)*1e9
echo "sample_ns = $&sample_ns"

* CPU time of this ngspice process
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = p if 'ngspice' in s[1] else int(s[3]); s = open('/proc/%d/stat' % p).read().split(); print('cpu_s', chr(61), round((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
