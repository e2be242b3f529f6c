* Two-stage buffer attempt 2, class A, output source on its own diode
.subckt buffer VDD VSS inp inn out ibuf en enb eq

* wide local mirror 1:4 and tail switch
Xref ibuf ibuf VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2
Xtail tail ibuf VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2 m=4
Xtail_sw cs enb tail VDD sg13_lv_pmos w=10u l=0.13u ng=2

* input pair and mirror load
Xpair dn v1 inn inp cs cs pair_p_narrow
Xload_d dn dn VSS VSS sg13_lv_nmos w=50u l=0.5u ng=4
Xload_o v1 dn VSS VSS sg13_lv_nmos w=50u l=0.5u ng=4

* output stage, series switches at the drains
Xout_n dn5 v1 VSS VSS sg13_lv_nmos w=500u l=0.2u ng=100
Xsw_n out en dn5 VSS sg13_lv_nmos w=100u l=0.13u ng=8
Xout_p dp6 bias_p VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=16
Xsw_p out en dp6 VSS sg13_lv_nmos w=100u l=0.13u ng=8

* diode of the output source, fed from the replica's NMOS diode
Xleg_s bias_p vrep VSS VSS sg13_lv_nmos w=31.25u l=0.2u ng=1
Xbias_p bias_p bias_p VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1

* replica at 1/16 and the V1 hold in phi1
Xrep_p rep_p ibuf VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2
Xrep_sw_p vrep VDD rep_p VSS sg13_lv_nmos w=6.25u l=0.13u ng=1
Xrep_sw_n vrep VDD rep_n VSS sg13_lv_nmos w=6.25u l=0.13u ng=1
Xrep_n rep_n vrep VSS VSS sg13_lv_nmos w=31.25u l=0.2u ng=1
Xhold v1 enb vrep VSS sg13_lv_nmos w=1u l=0.13u

* Miller compensation
Xrz v1 vc VSS rppd w=0.5u l=2u m=1 b=0
Xcc vc out VSS moscap_p_12
.ends
