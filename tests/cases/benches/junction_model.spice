* Test rows for the junction bench: known capacitors to the ring, and decoys elsewhere
.subckt junction_sw_model out en dn5 dp6 B
Cout out B 40f
Csrc dn5 B 20f
Cother dp6 B 7f
Coverlap out en 100f
Ccouple dn5 out 16f
.ends

.subckt junction_in_model fb en inn eq inp cs B
Cinp inp B 0.5f
Coverlap inp eq 3f
Cfb fb B 2f
.ends
