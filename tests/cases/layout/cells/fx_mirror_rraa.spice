* NMOS mirror drawn RRAA, A right of the centre
.subckt fx_mirror_rraa R A SRC BULK
XR1 R R SRC BULK sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XR2 R R SRC BULK sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XA1 A R SRC BULK sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XA2 A R SRC BULK sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XDUM1 SRC SRC SRC BULK sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XDUM2 SRC SRC SRC BULK sg13_lv_nmos w=1u l=0.5u ng=1 m=1
.ends
