* pair_p_1d: PMOS differential pair in one row, pattern ABBA, in its own n-well B.
* Two units a side, each unit two fingers of W 2.0 um / L 0.5 um sharing their drain;
* two dummy fingers at each row end, gate on B, source and drain on S.
* Written by hand from the design intent; the layout is checked against it.
.subckt pair_p_1d DA DB GA GB S B
XA1 DA GA S B sg13_lv_pmos w=4u l=0.5u ng=2 m=1
XA2 DA GA S B sg13_lv_pmos w=4u l=0.5u ng=2 m=1
XB1 DB GB S B sg13_lv_pmos w=4u l=0.5u ng=2 m=1
XB2 DB GB S B sg13_lv_pmos w=4u l=0.5u ng=2 m=1
XD1 S B S B sg13_lv_pmos w=4u l=0.5u ng=2 m=1
XD2 S B S B sg13_lv_pmos w=4u l=0.5u ng=2 m=1
.ends
