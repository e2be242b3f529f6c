* Constant-gm bias cell, four cascode taps

* The loop is PMOS, so that the gm it holds constant is that of the buffers' PMOS input pairs.
* XP2 is four times XP1 and sits in its own well on its source, so R alone sets
* gm(XP1) = 2 (1 - 1/sqrt(4)) / R.
.subckt bias VDD VSS itap1 itap2 itap3 itap4

* PMOS pair and the rppd resistor, four units in series
XP1 pd pd VDD VDD sg13_lv_pmos w=25.55u l=2u ng=7 m=1
XP2 ref pd sp sp sg13_lv_pmos w=25.55u l=2u ng=7 m=4
Xres VDD sp r1 r2 r3 VSS ladder_cgm

* NMOS mirror: the reference on ref, column E closes the loop into XP1, A to D are the taps
Xmirror ref itap1 itap2 itap3 itap4 pd vc VSS VSS mirror_bias

* Cascode gate, a weak diode fed from the loop. Xlift is a diode from ref to vc, reverse
* biased while the loop runs. Without it the cell has a second operating point at ss and -40 C,
* with vc too low for the cascodes and ref near VDD, at about 2 uA a tap.
XP3 vc pd VDD VDD sg13_lv_pmos w=8u l=2u ng=2 m=1
Xvc vc vc VSS VSS sg13_lv_nmos w=2u l=4u ng=1 m=1
Xlift ref ref vc VSS sg13_lv_nmos w=1u l=1u ng=1 m=1

* Start-up: Xhold keeps start at 0 V as the supply comes up from a discharged state, so
* Xinject pushes current into ref, and through Xlift into vc, and both halves turn on. The
* loop then pulls start up to VDD through Xsense, which cuts Xinject off, and no current flows
* in the branch while the loop runs.
Xsense start pd VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 m=1
Xinject ref start VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
Xhold VSS start VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
.ends
