* Stage clocks and references
.param per=20n tr=100p tph=9n tearly=0.3n tgap=1n
.param vcm=0.30 vrefp=0.50 vrefn=0.10 vb=0.90
.param tfreeze=1 trelease=1

* Phi1 is already high at time 0, so the operating point starts with the comparators in reset.
* From tfreeze on, every clock stays at its level in the middle of phi2, which holds phi2. At
* trelease the held phi2e falls with the edge of a cycle and phi2 follows tearly later, so that
* a held phase ends on the same sampling edge as a cycle. A held clock stays a constant until
* trelease, because an operating point that takes it from the release source puts the noise
* bench's latches in code 11 at ff_cold.
.subckt stage_clocks phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
Vp1 p1 0 pulse({vdd} 0 {tph} {tr} {tr} {per-tph-tr} {per})
Vp1e p1e 0 pulse({vdd} 0 {tph-tearly} {tr} {tr} {per-tph+tearly-tr} {per})
Vp2 p2 0 pulse(0 {vdd} {tph+tgap} {tr} {tr} {tph-tr} {per})
Vp2e p2e 0 pulse(0 {vdd} {tph+tgap} {tr} {tr} {tph-tearly-tr} {per})
Bphi1 phi1 0 v = time < {tfreeze} ? v(p1) : 0
Bphi1b phi1b 0 v = time < {tfreeze} ? {vdd} - v(p1) : {vdd}
Bphi1e phi1e 0 v = time < {tfreeze} ? v(p1e) : 0
Bphi1eb phi1eb 0 v = time < {tfreeze} ? {vdd} - v(p1e) : {vdd}
Vr2 r2 0 pwl(0 {vdd} {trelease+tearly} {vdd} {trelease+tearly+tr} 0)
Vr2e r2e 0 pwl(0 {vdd} {trelease} {vdd} {trelease+tr} 0)
Bphi2 phi2 0 v = time < {tfreeze} ? v(p2) : (time < {trelease} ? {vdd} : v(r2))
Bphi2b phi2b 0 v = time < {tfreeze} ? {vdd} - v(p2) : (time < {trelease} ? 0 : {vdd} - v(r2))
Bphi2e phi2e 0 v = time < {tfreeze} ? v(p2e) : (time < {trelease} ? {vdd} : v(r2e))
Bphi2eb phi2eb 0 v = time < {tfreeze} ? {vdd} - v(p2e) : (time < {trelease} ? 0 : {vdd} - v(r2e))
.ends

* supply, references, vcm and vb of one stage
.subckt stage_supply VDD vrefp vrefn vcm vb
Vdd VDD 0 {vdd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Vcm vcm 0 {vcm}
Vb vb 0 {vb}
.ends
