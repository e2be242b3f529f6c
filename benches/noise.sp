Sampled noise of the stage, both phases, referred to the input
.include $ROOT/benches/stage_clocks.spice
.options reltol=1e-4

* bands (Hz), points a decade, and the gain that refers phase 2 to the input
.param fphase1=1e6 flow=1 fknee=1e3 fhigh=1e11 points=10
.param gain=1.80 rtie=1e6
.param rsample=500 csample=1p
.csparam fphase1={fphase1}
.csparam flow={flow}
.csparam fknee={fknee}
.csparam fhigh={fhigh}
.csparam fabove={10*fhigh}
.csparam points={points}
.csparam gain={gain}
.csparam vsupply={vdd}
.csparam vcommon={vcm}

Vss vss 0 0
Xclk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb stage_clocks

* inputs at vcm, the AC on vinp only for the noise command
Vinp vinp 0 dc {vcm} ac 1
Vinn vinn 0 dc {vcm}

* device under test, its vb current sensed
Xsup vdd vrefp vrefn vcm vb_supply stage_supply
Vsense vb_supply vb 0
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

* Floating nodes get noiseless ties to their levels at vin = 0 and code 01, so that the operating
* point exists. They are 1 Mohm and not larger, because the MOSCAP gates leak about 0.5 nA each and
* a 10 Mohm tie moves x4 by 5 mV. Ties of 0.1 and 10 Mohm move the figure by 0.1 and 0.6 %.
Rtie_x4 xdut.x4 vcm {rtie} noisy=0
Rtie_y4 xdut.y4 vcm {rtie} noisy=0
Rtie_x xdut.x2 vb {rtie} noisy=0
Rtie_y xdut.y2 vb {rtie} noisy=0
Rtie_load_x4 xload.x4 vcm_load {rtie} noisy=0
Rtie_load_y4 xload.y4 vcm_load {rtie} noisy=0
Rtie_load_x xload.x2 vb_load {rtie} noisy=0
Rtie_load_y xload.y2 vb_load {rtie} noisy=0
Rtie_resn resn vcm {rtie} noisy=0
Rtie_resp resp vcm {rtie} noisy=0
Rtie_load_resn resn_load vcm_load {rtie} noisy=0
Rtie_load_resp resp_load vcm_load {rtie} noisy=0

* Each buffer's battery floats in phi2 on the charge that phi1 left, bias_p - vrep, so its tie
* follows v1 by that voltage. Left free, the battery settles elsewhere and the output stage runs at
* a third of its current.
Ebattery_n battery_n xdut.xbuf_n.v1 xdut.xbuf_n.bias_p xdut.xbuf_n.vrep 1
Rtie_battery_n xdut.xbuf_n.g6 battery_n {rtie} noisy=0
Ebattery_p battery_p xdut.xbuf_p.v1 xdut.xbuf_p.bias_p xdut.xbuf_p.vrep 1
Rtie_battery_p xdut.xbuf_p.g6 battery_p {rtie} noisy=0
Ebattery_load_n battery_load_n xload.xbuf_n.v1 xload.xbuf_n.bias_p xload.xbuf_n.vrep 1
Rtie_battery_load_n xload.xbuf_n.g6 battery_load_n {rtie} noisy=0
Ebattery_load_p battery_load_p xload.xbuf_p.v1 xload.xbuf_p.bias_p xload.xbuf_p.vrep 1
Rtie_battery_load_p xload.xbuf_p.g6 battery_load_p {rtie} noisy=0

* Phase 1 is read as charge, the vb current integrated on 1 pF, because the vb switches freeze the
* charge of x2, x3, y2 and y3. The terminal voltage of a MOSCAP also carries its own channel noise
* across its overlap capacitance, a shelf above 1 GHz that no switch samples.
Fcharge 0 charge Vsense 1
Ccharge charge 0 1p
Rcharge charge 0 1e8 noisy=0

* Phase 2 is read through a noiseless copy of the next stage's sampling loop, so that the load's own
* switch and MOSCAP noise, which reaches resp and resn above the buffer's bandwidth, stays out. Its
* R and C come from the phase 1 admittance, because the load is the same netlist at the same bias.
Esample sample_in 0 resp resn 1
Rsample sample_in sample {rsample} noisy=0
Csample sample 0 {csample}

* Code 01 at both stages. The DUT's comparators and set-reset latches are set too, because with
* the bias cell in the bench the phase 2 operating point at ff_cold found both comparator
* outputs high and code 11 from d1 and d0 alone.
.nodeset v(d1)=0 v(d0)={vdd} v(d1_load)=0 v(d0_load)={vdd}
.nodeset v(xdut.xadc.up_hi)=0 v(xdut.xadc.dn_hi)={vdd} v(xdut.xadc.up_lo)={vdd} v(xdut.xadc.dn_lo)=0
.nodeset v(xdut.xadc.q_hi)=0 v(xdut.xadc.qb_hi)={vdd} v(xdut.xadc.q_lo)={vdd} v(xdut.xadc.qb_lo)=0

