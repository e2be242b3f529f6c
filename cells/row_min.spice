* Device row at the library's minimum sizes, with a shared contact, a gap and a diode
.subckt row_min da ga s db gb dc sc B
Xa da ga s B sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xb db gb s B sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xc dc dc sc B sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XISO1 db B sc B sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XDUM1 da B B B sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XDUM2 dc B B B sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
