* Netlist of pair_n_1d without its subcircuit line
XA1 DA GA S B sg13_lv_nmos w=4u l=0.5u ng=2 m=1
.ends
