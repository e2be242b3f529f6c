* pair_p_buf: PMOS differential pair of buffer size, one row, ABBAABBA, in its own n-well B.
* Four units a side, each unit four fingers of W 4.0 um / L 0.5 um (16 um a unit, 64 um a side);
* two dummy fingers at each row end, gate on B, source and drain on S.
* Written by hand from the design intent; the layout is checked against it.
.subckt pair_p_buf DA DB GA GB S B
XA1 DA GA S B sg13_lv_pmos w=16u l=0.5u ng=4 m=1
XA2 DA GA S B sg13_lv_pmos w=16u l=0.5u ng=4 m=1
XA3 DA GA S B sg13_lv_pmos w=16u l=0.5u ng=4 m=1
XA4 DA GA S B sg13_lv_pmos w=16u l=0.5u ng=4 m=1
XB1 DB GB S B sg13_lv_pmos w=16u l=0.5u ng=4 m=1
XB2 DB GB S B sg13_lv_pmos w=16u l=0.5u ng=4 m=1
XB3 DB GB S B sg13_lv_pmos w=16u l=0.5u ng=4 m=1
XB4 DB GB S B sg13_lv_pmos w=16u l=0.5u ng=4 m=1
XD1 S B S B sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XD2 S B S B sg13_lv_pmos w=8u l=0.5u ng=2 m=1
.ends
