Residue buffer open-loop gain with the loop broken
.include $ROOT/blocks/stage/buffer.spice
.param vcm=0.30 itail=80u
.csparam vcm={vcm}

* closed-loop copy sets the output level
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Venb enb 0 0
Vin in 0 dc {vcm}
Ibias1 ibuf1 0 {itail/4}
Xclosed vdd vss in closed closed ibuf1 en enb buffer

* open-loop copy: the inverting input is a source trimmed to that level
Vinp inp 0 dc {vcm} ac 1
Vinn inn 0 dc {vcm}
Ibias2 ibuf2 0 {itail/4}
Xopen vdd vss inp inn open ibuf2 en enb buffer

.control
op
let level = v(closed)
set level = "$&level"

* find the inverting input that gives the closed-loop output level
dc Vinn 0.25 0.35 0.05m
meas dc vinn when v(open)=$level > /dev/null
set vinn = "$&vinn"
alter Vinn dc = $vinn

* gain from the non-inverting input at 10 kHz
ac lin 1 10k 10k
let a0_open_db = db(abs(v(open)))
let offset_mv = ($vinn - vcm)*1e3
echo "a0_open_db = $&a0_open_db"
echo "offset_mv = $&offset_mv"

* CPU time of this ngspice process
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = p if 'ngspice' in s[1] else int(s[3]); s = open('/proc/%d/stat' % p).read().split(); print('cpu_s', chr(61), round((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
