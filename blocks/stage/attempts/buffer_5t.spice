* Five-transistor residue buffer of the voltage-plan study
.subckt buffer VDD VSS inp inn out ibuf en enb eq

* input pair, well on the common source
Xpair dn out inp inn tail tail pair_p_narrow

* NMOS mirror load, output on the non-diode side
Xload_d dn dn VSS VSS sg13_lv_nmos w=16u l=0.7u ng=4 m=3
Xload_o out dn VSS VSS sg13_lv_nmos w=16u l=0.7u ng=4 m=3

* bias diode and tail, 4 and 16 units of one size
Xbias ibuf ibuf VDD VDD sg13_lv_pmos w=8u l=0.3u ng=2 m=4
Xtail tail gate VDD VDD sg13_lv_pmos w=8u l=0.3u ng=2 m=16

* enable on the tail gate
Xswitch gate enb ibuf VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1
Xpullup VDD en gate VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* The tail gate comes back from VDD at every turn-on, and ibuf alone would take several ns
* to pull it down. Xkick couples the fall of enb into the tail gate to supply most of that
* charge, and Xhold keeps the bias node from sagging while the switch closes.
Xkick enb gate enb VSS sg13_lv_nmos w=6u l=5u ng=1 m=1
Xhold VDD ibuf VDD VDD sg13_lv_pmos w=10u l=5u ng=1 m=1
.ends
