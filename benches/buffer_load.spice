* Real load of one residue buffer output
.param cgates=25.4f cwire=30f

* the next stage's C1 and C4 with their wells on vb, two comparator gates and the wiring
.subckt buffer_load out vbw
Xc1 out vbw 0 moscap_p_dense
Xc4 out vbw 0 moscap_p_dense
Cgates out 0 {cgates}
Cwire out 0 {cwire}
.ends
