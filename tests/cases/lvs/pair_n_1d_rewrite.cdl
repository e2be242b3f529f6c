* pair_n_1d with XA1 alone, its parameters on a continuation line
.subckt pair_n_1d DA DB GA GB S B
MXA1 DA GA S B sg13_lv_nmos w=4u l=0.5u ng=2 m=1
.ends
