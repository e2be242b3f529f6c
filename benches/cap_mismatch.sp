Residue of the stage with C1 and C2 unequal
.include $ROOT/benches/stage_clocks.spice
* Gear integration, as in the residue bench
.options reltol=1e-3 method=gear

* Nine levels, both ends of every segment, each at least 30 mV from the nominal trip points. Each
* level is held for two cycles and read in the second, so that the residue has no step to settle
* and only the static change is left.
.param level0=-0.40 level1=-0.27 level2=-0.13 level3=-0.07 level4=0
.param level5=0.07 level6=0.13 level7=0.27 level8=0.40
.param npts=9 nwarm=2 repeat=2 cextra=110f
.csparam vsupply={vdd}
.csparam per={per}
.csparam tph={tph}
.csparam tgap={tgap}
.csparam tearly={tearly}
.csparam tr={tr}
.csparam npts={npts}
.csparam nwarm={nwarm}
.csparam repeat={repeat}
.csparam cextra={cextra}
.csparam tend={(nwarm+repeat*npts)*per}

Vss vss 0 0
Xclk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb stage_clocks

* input: level k from cycle nwarm + repeat*k, set at the start of the cycle with a 100 ps ramp
Vvin vin 0 pwl(0 {level0} {(nwarm+repeat)*per} {level0} {(nwarm+repeat)*per+tr} {level1}
+ {(nwarm+2*repeat)*per} {level1} {(nwarm+2*repeat)*per+tr} {level2}
+ {(nwarm+3*repeat)*per} {level2} {(nwarm+3*repeat)*per+tr} {level3}
+ {(nwarm+4*repeat)*per} {level3} {(nwarm+4*repeat)*per+tr} {level4}
+ {(nwarm+5*repeat)*per} {level4} {(nwarm+5*repeat)*per+tr} {level5}
+ {(nwarm+6*repeat)*per} {level5} {(nwarm+6*repeat)*per+tr} {level6}
+ {(nwarm+7*repeat)*per} {level6} {(nwarm+7*repeat)*per+tr} {level7}
+ {(nwarm+8*repeat)*per} {level7} {(nwarm+8*repeat)*per+tr} {level8})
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

* The mismatch is an ideal 110 fF, about 10 % of C, beside C2 and C4 in run 2 and beside C1 and C3
* in run 1. It perturbs this study only and is never part of the stage.
.param extra2=0 extra1=0
Cextra_c2 xdut.x4 xdut.x3 {extra2}
Cextra_c4 xdut.y4 xdut.y3 {extra2}
Cextra_c1 xdut.x1 xdut.x2 {extra1}
Cextra_c3 xdut.y1 xdut.y2 {extra1}

.control
set noaskquit
let tsample = tph + tgap + tph - tearly + tr/2
set same = 1

* one sweep a run: residue and code at the load's phi1e falling edge of every level
foreach run 0 2 1
  if $run eq 2
    alterparam extra2 = $&cextra
    alterparam extra1 = 0
    reset
  end
  if $run eq 1
    alterparam extra2 = 0
    alterparam extra1 = $&cextra
    reset
  end
  tran 50p $&tend 0 0.5n
  let vres = v(resp) - v(resn)
  let res = vector(npts)
  let code = vector(npts)
  let level = vector(npts)
  let k = 0
  while k < npts
    let ts = (nwarm + repeat*k + repeat - 1)*per + tsample
    meas tran m_vin find v(vin) at=$&ts > /dev/null
    meas tran m_res find vres at=$&ts > /dev/null
    meas tran m_d1 find v(d1) at=$&ts > /dev/null
    meas tran m_d0 find v(d0) at=$&ts > /dev/null
    let level[k] = m_vin
    let res[k] = m_res
    let code[k] = 2*(m_d1 gt vsupply/2) + (m_d0 gt vsupply/2)
    if $run eq 0
      let this = code[k]
      echo "# level $&m_vin V, residue $&m_res V, code $&this"
    end
    let k = k + 1
  end

  * change against the drawn stage at each level, and the largest
  if $run eq 0
    set drawn = $curplot
  else
    let delta_mv = 1000*(res - {$drawn}.res)
    let drawn_code = {$drawn}.code
    let worst = 0
    let k = 0
    while k < npts
      let this = delta_mv[k]
      let this_level = level[k]
      echo "# C$run larger, level $&this_level V, residue change $&this mV"
      if abs(this) gt worst
        let worst = abs(this)
      end
      if code[k] ne drawn_code[k]
        set same = 0
      end
      let k = k + 1
    end
    set shift_$run = "$&worst"
  end
end

* A conventional flip-around MDAC with Cs/Cf = 1.1 moves its residue by 0.05 Vres.
let flip_around_mv = 1000*0.05*vecmax(abs({$drawn}.res))
let shift_mv = $shift_2
if $shift_1 gt shift_mv
  let shift_mv = $shift_1
end

if $same eq 1
  echo "shift_mv = $&shift_mv"
else
  echo "cap_mismatch: a level changed its code between runs, so no shift is given"
end
echo "shift_c2_mv = $shift_2"
echo "shift_c1_mv = $shift_1"
echo "flip_around_mv = $&flip_around_mv"

* CPU time of this ngspice process
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = p if 'ngspice' in s[1] else int(s[3]); s = open('/proc/%d/stat' % p).read().split(); print('cpu_s', chr(61), round((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
