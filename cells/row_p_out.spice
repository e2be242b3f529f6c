* Buffer output source, 20 x 1/0.15, with its bias diode and replica at its ends
.subckt row_p_out rep_p bias_p VDD dp6 g6 B
Xrep_p rep_p bias_p VDD B sg13_lv_pmos w=1u l=0.15u ng=1 m=1
Xout_p dp6 g6 VDD B sg13_lv_pmos w=20u l=0.15u ng=20 m=1
Xbias_p bias_p bias_p VDD B sg13_lv_pmos w=1u l=0.15u ng=1 m=1
XDUM1 rep_p B B B sg13_lv_pmos w=1u l=0.15u ng=1 m=1
XDUM2 bias_p B B B sg13_lv_pmos w=1u l=0.15u ng=1 m=1
.ends
