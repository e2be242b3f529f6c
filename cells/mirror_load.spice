* Buffer first-stage load: NMOS 1:1 mirror, no cascode, 30/0.3 a side
.subckt mirror_load R A SRC BULK
XR1 R R SRC BULK sg13_lv_nmos w=15u l=0.3u ng=2 m=1
XR2 R R SRC BULK sg13_lv_nmos w=15u l=0.3u ng=2 m=1
XA1 A R SRC BULK sg13_lv_nmos w=15u l=0.3u ng=2 m=1
XA2 A R SRC BULK sg13_lv_nmos w=15u l=0.3u ng=2 m=1
XDUM1 SRC SRC SRC BULK sg13_lv_nmos w=7.5u l=0.3u ng=1 m=1
XDUM2 SRC SRC SRC BULK sg13_lv_nmos w=7.5u l=0.3u ng=1 m=1
.ends
