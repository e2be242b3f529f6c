* Charge-pump 1.5-bit pipeline stage
.include buffer.spice
.include ../subadc/subadc.spice

.subckt stage VDD VSS vinp vinn vrefp vrefn vcm vb phi1 phi1b phi1e phi1eb phi2 phi2b ibufp ibufn
+ resp resn d1 d0
* sampling capacitors: gates on x1, x4, y1, y4 and every well on x or y
Xc1 x1 x2 VSS moscap_p_dense
Xc2 x4 x3 VSS moscap_p_dense
Xc3 y1 y2 VSS moscap_p_dense
Xc4 y4 y3 VSS moscap_p_dense

* input switches, phi1
Xin_x1 x1 phi1 vinp VSS sg13_lv_nmos w=10u l=0.13u ng=2
Xin_x4 x4 phi1 vinn VSS sg13_lv_nmos w=4u l=0.13u
Xin_y1 y1 phi1 vinn VSS sg13_lv_nmos w=10u l=0.13u ng=2
Xin_y4 y4 phi1 vinp VSS sg13_lv_nmos w=4u l=0.13u

* vb switches, open first at the end of phi1e
Xvb_x2 x2 phi1eb vb VDD sg13_lv_pmos w=10u l=0.13u ng=2
Xvb_x3 x3 phi1eb vb VDD sg13_lv_pmos w=10u l=0.13u ng=2
Xvb_y2 y2 phi1eb vb VDD sg13_lv_pmos w=10u l=0.13u ng=2
Xvb_y3 y3 phi1eb vb VDD sg13_lv_pmos w=10u l=0.13u ng=2

* charge-sharing switches, phi2
Xsa_x x2 phi2b x3 VDD sg13_lv_pmos w=10u l=0.13u ng=2
Xsa_y y2 phi2b y3 VDD sg13_lv_pmos w=10u l=0.13u ng=2

* sub-ADC
Xadc VDD VSS vinp vinn vrefp vrefn phi1 d1 d1b d0 d0b subadc

* sub-DAC selection in phi2
Xsel_p VDD VSS phi2b d1b sel_p nor2
Xsel_0 VDD VSS phi2b d0b sel_0 nor2
Xsel_n VDD VSS phi2b d1 d0 sel_n nor3

* sub-DAC switches: x1 to vdacp, y1 to vdacn
Xdac_xp x1 sel_p vrefp VSS sg13_lv_nmos w=10u l=0.13u ng=2
Xdac_x0 x1 sel_0 vcm VSS sg13_lv_nmos w=10u l=0.13u ng=2
Xdac_xn x1 sel_n vrefn VSS sg13_lv_nmos w=10u l=0.13u ng=2
Xdac_yp y1 sel_p vrefn VSS sg13_lv_nmos w=10u l=0.13u ng=2
Xdac_y0 y1 sel_0 vcm VSS sg13_lv_nmos w=10u l=0.13u ng=2
Xdac_yn y1 sel_n vrefp VSS sg13_lv_nmos w=10u l=0.13u ng=2

* residue buffers, on in phi2, inputs equalized in phi1
Xbuf_n VDD VSS x4 resn resn ibufn phi2 phi2b phi1 buffer
Xbuf_p VDD VSS y4 resp resp ibufp phi2 phi2b phi1 buffer
.ends
