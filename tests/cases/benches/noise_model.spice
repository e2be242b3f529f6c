* Test stage: ideal capacitors, resistor switches and a buffer of known noise
* The test writes the values of these parameters into its copy of this file.
.param model_cx=1p model_cy=1p model_ron=250 model_gon=1k
.param model_cpx_x=0 model_cpx4_x=0 model_cpx_y=0 model_cpx4_y=0
.param model_rnoise=1m model_rband=1k model_cband=1p model_cinject=0 model_step=1 model_trip=0.1

* Buffer: a noiseless follower with a resistor's noise at its input and one pole. The nodes v1,
* bias_p, vrep and g6 stand in for those that the noise bench ties in the real buffer.
.subckt buffer_model inp out
Rnoise noise 0 {model_rnoise}
Bfirst v1 0 v = v(inp) + v(noise)
Rband v1 band {model_rband} noisy=0
Cband band 0 {model_cband}
Eout out 0 band 0 1
Vbias bias_p 0 0.5
Vrep vrep 0 0.3
Cbattery g6 v1 100f
Rbattery g6 v1 1g noisy=0
.ends

* One half: C1 from a1 to a2, C2 from a4 to a3. Each phi1 switch is a noisy resistor in series
* with a noiseless conductance that follows its clock; the phi2 switches are noiseless. When phi2
* rises, cinject couples a step of step*vdd into a4, a known charge.
.subckt half_model a1 a2 a3 a4 in1 in4 vb dac phi1 phi1e phi2 cap=1p cpx=0 cpx4=0 cinject=0 step=1
Rin1 in1 s1 {model_ron}
Bin1 s1 a1 i = (v(s1) - v(a1))*{model_gon}*v(phi1)/{vdd}
Rin4 in4 s4 {model_ron}
Bin4 s4 a4 i = (v(s4) - v(a4))*{model_gon}*v(phi1)/{vdd}
Rvb2 vb s2 {model_ron}
Bvb2 s2 a2 i = (v(s2) - v(a2))*{model_gon}*v(phi1e)/{vdd}
Rvb3 vb s3 {model_ron}
Bvb3 s3 a3 i = (v(s3) - v(a3))*{model_gon}*v(phi1e)/{vdd}
Bshare a2 a3 i = (v(a2) - v(a3))*{model_gon}*v(phi2)/{vdd}
Bdac a1 dac i = (v(a1) - v(dac))*{model_gon}*v(phi2)/{vdd}
C1 a1 a2 {cap}
C2 a4 a3 {cap}
Cpx2 a2 0 {cpx/2}
Cpx3 a3 0 {cpx/2}
Cpx4 a4 0 {cpx4}
Cinject a4 kick {cinject}
Bkick kick 0 v = {step}*v(phi2)
.ends

* The sub-ADC's comparator outputs and latch nodes that the noise bench sets, as nets only
.subckt adc_nets VSS
Rup_hi up_hi VSS 1meg noisy=0
Rdn_hi dn_hi VSS 1meg noisy=0
Rup_lo up_lo VSS 1meg noisy=0
Rdn_lo dn_lo VSS 1meg noisy=0
Rq_hi q_hi VSS 1meg noisy=0
Rqb_hi qb_hi VSS 1meg noisy=0
Rq_lo q_lo VSS 1meg noisy=0
Rqb_lo qb_lo VSS 1meg noisy=0
.ends

.subckt stage_model VDD VSS vinp vinn vrefp vrefn vcm vb phi1 phi1b phi1e phi1eb phi2 phi2b ibufp ibufn
+ resp resn d1 d0
Xadc VSS adc_nets
* sub-ADC: track in phi1, hold after it
Bdiff diff 0 v = v(vinp) - v(vinn)
Btrack held 0 i = (v(held) - v(diff))*v(phi1)/{vdd}
Chold held 0 1p
Rhold held 0 1e12 noisy=0
Bd1 d1 0 v = v(held) > {model_trip} ? {vdd} : 0
Bd0 d0 0 v = v(held) > -0.1 && v(held) <= {model_trip} ? {vdd} : 0

* sub-DAC levels
Bdacp dacp 0 v = v(d1) > {vdd/2} ? v(vrefp) : v(d0) > {vdd/2} ? v(vcm) : v(vrefn)
Bdacn dacn 0 v = v(d1) > {vdd/2} ? v(vrefn) : v(d0) > {vdd/2} ? v(vcm) : v(vrefp)

* halves and buffers, with the stage's inner node names
Xx x1 x2 x3 x4 vinp vinn vb dacp phi1 phi1e phi2 half_model cap={model_cx} cpx={model_cpx_x}
+ cpx4={model_cpx4_x} cinject={model_cinject} step={model_step}
Xy y1 y2 y3 y4 vinn vinp vb dacn phi1 phi1e phi2 half_model cap={model_cy} cpx={model_cpx_y}
+ cpx4={model_cpx4_y}
Xbuf_n x4 resn buffer_model
Xbuf_p y4 resp buffer_model

* Bias taps end in resistors, because ngspice 45 crashes on a .nodeset when a current source
* drives a floating node.
Rbias_p ibufp 0 10k noisy=0
Rbias_n ibufn 0 10k noisy=0
.ends
