Constant-gm loop against its hand figure
Vdd vdd 0 {vdd}
Xdut vdd 0 itap1 itap2 itap3 itap4 bias
.include $ROOT/benches/bias_load.spice

* replicas of XP1, of R and of one tap's lower devices, each on its own current
Vrp vrp 0 {vdd}
Xp1 p1 p1 vrp vrp sg13_lv_pmos w=25.55u l=2u ng=7 m=1
Ip1 p1 0 25u
Xr vrp rbot rt1 rt2 rt3 0 ladder_cgm
Ir rbot 0 25u
Xn1 n1 n1 0 0 sg13_lv_nmos w=4u l=3u ng=2 m=4
In1 vrp n1 25u

.control
* loop current from the drop across R, with R from its replica at the same current
op
let drop = v(vdd) - v(xdut.sp)
let r0 = (v(vrp) - v(rbot))/25e-6
let iref0 = drop/r0
let tap0 = -i(Vtap1)
set iref = "$&iref0"
set tap = "$&tap0"
set drop = "$&drop"
alter Ir dc = $iref
op
let r1 = (v(vrp) - v(rbot))/$iref
let iref1 = $drop/r1
set r = "$&r1"
set iref = "$&iref1"

* gm of XP1 and of a tap column at the loop current, by +-1 %
alter Ip1 dc = 0.99*$iref
alter In1 dc = 0.99*$tap
op
let vp = v(vrp) - v(p1)
let vn = v(n1)
set vp_lo = "$&vp"
set vn_lo = "$&vn"
alter Ip1 dc = 1.01*$iref
alter In1 dc = 1.01*$tap
op
let gm = 0.02*$iref/(v(vrp) - v(p1) - $vp_lo)
let gm_tap = 0.02*$tap/(v(n1) - $vn_lo)
set gm = "$&gm"
set gm_tap = "$&gm_tap"

* square-law beta of XP1 from 0.8 and 1.2 times the loop current
alter Ip1 dc = 0.8*$iref
op
let vp = v(vrp) - v(p1)
set v_lo = "$&vp"
alter Ip1 dc = 1.2*$iref
op
let beta = 2*(sqrt(1.2*$iref) - sqrt(0.8*$iref))^2/(v(vrp) - v(p1) - $v_lo)^2

* hand figures for K = 4: gm R = 2 (1 - 1/sqrt(K)) = 1, I = 2 (1 - 1/sqrt(K))^2 / (beta R^2)
let k = 4
let r_ohm = $r
let gm_r = $gm*$r
let gm_r_hand = 2*(1 - 1/sqrt(k))
let iref_hand = 2*(1 - 1/sqrt(k))^2/(beta*$r^2)
let iref_ua = 1e6*$iref
let iref_hand_ua = 1e6*iref_hand
let iref_error_pct = 100*($iref - iref_hand)/iref_hand
let tap_ua = 1e6*$tap
let beta_ua_v2 = 1e6*beta
let gm_id_tap = $gm_tap/$tap
echo "r_ohm = $&r_ohm"
echo "gm_r = $&gm_r"
echo "gm_r_hand = $&gm_r_hand"
echo "beta_ua_v2 = $&beta_ua_v2"
echo "iref_ua = $&iref_ua"
echo "iref_hand_ua = $&iref_hand_ua"
echo "iref_error_pct = $&iref_error_pct"
echo "tap_ua = $&tap_ua"
echo "gm_id_tap = $&gm_id_tap"

* CPU time of this ngspice process
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = p if 'ngspice' in s[1] else int(s[3]); s = open('/proc/%d/stat' % p).read().split(); print('cpu_s', chr(61), round((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
