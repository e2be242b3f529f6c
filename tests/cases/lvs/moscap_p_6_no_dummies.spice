* moscap_p_6 without its dummies, which the deck drops from the layout
.subckt moscap_p_6 G W B
XC1 W G W W sg13_lv_pmos w=4.0u l=2.0u ng=1 m=1
XC2 W G W W sg13_lv_pmos w=4.0u l=2.0u ng=1 m=1
XC3 W G W W sg13_lv_pmos w=4.0u l=2.0u ng=1 m=1
XC4 W G W W sg13_lv_pmos w=4.0u l=2.0u ng=1 m=1
XC5 W G W W sg13_lv_pmos w=4.0u l=2.0u ng=1 m=1
XC6 W G W W sg13_lv_pmos w=4.0u l=2.0u ng=1 m=1
.ends
