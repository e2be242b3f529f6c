* NMOS pair at minimum length, one row ABBA
.subckt pair_n_min DA DB GA GB S B
XA1 DA GA S B sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XA2 DA GA S B sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XB1 DB GB S B sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XB2 DB GB S B sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XD1 S B S B sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XD2 S B S B sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
