* Residue buffer, two stages with a class-AB output
.subckt buffer VDD VSS inp inn out ibuf en enb eq

* local mirror: ibuf diode R, tail A at 6x, bias leg B
Xmirror ibuf tail leg VDD VDD mirror_buf

* tail switch, closed in phi2
Xtail_sw cs enb tail VDD sg13_lv_pmos w=20u l=0.13u ng=4

* input pair, the feedback gate fb on the diode side, well on the common source
Xpair dn v1 fb inp cs cs pair_p_narrow

* In phi1 (eq) both gates and the common source sit on inp, so the pair holds no channel charge
* whatever the last output was. Otherwise its gate charge on the floating x4 at the start of
* phi2 depends on the previous residue, about 3.7 % of the residue's step.
Xfb_sw fb en inn VSS sg13_lv_nmos w=4u l=0.13u
Xeq_fb fb eq inp VSS sg13_lv_nmos w=1u l=0.13u
Xeq_cs cs eq inp VSS sg13_lv_nmos w=1u l=0.13u

* first-stage mirror load
Xload_d dn dn VSS VSS sg13_lv_nmos w=30u l=0.3u ng=4
Xload_o v1 dn VSS VSS sg13_lv_nmos w=30u l=0.3u ng=4

* output stage, its current cut by series switches at the drains in phi1
Xout_n dn5 v1 VSS VSS sg13_lv_nmos w=300u l=0.2u ng=60
Xsw_n out en dn5 VSS sg13_lv_nmos w=100u l=0.13u ng=8
Xout_p dp6 g6 VDD VDD sg13_lv_pmos w=1u l=0.15u ng=1 m=20
Xsw_p out en dp6 VSS sg13_lv_nmos w=100u l=0.13u ng=8

* The output source's gate floats on Xbattery in phi2 and follows V1, which gives the
* class-AB push. Xbattery is recharged in phi1 to the source's bias against the replica.
Xbattery g6 v1 VSS moscap_p_6
Xsw_g6 g6 enb bias_p VSS sg13_lv_nmos w=2u l=0.13u

* bias leg: NMOS diode and sink, then the output source's PMOS diode
Xleg_d leg leg VSS VSS sg13_lv_nmos w=8u l=1u ng=2
Xleg_s bias_p leg VSS VSS sg13_lv_nmos w=8u l=1u ng=2
Xbias_p bias_p bias_p VDD VDD sg13_lv_pmos w=1u l=0.15u ng=1

* replica of the output stage at 1/20, and the V1 hold in phi1
Xrep_p rep_p bias_p VDD VDD sg13_lv_pmos w=1u l=0.15u ng=1
Xrep_sw_p vrep VDD rep_p VSS sg13_lv_nmos w=5u l=0.13u ng=1
Xrep_sw_n vrep VDD rep_n VSS sg13_lv_nmos w=5u l=0.13u ng=1
Xrep_n rep_n vrep VSS VSS sg13_lv_nmos w=15u l=0.2u ng=3
Xhold v1 enb vrep VSS sg13_lv_nmos w=1u l=0.13u

* Miller compensation, Rz an rppd unit. Cc has its gate on the output and its well on vc, so
* that it stays in depletion. The other way round, a low V1 and a high output invert it at ff
* and 125 C, and its capacitance then doubles and halves the loop's bandwidth.
Xrz v1 vc VSS rppd w=0.5u l=2u m=1 b=0
Xcc1 out vc VSS moscap_p_12
Xcc2 out vc VSS moscap_p_12
.ends