.control
set noaskquit

* Phase 1: the clocks at time 0 hold the stage in phi1 and the load in phi2.
op
let leak = abs(i(vsense))
set leak = "$&leak"

* C from the vb admittance at 1 MHz (vinp reaches C1 and C4), and the loops' mean time constant
* from its phase at 10 MHz
ac lin 1 1e6 1e6
let c = abs(i(vsense)/v(vinp))/(2*2*pi*frequency)
set c = "$&c"
ac lin 1 10e6 10e6
let inverse = 2*$c*j(2*pi*frequency)*v(vinp)/i(vsense)
let tau = imag(inverse)/(real(inverse)*2*pi*frequency)
let r = tau/$c
set tau = "$&tau"
set r = "$&r"

* sampled charge of the four loops, and the decade above the band
noise v(charge) vinp dec $&points $&fphase1 $&fhigh
let total = onoise_total
set phase1_main = "$&total"
noise v(charge) vinp dec $&points $&fhigh $&fabove
let total = onoise_total
set phase1_ext = "$&total"

* Phase 2: every clock frozen at its phi2 level, the load in phi1, the sampling loop from phase 1
alterparam tfreeze = 0
alterparam csample = $c
alterparam rsample = $r
reset
op
let x4_mv = 1000*(v(xdut.x4) - vcommon)
let y4_mv = 1000*(v(xdut.y4) - vcommon)
let resp_v = v(resp)
let resn_v = v(resn)
let code = 2*(v(d1) gt vsupply/2) + (v(d0) gt vsupply/2)
set x4_mv = "$&x4_mv"
set y4_mv = "$&y4_mv"
set resp_v = "$&resp_v"
set resn_v = "$&resn_v"
set code = "$&code"

* output through the sampling loop: below the knee, the band, and the decade above it
noise v(sample) vinp dec $&points $&flow $&fknee
let total = onoise_total
set phase2_low = "$&total"
noise v(sample) vinp dec $&points $&fknee $&fhigh
let total = onoise_total
set phase2_main = "$&total"
noise v(sample) vinp dec $&points $&fhigh $&fabove
let total = onoise_total
set phase2_ext = "$&total"

* Combine as eq. 4.27. The sampled charge enters exactly as the input does, so each capacitor's
* variance (q/C)^2 counts a quarter at the differential input whatever the gain. The four
* capacitors hold the same voltage at vin = 0, so one C serves all of them. Phase 2 is divided by
* the row's least residue gain, so that the figure holds at any gain that the residue row passes.
let scale = 1p/$c
let phase1_var = ($phase1_main*scale)^2/4
let phase2_out_var = $phase2_low^2 + $phase2_main^2
let phase2_var = phase2_out_var/gain^2
let vrms_uv = 1e6*sqrt(phase1_var + phase2_var)
let vrms_1khz_uv = 1e6*sqrt(phase1_var + $phase2_main^2/gain^2)
let phase1_uv = 1e6*sqrt(phase1_var)
let phase2_uv = 1e6*sqrt(phase2_var)
let phase2_out_uv = 1e6*sqrt(phase2_out_var)
let phase1_ext_pct = 100*($phase1_ext/$phase1_main)^2
let phase2_ext_pct = 100*$phase2_ext^2/phase2_out_var
let c_ff = 1e15*$c
let tau_ps = 1e12*$tau

* Bound on the shot noise of the gate leakage that the vb current carries through the plates
* (it moves no net charge): 2qI/(2 pi f)^2 from fphase1 up, as a share of phase 1.
let leak_pct = 100*(2*1.602e-19*$leak/(4*pi^2*fphase1))*(scale/1p)^2/4/phase1_var

* The figure stands only on the intended operating point: code 01, x4 and y4 within 10 mV of vcm.
if $code eq 1 and abs($x4_mv) lt 10 and abs($y4_mv) lt 10
  echo "vrms_uv = $&vrms_uv"
else
  echo "noise: phase 2 operating point is off: code $code, x4 $x4_mv mV, y4 $y4_mv mV"
end
echo "phase1_uv = $&phase1_uv"
echo "phase2_uv = $&phase2_uv"
echo "phase2_out_uv = $&phase2_out_uv"
echo "vrms_1khz_uv = $&vrms_1khz_uv"
echo "phase1_ext_pct = $&phase1_ext_pct"
echo "phase2_ext_pct = $&phase2_ext_pct"
echo "leak_pct = $&leak_pct"
echo "c_ff = $&c_ff"
echo "tau_ps = $&tau_ps"
echo "x4_mv = $x4_mv"
echo "y4_mv = $y4_mv"
echo "resp_v = $resp_v"
echo "resn_v = $resn_v"

* CPU time of this ngspice process
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = p if 'ngspice' in s[1] else int(s[3]); s = open('/proc/%d/stat' % p).read().split(); print('cpu_s', chr(61), round((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
