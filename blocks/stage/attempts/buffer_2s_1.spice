* Two-stage buffer attempt 1, class A, output source on the tail's bias node
.subckt buffer VDD VSS inp inn out ibuf en enb eq

* local mirror 1:4 and tail switch
Xmirror ibuf tail VDD VDD mirror_tail
Xtail_sw cs enb tail VDD sg13_lv_pmos w=10u l=0.13u ng=2

* input pair and mirror load
Xpair dn v1 inn inp cs cs pair_p_narrow
Xload_d dn dn VSS VSS sg13_lv_nmos w=4u l=0.3u ng=1
Xload_o v1 dn VSS VSS sg13_lv_nmos w=4u l=0.3u ng=1

* output stage, series switches at the drains
Xout_n dn5 v1 VSS VSS sg13_lv_nmos w=40u l=0.3u ng=8
Xsw_n out en dn5 VSS sg13_lv_nmos w=40u l=0.13u ng=8
Xout_p dp6 ibuf VDD VDD sg13_lv_pmos w=1.2u l=0.3u ng=1 m=16
Xsw_p out en dp6 VSS sg13_lv_nmos w=40u l=0.13u ng=8

* replica at 1/16, V1 and the diode node held in phi1
Xrep_p rep_p ibuf VDD VDD sg13_lv_pmos w=1.2u l=0.3u ng=1
Xrep_sw_p vrep VDD rep_p VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
Xrep_sw_n vrep VDD rep_n VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
Xrep_n rep_n vrep VSS VSS sg13_lv_nmos w=2.5u l=0.3u ng=1
Xhold v1 enb vrep VSS sg13_lv_nmos w=1u l=0.13u
Xhold_d dn enb vrep VSS sg13_lv_nmos w=1u l=0.13u

* Miller compensation
Xrz v1 vc VSS rppd w=0.5u l=2u m=1 b=0
Xcc vc out VSS moscap_p_12
.ends
