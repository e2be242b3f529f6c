* pair_n_1d with XA2 one finger short (w=2u ng=1)
.subckt pair_n_1d DA DB GA GB S B
XA1 DA GA S B sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XA2 DA GA S B sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XB1 DB GB S B sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XB2 DB GB S B sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XD1 S B S B sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XD2 S B S B sg13_lv_nmos w=4u l=0.5u ng=2 m=1
.ends
