* mirror_tail with one A unit left out of the netlist
.subckt mirror_tail R A SRC BULK
XR1 R R SRC BULK sg13_lv_pmos w=4u l=1u ng=2 m=1
XA1 A R SRC BULK sg13_lv_pmos w=4u l=1u ng=2 m=1
XA2 A R SRC BULK sg13_lv_pmos w=4u l=1u ng=2 m=1
XA3 A R SRC BULK sg13_lv_pmos w=4u l=1u ng=2 m=1
XDUM1 SRC SRC SRC BULK sg13_lv_pmos w=2u l=1u ng=1 m=1
XDUM2 SRC SRC SRC BULK sg13_lv_pmos w=2u l=1u ng=1 m=1
.ends
