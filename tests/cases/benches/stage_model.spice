* Test stage with known gains, trips, bend and settling
* The test writes the values of these parameters into its copy of this file.
.param model_trip_lo=-0.09 model_trip_hi=0.121
.param model_slope_lo=1.95 model_slope_mid=1.85 model_slope_hi=1.90
.param model_bend=0 model_bend_centre=0.02 model_bend_mean=0.4 model_tau=0.1n
.param model_pull=0 model_droop=0 model_share2=0 model_tau2=50n

.subckt stage_model VDD VSS vinp vinn vrefp vrefn vcm vb phi1 phi1b phi1e phi1eb phi2 phi2b ibufp ibufn
+ resp resn d1 d0
* Track in phi1 and hold after it. Each switch is a conductance that follows its clock, so a
* switch closes at the clock's 50 % point with no regard to where the time steps fall.
Bdiff diff 0 v = v(vinp) - v(vinn)
Btrack held 0 i = (v(held) - v(diff))*v(phi1)/{vdd}
Chold held 0 1p

* decisions on the held input
Bd1 d1 0 v = v(held) > {model_trip_hi} ? {vdd} : 0
Bd0 d0 0 v = v(held) > {model_trip_lo} && v(held) <= {model_trip_hi} ? {vdd} : 0

* residue of each segment, with a bend in the middle one
Btarget target 0 v = v(held) > {model_trip_hi} ? {model_slope_hi}*(v(held) - 0.2) :
+ v(held) > {model_trip_lo} ? {model_slope_mid}*v(held)
+ + {model_bend}*(((v(held) - {model_bend_centre})/0.1)^2 - {model_bend_mean}) :
+ {model_slope_lo}*(v(held) + 0.2)

* time since phi2 rose, 1 V a microsecond in phi2, held in the gap and cleared in phi1
Bage age 0 i = -1u*v(phi2)/{vdd} + 1m*v(age)*v(phi1)/{vdd}
Cage age 0 1p

* second pole: a share model_share2 of the residue follows with model_tau2 in phi2 and starts
* from zero, cleared in phi1
Bslow slow 0 i = (v(slow) - v(target))*v(phi2)/({vdd}*1k) + v(slow)*v(phi1)/{vdd}*{model_tau2/1k}/0.1n
Cslow slow 0 {model_tau2/1k}

* residue that droops towards zero at model_droop (V/s) from the rise of phi2
Bfinal final 0 v = (1 - {model_share2})*v(target) + {model_share2}*v(slow)
+ - {model_droop}*1u*v(age)*sgn(v(target))

* output settles with model_tau in phi2 and holds in phi1
Bsettle out 0 i = (v(out) - v(final))*v(phi2)/({vdd}*1k)
Csettle out 0 {model_tau/1k}
Bresp resp_src 0 v = v(vcm) + 0.5*v(out)
Bresn resn_src 0 v = v(vcm) - 0.5*v(out)
Rresp resp_src resp 1k
Rresn resn_src resn 1k

* As a load, the stage pulls the differential residue at its inputs towards zero while its phi1e
* falls: a conductance across the inputs that grows as phi1e falls, sized so that at the 50 %
* point of the edge the residue behind the driver's 1k outputs is model_pull short.
Bpull vinp vinn i = {model_pull/(1 - model_pull)/1k}*(1 - v(phi1e)/{vdd})*(v(vinp) - v(vinn))

* tap diodes from VDD
Vdiode_p VDD ibufp 0.5
Vdiode_n VDD ibufn 0.5
.ends
