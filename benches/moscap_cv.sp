MOSCAP C(V) study of the sampling capacitor arrays

* voltage plan: each capacitor has its gate on the input side and its well on x, held at vb
.param vcm=0.30 vb=0.90 vwell_min=0.70 fac=100k

* well size as drawn, from checks/well_junction.py on each GDS
.param a6=123.585e-12 p6=44.92e-6 a9=191.403e-12 p9=55.5e-6 a12=226.936e-12 p12=60.26e-6
.param adn=187.431e-12 pdn=55.86e-6

* moscap_p_6: AC on the gate, then AC on the well
Vg6 g6 0 dc {vcm} ac 1
Vw6 w6 0 dc {vb}
X6 g6 w6 0 moscap_p_6
Vh6 h6 0 dc {vcm}
Vx6 x6 0 dc {vb} ac 1
XW6 h6 x6 0 moscap_p_6

* moscap_p_9
Vg9 g9 0 dc {vcm} ac 1
Vw9 w9 0 dc {vb}
X9 g9 w9 0 moscap_p_9
Vh9 h9 0 dc {vcm}
Vx9 x9 0 dc {vb} ac 1
XW9 h9 x9 0 moscap_p_9

* moscap_p_12
Vg12 g12 0 dc {vcm} ac 1
Vw12 w12 0 dc {vb}
X12 g12 w12 0 moscap_p_12
Vh12 h12 0 dc {vcm}
Vx12 x12 0 dc {vb} ac 1
XW12 h12 x12 0 moscap_p_12

* moscap_p_dense
Vgdn gdn 0 dc {vcm} ac 1
Vwdn wdn 0 dc {vb}
Xdn gdn wdn 0 moscap_p_dense
Vhdn hdn 0 dc {vcm}
Vxdn xdn 0 dc {vb} ac 1
XWdn hdn xdn 0 moscap_p_dense

* kit n-well diode of each drawn well at the lowest well voltage
Vd6 d6 0 dc {vwell_min} ac 1
XD6 d6 0 ddnwpsub ab={a6} pb={p6}
Vd9 d9 0 dc {vwell_min} ac 1
XD9 d9 0 ddnwpsub ab={a9} pb={p9}
Vd12 d12 0 dc {vwell_min} ac 1
XD12 d12 0 ddnwpsub ab={a12} pb={p12}
Vddn ddn 0 dc {vwell_min} ac 1
XDdn ddn 0 ddnwpsub ab={adn} pb={pdn}

* buffer's Miller capacitor and battery near zero bias, well at vcm
Vgm gm 0 dc {vcm} ac 1
Vwm wm 0 dc {vcm}
XM gm wm 0 moscap_p_12
Vgb gb 0 dc {vcm} ac 1
Vwb wb 0 dc {vcm}
XB gb wb 0 moscap_p_6

.control
let f = 100e3
let k = 1e15/(2*pi*f)

* C(V) table, gate voltage against the well
echo "vin_v  vgw_v  c6_fF  c9_fF  c12_fF  cd_fF"
let vin = 0.30 - 0.60
while vin < 0.30 + 0.41
  alter Vg6 dc = vin
  alter Vg9 dc = vin
  alter Vg12 dc = vin
  alter Vgdn dc = vin
  ac lin 1 $&f $&f
  let c6 = abs(imag(i(Vg6)))*k
  let c9 = abs(imag(i(Vg9)))*k
  let c12 = abs(imag(i(Vg12)))*k
  let cdn = abs(imag(i(Vgdn)))*k
  let vgw = vin - 0.90
  echo "$&vin $&vgw $&c6 $&c9 $&c12 $&cdn"
  destroy
  let vin = vin + 0.05
end

* plan points: input at vcm - 0.2, vcm and vcm + 0.2
set unit = _ff
let n = 0
foreach point lo mid hi
  let vin = 0.30 - 0.20 + 0.20*n
  alter Vg6 dc = vin
  alter Vg9 dc = vin
  alter Vg12 dc = vin
  alter Vgdn dc = vin
  alter Vh6 dc = vin
  alter Vh9 dc = vin
  alter Vh12 dc = vin
  alter Vhdn dc = vin
  ac lin 1 $&f $&f
  let c6 = abs(imag(i(Vg6)))*k
  let c9 = abs(imag(i(Vg9)))*k
  let c12 = abs(imag(i(Vg12)))*k
  let cdn = abs(imag(i(Vgdn)))*k
  let x6 = abs(imag(i(Vx6)))*k
  let x9 = abs(imag(i(Vx9)))*k
  let x12 = abs(imag(i(Vx12)))*k
  let xdn = abs(imag(i(Vxdn)))*k
  echo "c6_$point$unit = $&c6"
  echo "c9_$point$unit = $&c9"
  echo "c12_$point$unit = $&c12"
  echo "cd_$point$unit = $&cdn"

  * well plate to substrate, and the kit diode, at vcm
  * the well's own source minus what its gate source returns
  if n eq 1
    let well6 = x6 - abs(imag(i(Vh6)))*k
    let well9 = x9 - abs(imag(i(Vh9)))*k
    let well12 = x12 - abs(imag(i(Vh12)))*k
    let welldn = xdn - abs(imag(i(Vhdn)))*k
    let d6 = abs(imag(i(Vd6)))*k
    let d9 = abs(imag(i(Vd9)))*k
    let d12 = abs(imag(i(Vd12)))*k
    let ddn = abs(imag(i(Vddn)))*k
    echo "well6_ff = $&well6"
    echo "well9_ff = $&well9"
    echo "well12_ff = $&well12"
    echo "welld_ff = $&welldn"
    echo "diode6_ff = $&d6"
    echo "diode9_ff = $&d9"
    echo "diode12_ff = $&d12"
    echo "dioded_ff = $&ddn"
  end
  destroy
  let n = n + 1
end

* Cc cell at a gate 0.2 V below, at and 0.2 V above its well, battery cell 0.3 V above
let n = 0
foreach point lo mid hi
  alter Vgm dc = 0.30 - 0.20 + 0.20*n
  alter Vgb dc = 0.60
  ac lin 1 $&f $&f
  let cm = abs(imag(i(Vgm)))*k
  echo "c12_dep_$point$unit = $&cm"
  if n eq 0
    let cb = abs(imag(i(Vgb)))*k
    echo "c6_dep_ff = $&cb"
  end
  destroy
  let n = n + 1
end

* CPU time of this ngspice process
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = p if 'ngspice' in s[1] else int(s[3]); s = open('/proc/%d/stat' % p).read().split(); print('cpu_s', chr(61), round((int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK'), 2))"
.endc
.end
