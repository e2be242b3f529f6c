* PMOS MOSCAP, eight wide units in one row
.subckt moscap_p_dense G W B
XC1 W G W W sg13_lv_pmos w=10.0u l=1.2u ng=1 m=1
XC2 W G W W sg13_lv_pmos w=10.0u l=1.2u ng=1 m=1
XC3 W G W W sg13_lv_pmos w=10.0u l=1.2u ng=1 m=1
XC4 W G W W sg13_lv_pmos w=10.0u l=1.2u ng=1 m=1
XC5 W G W W sg13_lv_pmos w=10.0u l=1.2u ng=1 m=1
XC6 W G W W sg13_lv_pmos w=10.0u l=1.2u ng=1 m=1
XC7 W G W W sg13_lv_pmos w=10.0u l=1.2u ng=1 m=1
XC8 W G W W sg13_lv_pmos w=10.0u l=1.2u ng=1 m=1
XD1 W W W W sg13_lv_pmos w=10.0u l=1.2u ng=1 m=1
XD2 W W W W sg13_lv_pmos w=10.0u l=1.2u ng=1 m=1
.ends
