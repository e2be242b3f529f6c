* PMOS narrow buffer pair, one row ABBA
.subckt pair_p_narrow DA DB GA GB S B
XA1 DA GA S B sg13_lv_pmos w=16u l=0.3u ng=4 m=1
XA2 DA GA S B sg13_lv_pmos w=16u l=0.3u ng=4 m=1
XB1 DB GB S B sg13_lv_pmos w=16u l=0.3u ng=4 m=1
XB2 DB GB S B sg13_lv_pmos w=16u l=0.3u ng=4 m=1
XD1 S B S B sg13_lv_pmos w=8u l=0.3u ng=2 m=1
XD2 S B S B sg13_lv_pmos w=8u l=0.3u ng=2 m=1
.ends
