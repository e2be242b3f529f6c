* Buffer output sink, 300/0.2, and its replica at 1/20
.subckt row_n_out rep_n vrep VSS dn5 v1 B
Xrep_n rep_n vrep VSS B sg13_lv_nmos w=15u l=0.2u ng=3 m=1
Xout_n dn5 v1 VSS B sg13_lv_nmos w=300u l=0.2u ng=60 m=1
XDUM1 rep_n B B B sg13_lv_nmos w=5u l=0.2u ng=1 m=1
XDUM2 VSS B B B sg13_lv_nmos w=5u l=0.2u ng=1 m=1
.ends
