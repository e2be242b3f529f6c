* Buffer series switches, 100/0.13 each, sharing the output
.subckt row_n_sw out en dn5 dp6 B
Xsw_n out en dn5 B sg13_lv_nmos w=100u l=0.13u ng=8 m=1
Xsw_p out en dp6 B sg13_lv_nmos w=100u l=0.13u ng=8 m=1
XDUM1 out B B B sg13_lv_nmos w=12.5u l=0.13u ng=1 m=1
XDUM2 out B B B sg13_lv_nmos w=12.5u l=0.13u ng=1 m=1
.ends
