* Device row fixture: fx_row_base with two dummies at each end
.subckt fx_row_dummies da ga s db gb dc gc sc B
Xa da ga s B sg13_lv_nmos w=3u l=0.13u ng=3 m=1
Xb db gb s B sg13_lv_nmos w=3u l=0.13u ng=3 m=1
Xc dc gc sc B sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XISO1 db B sc B sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XDUM1 B B B B sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XDUM2 da B B B sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XDUM3 sc B B B sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XDUM4 B B B B sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
