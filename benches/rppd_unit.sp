Threshold ladder unit resistance at its operating point
.param vrefp=0.50 vrefn=0.10

* ladder across the references, ring on ground
Vp top 0 dc {vrefp}
Vn bot 0 dc {vrefn}
X1 top bot t1 t2 t3 0 ladder_vth

.control
op

* current down the ladder and each unit's resistance
let i = -i(Vp)
let r1 = (v(t1) - v(bot)) / i
let r2 = (v(t2) - v(t1)) / i
let r3 = (v(t3) - v(t2)) / i
let r4 = (v(top) - v(t3)) / i
let r = (v(top) - v(bot)) / i / 4
let ua = i * 1e6
echo "i_ladder_ua = $&ua"
echo "r1_ohm = $&r1"
echo "r2_ohm = $&r2"
echo "r3_ohm = $&r3"
echo "r4_ohm = $&r4"
echo "r_unit_ohm = $&r"

* tap voltages and the mean step between trip points
let mv1 = v(t1) * 1e3
let mv2 = v(t2) * 1e3
let mv3 = v(t3) * 1e3
let step = (v(t3) - v(t1)) / 2 * 1e3
echo "t1_mv = $&mv1"
echo "t2_mv = $&mv2"
echo "t3_mv = $&mv3"
echo "step_mv = $&step"

* CPU time of this ngspice process
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = p if 'ngspice' in s[1] else int(s[3]); s = open('/proc/%d/stat' % p).read().split(); print('cpu_s', chr(61), round((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
