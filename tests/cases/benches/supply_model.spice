* Test stages with known supply currents and buffer gains
* The test writes the values of these parameters into its copy of this file.
.param model_idd=500u model_idd_input=0 model_irefp=0 model_irefn=0
.param model_icm_on=0 model_icm_off=0 model_ib_on=0 model_ib_off=0
.param model_mirror_p=0 model_mirror_n=0
.param model_a0_p_lo=100 model_a0_p_mid=100 model_a0_p_hi=100
.param model_a0_n_lo=40 model_a0_n_mid=40 model_a0_n_hi=40
.param model_couple=0.9

* Stage that draws set currents: model_idd + model_idd_input*exp(vinp - vinn) from VDD in phi2
* only, and from each reference a current that is positive when the bench's source delivers it.
* Vcm and vb take their first value in phi2 and their second in the rest of the cycle.
.subckt current_stage VDD VSS vinp vinn vrefp vrefn vcm vb phi1 phi1b phi1e phi1eb phi2 phi2b
+ ibufp ibufn resp resn d1 d0
Bdd VDD VSS i = ({model_idd} + {model_idd_input}*exp(v(vinp) - v(vinn)))*v(phi2)/{vdd}
Irefp vrefp VSS {model_irefp}
Irefn vrefn VSS {model_irefn}
Bcm vcm VSS i = {model_icm_on}*v(phi2)/{vdd} + {model_icm_off}*(1 - v(phi2)/{vdd})
Bb vb VSS i = {model_ib_on}*v(phi2)/{vdd} + {model_ib_off}*(1 - v(phi2)/{vdd})

* Tap diodes on VSS, so that the tap currents stay out of VDD. In phi2 the buffers draw
* model_mirror_p times the tap at ibufp and model_mirror_n times the one at ibufn from VDD.
Vdiode_p ibufp VSS 0.7
Vdiode_n ibufn VSS 0.7
Btails VDD VSS i = -({model_mirror_p}*i(Vdiode_p) + {model_mirror_n}*i(Vdiode_n))*v(phi2)/{vdd}

* outputs at vcm, code 0
Bresp resp VSS v = v(vcm)
Bresn resn VSS v = v(vcm)
Bd1 d1 VSS v = 0
Bd0 d0 VSS v = {vdd}
.ends

* Stage whose two buffers have set gains at each input level. The charge pump is reduced to
* x4 = vinn + couple*(x1 - vinp) and y4 = vinp + couple*(y1 - vinn) on the inputs held at the
* end of phi1, and each buffer gives A/(1 + A) of its input, A taken at the held level.
.subckt gain_stage VDD VSS vinp vinn vrefp vrefn vcm vb phi1 phi1b phi1e phi1eb phi2 phi2b
+ ibufp ibufn resp resn d1 d0
* track in phi1 and hold after it
Btrack_p hp VSS i = (v(hp) - v(vinp))*v(phi1)/{vdd}
Chold_p hp VSS 1p
Btrack_n hn VSS i = (v(hn) - v(vinn))*v(phi1)/{vdd}
Chold_n hn VSS 1p
Bheld held VSS v = v(hp) - v(hn)

* code and sub-DAC
Bd1 d1 VSS v = v(held) > 0.1 ? {vdd} : 0
Bd0 d0 VSS v = v(held) > -0.1 && v(held) <= 0.1 ? {vdd} : 0
Bx1 x1 VSS v = v(held) > 0.1 ? v(vrefp) : v(held) > -0.1 ? v(vcm) : v(vrefn)
By1 y1 VSS v = v(held) > 0.1 ? v(vrefn) : v(held) > -0.1 ? v(vcm) : v(vrefp)
Bx4 x4 VSS v = v(hn) + {model_couple}*(v(x1) - v(hp))
By4 y4 VSS v = v(hp) + {model_couple}*(v(y1) - v(hn))

* buffer gains by level: lo below -0.2 V, hi above +0.2 V
Ba0_p a0_p VSS v = v(held) < -0.2 ? {model_a0_p_lo} : v(held) > 0.2 ? {model_a0_p_hi}
+ : {model_a0_p_mid}
Ba0_n a0_n VSS v = v(held) < -0.2 ? {model_a0_n_lo} : v(held) > 0.2 ? {model_a0_n_hi}
+ : {model_a0_n_mid}
Bresp resp VSS v = v(a0_p)/(1 + v(a0_p))*v(y4)
Bresn resn VSS v = v(a0_n)/(1 + v(a0_n))*v(x4)

* tap diodes on VSS
Vdiode_p ibufp VSS 0.7
Vdiode_n ibufn VSS 0.7
.ends
