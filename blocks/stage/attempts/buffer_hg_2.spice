* Residue buffer attempt 2, current bleeding beside a 240 uA tail
.subckt buffer_hg VDD VSS inp inn out ibuf en enb
Xpair dn out inp inn tail tail pair_p_buf
Xload_d dn dn VSS VSS sg13_lv_nmos w=16u l=1u ng=4 m=1
Xload_o out dn VSS VSS sg13_lv_nmos w=16u l=1u ng=4 m=1
Xbleed_d bd nb VSS VSS sg13_lv_nmos w=8u l=8u ng=2 m=18
Xbleed_o bo nb VSS VSS sg13_lv_nmos w=8u l=8u ng=2 m=18
Xbleed_ref nb nb VSS VSS sg13_lv_nmos w=8u l=8u ng=2 m=4
Xbleed_src nb ibuf VDD VDD sg13_lv_pmos w=8u l=0.3u ng=2 m=4
Xsw_d dn en bd VSS sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Xsw_o out en bo VSS sg13_lv_nmos w=16u l=0.13u ng=4 m=1
Xbias ibuf ibuf VDD VDD sg13_lv_pmos w=8u l=0.3u ng=2 m=12
Xtail tail gate VDD VDD sg13_lv_pmos w=8u l=0.3u ng=2 m=48
Xswitch gate enb ibuf VDD sg13_lv_pmos w=16u l=0.13u ng=4 m=1
Xpullup VDD en gate VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xkick enb gate enb VSS sg13_lv_nmos w=18u l=5u ng=1 m=1
Xhold VDD ibuf VDD VDD sg13_lv_pmos w=30u l=5u ng=1 m=1
.ends
