* Buffer replica switches, V1 hold and battery switch
.subckt row_n_hold vrep VDD rep_p rep_n v1 enb g6 bias_p B
Xrep_sw_p vrep VDD rep_p B sg13_lv_nmos w=5u l=0.13u ng=5 m=1
Xrep_sw_n vrep VDD rep_n B sg13_lv_nmos w=5u l=0.13u ng=5 m=1
Xhold v1 enb vrep B sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xsw_g6 g6 enb bias_p B sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XISO1 rep_n B vrep B sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XISO2 v1 B bias_p B sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XDUM1 rep_p B B B sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XDUM2 bias_p B B B sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
