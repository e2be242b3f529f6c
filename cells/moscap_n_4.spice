* NMOS MOSCAP, four units in two rows
.subckt moscap_n_4 G W B
XC1 W G W B sg13_lv_nmos w=3.0u l=1.0u ng=1 m=1
XC2 W G W B sg13_lv_nmos w=3.0u l=1.0u ng=1 m=1
XC3 W G W B sg13_lv_nmos w=3.0u l=1.0u ng=1 m=1
XC4 W G W B sg13_lv_nmos w=3.0u l=1.0u ng=1 m=1
XD1 W W W B sg13_lv_nmos w=3.0u l=1.0u ng=1 m=1
XD2 W W W B sg13_lv_nmos w=3.0u l=1.0u ng=1 m=1
XD3 W W W B sg13_lv_nmos w=3.0u l=1.0u ng=1 m=1
XD4 W W W B sg13_lv_nmos w=3.0u l=1.0u ng=1 m=1
.ends
