* Sub-ADC of the 1.5-bit stage

* Dynamic comparator, PMOS-input StrongARM latch with a reference pair
* Outp rises when inp - inn > refp - refn. The latch resets while clk is high and decides when
* clk falls.
.subckt comparator VDD VSS inp inn refp refn clk outp outn
Xtail tail clk VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2

* input and reference pairs share the tail and both drains
Xin da db inp inn tail VDD pair_p_1d
Xref da db refn refp tail VDD pair_p_1d

* cross-coupled latch
Xlatch_pa outn outp da VDD sg13_lv_pmos w=2u l=0.13u
Xlatch_pb outp outn db VDD sg13_lv_pmos w=2u l=0.13u
Xlatch_na outn outp VSS VSS sg13_lv_nmos w=1u l=0.13u
Xlatch_nb outp outn VSS VSS sg13_lv_nmos w=1u l=0.13u

* reset to VSS while clk is high
Xreset_da da clk VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xreset_db db clk VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xreset_on outn clk VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xreset_op outp clk VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends

* Two-input NOR
.subckt nor2 VDD VSS a b out
Xpa mid a VDD VDD sg13_lv_pmos w=2u l=0.13u
Xpb out b mid VDD sg13_lv_pmos w=2u l=0.13u
Xna out a VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xnb out b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends

* Three-input NOR
.subckt nor3 VDD VSS a b c out
Xpa mid1 a VDD VDD sg13_lv_pmos w=3u l=0.13u
Xpb mid2 b mid1 VDD sg13_lv_pmos w=3u l=0.13u
Xpc out c mid2 VDD sg13_lv_pmos w=3u l=0.13u
Xna out a VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xnb out b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Xnc out c VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends

* Inverter
.subckt inv VDD VSS a out
Xp out a VDD VDD sg13_lv_pmos w=1u l=0.13u
Xn out a VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends

* Sub-ADC, thresholds at +Vref/4 and -Vref/4
* The decision is latched when phi1 falls and held until phi1 falls again. d1 d0 is 10 above
* +Vref/4, 01 between the thresholds and 00 below -Vref/4.
.subckt subadc VDD VSS vinp vinn vrefp vrefn phi1 d1 d1b d0 d0b
* ladder: t1, t2, t3 at a quarter, half and three quarters of vrefp - vrefn above vrefn
Xladder vrefp vrefn t1 t2 t3 VSS ladder_vth

* Both comparators take t2 - t1 with opposite signs, so each tap carries one gate of each side
* and the kick of the comparators' tails is the same on both taps. The bypass capacitors keep
* that kick (about 0.3 V on the bare taps) from moving the reference pair's common mode.
Xbypass_1 t1 VDD VSS moscap_p_6
Xbypass_2 t2 VDD VSS moscap_p_6

* comparators: upper threshold t2 - t1, lower threshold t1 - t2
Xcomp_hi VDD VSS vinp vinn t2 t1 phi1 up_hi dn_hi comparator
Xcomp_lo VDD VSS vinp vinn t1 t2 phi1 up_lo dn_lo comparator

* set-reset latches hold each decision through phi1
Xq_hi VDD VSS dn_hi qb_hi q_hi nor2
Xqb_hi VDD VSS up_hi q_hi qb_hi nor2
Xq_lo VDD VSS dn_lo qb_lo q_lo nor2
Xqb_lo VDD VSS up_lo q_lo qb_lo nor2

* thermometer to d1 d0
Xd1 VDD VSS qb_hi d1 inv
Xd1b VDD VSS q_hi d1b inv
Xd0 VDD VSS q_hi qb_lo d0 nor2
Xd0b VDD VSS d0 d0b inv
.ends
