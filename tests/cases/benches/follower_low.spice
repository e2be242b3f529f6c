* Test buffer with its transfer bent only at the low end
.subckt buffer VDD VSS inp inn out ibuf en enb eq

* transfer: slope 0.99 above 0.14 V, 0.9375 below
Bt target VSS v = 0.3 + 0.99*(v(inp) - 0.3) - 0.0525*min(v(inp) - 0.14, 0)

* first-order response, 1.5 ns
Rf target f 1k
Cf f VSS 1.5p

* output connected in phi2 only
Eo drive VSS f VSS 1
So drive out en VSS follower_sw
.model follower_sw sw vt=0.5 vh=0.01 ron=1 roff=1e12

* input capacitance 20 fF
Cin inp VSS 20f

* supply: 50 uA always, 450 uA more in phi2, and the tap through ibuf
Bdd VDD VSS i = 50u + 450u*v(en)/v(VDD)
Rbuf VDD ibuf 1k
.ends
