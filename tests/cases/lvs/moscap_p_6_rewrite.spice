* moscap_p_6 written with M and X calls and a continuation line
.subckt moscap_p_6 G W B
XC1 W G W W sg13_lv_pmos w=24u l=2.0u ng=6 m=1
MD1 W W W W sg13_lv_pmos w=4.0u
+ l=2.0u ng=1 m=1
XD2 W W W W sg13_lv_pmos w = 4.0u l = 2.0u
XD3 W G W W sg13_lv_pmos w=4.0u l=2.0u
.ends
