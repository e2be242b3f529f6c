Device row junction study: a buffer series switch and its input-side switches

* voltage plan: the output near mid-supply, x4 at the input common mode, switches open
.param vout=0.60 vx4=0.30

* row_n_sw: AC on the output, then on sw_n's own source side, current taken into the ring
Vout out 0 dc {vout} ac 1
Ven en 0 dc 0
Vdn5 dn5 0 dc {vout}
Vdp6 dp6 0 dc {vout}
Vbo bo 0 dc 0
Xout out en dn5 dp6 bo row_n_sw
Vout2 out2 0 dc {vout}
Vdn52 dn52 0 dc {vout} ac 1
Vdp62 dp62 0 dc {vout}
Vbs bs 0 dc 0
Xsrc out2 en dn52 dp62 bs row_n_sw

* row_n_in: AC on inp (x4), current taken into the ring
Vfb fb 0 dc {vx4}
Vinn inn 0 dc {vout}
Veq eq 0 dc 0
Vinp inp 0 dc {vx4} ac 1
Vcs cs 0 dc {vx4}
Vbi bi 0 dc 0
Xin fb en inn eq inp cs bi row_n_in

.control
let f = 1e6
let k = 1e15/(2*pi*f)
ac lin 1 $&f $&f
let cout = abs(imag(i(Vbo)))*k
let csrc = abs(imag(i(Vbs)))*k
let cinp = abs(imag(i(Vbi)))*k
echo "out_ff = $&cout"
echo "dn5_ff = $&csrc"
echo "inp_ff = $&cinp"

* CPU time of this ngspice process
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = p if 'ngspice' in s[1] else int(s[3]); s = open('/proc/%d/stat' % p).read().split(); print('cpu_s', chr(61), round((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
