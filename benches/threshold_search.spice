* Sub-ADC trip search of the threshold benches
* Gear integration, because the trapezoidal rule stopped some runs on a time step too small.
* reltol = 1e-4, because at 1e-3 a mismatch sample's trip moved by up to 10 mV against a run at
* 1e-5 with steps of 0.02 ns.
.options reltol=1e-4 method=gear

* Each comparator is tested every other cycle, upper one first, after nwarm cycles at vin = 0.
* Its next input is the last one moved by h0/2^k away from the decision, so after nsteps
* decisions the trip lies within h0/2^(nsteps-1) of the last input.
.param nwarm=2 nsteps=8 h0=51.2m
.param ideal={(vrefp - vrefn)/4}
.csparam vsupply={vdd}
.csparam per={per}
.csparam tph={tph}
.csparam tgap={tgap}
.csparam tr={tr}
.csparam nwarm={nwarm}
.csparam nsteps={nsteps}
.csparam h0={h0}
.csparam ideal={ideal}
.csparam tend={(nwarm + 2*nsteps)*per}

Vss vss 0 0
Xclk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb stage_clocks

* search registers, master and slave, cleared until the first test cycle
.model sample sw(vt=0.5 vh=0.1 ron=50 roff=1e14)
Vclear clear 0 pwl(0 1 {nwarm*per - 1n} 1 {nwarm*per - 1n + 50p} 0)
Btest test 0 v = floor(time/{per}) >= {nwarm} && floor(time/{per}) < {nwarm + 2*nsteps} ? 1 : 0
Bupper upper 0 v = floor(time/{per}) - {nwarm} - 2*floor((floor(time/{per}) - {nwarm})/2) < 0.5 ? 1 : 0
Bstep step 0 v = {h0}*pow(0.5, floor(max(0, floor(time/{per}) - {nwarm})/2))

* Strobes in phi2: the master takes the next value, then the slave takes a copy of the master.
* Pulse sources, so that the time steps meet their edges, and a switch time constant of 50 ps.
Vstrobe_m pulse_m 0 pulse(0 1 {tph + tgap + 1n} 50p 50p 3n {per})
Vstrobe_s pulse_s 0 pulse(0 1 {tph + tgap + 5n} 50p 50p 3n {per})
Bstrobe_m strobe_m 0 v = v(test)*v(pulse_m)
Bstrobe_s strobe_s 0 v = v(test)*v(pulse_s)

* Decisions: above the upper trip is d1, above the lower trip is d1 or d0. The step in a
* decision would stop the solver while d1 or d0 crosses the middle, so each is a tanh 10 mV
* wide, which is exactly 0 or 1 once the latch has settled.
Babove_hi above_hi 0 v = 0.5 + 0.5*tanh((v(d1) - {vdd/2})/10m)
Babove_lo above_lo 0 v = 0.5 + 0.5*tanh((v(d1) + v(d0) - {vdd/2})/10m)
Bnext_hi next_hi 0 v = v(slave_hi) + (1 - 2*v(above_hi))*v(step)
Bnext_lo next_lo 0 v = v(slave_lo) + (1 - 2*v(above_lo))*v(step)

Bload_m_hi load_m_hi 0 v = v(strobe_m)*v(upper)
Bload_s_hi load_s_hi 0 v = v(strobe_s)*v(upper)
Bload_m_lo load_m_lo 0 v = v(strobe_m)*(1 - v(upper))
Bload_s_lo load_s_lo 0 v = v(strobe_s)*(1 - v(upper))

Smaster_hi master_hi next_hi load_m_hi 0 sample
Sclear_m_hi master_hi 0 clear 0 sample
Cmaster_hi master_hi 0 1p
Bcopy_hi copy_hi 0 v = v(master_hi)
Sslave_hi slave_hi copy_hi load_s_hi 0 sample
Sclear_s_hi slave_hi 0 clear 0 sample
Cslave_hi slave_hi 0 1p
Smaster_lo master_lo next_lo load_m_lo 0 sample
Sclear_m_lo master_lo 0 clear 0 sample
Cmaster_lo master_lo 0 1p
Bcopy_lo copy_lo 0 v = v(master_lo)
Sslave_lo slave_lo copy_lo load_s_lo 0 sample
Sclear_s_lo slave_lo 0 clear 0 sample
Cslave_lo slave_lo 0 1p

* input: the register of the comparator under test, through 20 ps so that it has no step
Btarget target 0 v = v(test) < 0.5 ? 0 : v(upper) > 0.5 ? {ideal} + v(slave_hi) : {-ideal} + v(slave_lo)
Rramp target vin 1k
Cramp vin 0 20f
Bvinp vinp 0 v = {vcm} + 0.5*v(vin)
Bvinn vinn 0 v = {vcm} - 0.5*v(vin)

.control
set noaskquit
* Steps of 0.2 ns at most, because with 0.5 ns one mismatch sample stopped on a time step too
* small at d1 while a comparator decided.
tran 50p $&tend 0 0.2n

* input as phi1 falls and the decision in phi2, every test cycle
echo "# ideal_v = $&ideal" > threshold.dat
echo "# step_v = $&h0" >> threshold.dat
echo "# steps = $&nsteps" >> threshold.dat
echo "# cycle, comparator (1 upper, 0 lower), vin (V), d1 and d0 (vdd)" >> threshold.dat
let k = nwarm
while k < nwarm + 2*nsteps
    let t_in = k*per + tph
    let t_out = k*per + tph + tgap + 3n
    meas tran m_vin find v(vin) at=$&t_in > /dev/null
    meas tran m_d1 find v(d1) at=$&t_out > /dev/null
    meas tran m_d0 find v(d0) at=$&t_out > /dev/null
    let m_d1 = m_d1/vsupply
    let m_d0 = m_d0/vsupply
    let upper = 1 - (k - nwarm) + 2*floor((k - nwarm)/2)
    echo "$&k $&upper $&m_vin $&m_d1 $&m_d0" >> threshold.dat
    let k = k + 1
end

* CPU time of this ngspice process
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = p if 'ngspice' in s[1] else int(s[3]); s = open('/proc/%d/stat' % p).read().split(); print('cpu_s', chr(61), round((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
