* Buffer bias leg: NMOS diode and sink
.subckt row_n_leg leg VSS bias_p B
Xleg_d leg leg VSS B sg13_lv_nmos w=8u l=1u ng=2 m=1
Xleg_s bias_p leg VSS B sg13_lv_nmos w=8u l=1u ng=2 m=1
XDUM1 VSS B B B sg13_lv_nmos w=4u l=1u ng=1 m=1
XDUM2 VSS B B B sg13_lv_nmos w=4u l=1u ng=1 m=1
.ends
