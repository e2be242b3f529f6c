* Buffer bias: PMOS local mirror, ibuf diode, tail and bias leg, no cascode
.subckt mirror_buf R A B SRC BULK
XR1 R R SRC BULK sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XR2 R R SRC BULK sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XA1 A R SRC BULK sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XA2 A R SRC BULK sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XA3 A R SRC BULK sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XA4 A R SRC BULK sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XA5 A R SRC BULK sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XA6 A R SRC BULK sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XA7 A R SRC BULK sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XA8 A R SRC BULK sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XA9 A R SRC BULK sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XA10 A R SRC BULK sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XA11 A R SRC BULK sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XA12 A R SRC BULK sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XB1 B R SRC BULK sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XDUM1 SRC SRC SRC BULK sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XDUM2 SRC SRC SRC BULK sg13_lv_pmos w=4u l=0.5u ng=1 m=1
.ends
