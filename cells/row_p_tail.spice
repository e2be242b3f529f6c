* Buffer tail switch, PMOS 20/0.13
.subckt row_p_tail cs enb tail B
Xtail_sw cs enb tail B sg13_lv_pmos w=20u l=0.13u ng=4 m=1
XDUM1 tail B B B sg13_lv_pmos w=5u l=0.13u ng=1 m=1
XDUM2 tail B B B sg13_lv_pmos w=5u l=0.13u ng=1 m=1
.ends
