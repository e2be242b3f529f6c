* Test buffer with an open-loop gain of 100
.subckt buffer VDD VSS inp inn out ibuf en enb eq

* gain 100 about 0.3 V, clipped to the rails
Bt target VSS v = max(min(0.3 + 100*(v(inp) - v(inn)), 1.0), 0.0)

* first-order response, 1.5 ns, so the loop has a dominant pole
Rf target f 1k
Cf f VSS 1.5p
Eo out VSS f VSS 1
Rbuf VDD ibuf 1k
.ends
