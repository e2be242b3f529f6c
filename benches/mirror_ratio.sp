Current ratio of each mirror array cell

* bias: outputs held at the stage's diode voltage, NMOS cascode gates at 0.55 V, PMOS at 0.35 V
.param vout=0.60 vcn=0.55 vcp=0.35

* mirror_taps: 20 uA into the reference of four units
Itaps vdd rt 20u
Vtaps_a at 0 dc {vout}
Vtaps_b bt 0 dc {vout}
Vtaps_c ct 0 dc {vout}
Vtaps_d dt 0 dc {vout}
Vtaps_vc vct 0 dc {vcn}
Xtaps rt at bt ct dt vct 0 0 mirror_taps

* mirror_odd: 10 uA into the reference of two units
Iodd vdd ro 10u
Vodd_a ao 0 dc {vout}
Vodd_b bo 0 dc {vout}
Vodd_vc vco 0 dc {vcn}
Xodd ro ao bo vco 0 0 mirror_odd

* mirror_tail: 20 uA out of the one-unit reference, outputs to the stage's tail voltage
Itail rl 0 20u
Vtail_a al 0 dc {vout}
Xtail rl al vdd vdd mirror_tail

* mirror_p_casc: 10 uA out of the reference of two units
Ipc rp 0 10u
Vpc_a ap 0 dc {vout}
Vpc_b bp 0 dc {vout}
Vpc_vc vcp 0 dc {vcp}
Xpc rp ap bp vcp vdd vdd mirror_p_casc

* mirror_buf: the 25 uA tap out of the two-unit reference, outputs at the tail's voltage
Ibuf rb 0 25u
Vbuf_a ab 0 dc {vout}
Vbuf_b bb 0 dc {vout}
Xbuf rb ab bb vdd vdd mirror_buf

Vdd vdd 0 dc 1.2

.control
op

* ratio of each output to its reference, against the unit counts
let taps_a = -i(Vtaps_a)/20u
let taps_b = -i(Vtaps_b)/20u
let taps_c = -i(Vtaps_c)/20u
let taps_d = -i(Vtaps_d)/20u
let odd_a = -i(Vodd_a)/10u
let odd_b = -i(Vodd_b)/10u
let tail_a = i(Vtail_a)/20u
let pc_a = i(Vpc_a)/10u
let pc_b = i(Vpc_b)/10u
let buf_a = i(Vbuf_a)/25u
let buf_b = i(Vbuf_b)/25u
echo "taps_a_ratio = $&taps_a"
echo "taps_b_ratio = $&taps_b"
echo "taps_c_ratio = $&taps_c"
echo "taps_d_ratio = $&taps_d"
echo "odd_a_ratio = $&odd_a"
echo "odd_b_ratio = $&odd_b"
echo "tail_a_ratio = $&tail_a"
echo "p_casc_a_ratio = $&pc_a"
echo "p_casc_b_ratio = $&pc_b"
echo "buf_a_ratio = $&buf_a"
echo "buf_b_ratio = $&buf_b"

* error against the count ratio, in %
let e1 = 100*(taps_a - 1)
let e2 = 100*(odd_a/1.5 - 1)
let e3 = 100*(tail_a/4 - 1)
let e4 = 100*(pc_a - 1)
echo "taps_a_error_pct = $&e1"
echo "odd_a_error_pct = $&e2"
echo "tail_a_error_pct = $&e3"
let e5 = 100*(buf_a/6 - 1)
let e6 = 100*(buf_b/0.5 - 1)
echo "p_casc_a_error_pct = $&e4"
echo "buf_a_error_pct = $&e5"
echo "buf_b_error_pct = $&e6"

* reference voltages
let v_taps_r = v(rt)
let v_tail_r = v(rl)
echo "taps_r_v = $&v_taps_r"
echo "tail_r_v = $&v_tail_r"

* CPU time of this ngspice process
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = p if 'ngspice' in s[1] else int(s[3]); s = open('/proc/%d/stat' % p).read().split(); print('cpu_s', chr(61), round((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
