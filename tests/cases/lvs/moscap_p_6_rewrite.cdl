* moscap_p_6 written with M and X calls and a continuation line
.subckt moscap_p_6 G W B
MXC1 W G W W sg13_lv_pmos w=24u l=2.0u ng=6 m=1
* shorted: MD1 W W W W sg13_lv_pmos w=4.0u l=2.0u ng=1 m=1
* shorted: MXD2 W W W W sg13_lv_pmos w = 4.0u l = 2.0u
MXD3 W G W W sg13_lv_pmos w=4.0u l=2.0u
.ends
