* Buffer input-side switches: feedback in phi2, equalizing in phi1
.subckt row_n_in fb en inn eq inp cs B
Xfb_sw fb en inn B sg13_lv_nmos w=4u l=0.13u ng=4 m=1
Xeq_fb fb eq inp B sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xeq_cs cs eq inp B sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XDUM1 fb B B B sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XDUM2 cs B B B sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
