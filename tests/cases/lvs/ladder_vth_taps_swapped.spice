* ladder_vth with its taps T1 and T2 swapped in the netlist
.subckt ladder_vth TOP BOT T1 T2 T3 B
XR1 BOT T2 B rppd w=1.0u l=38.5u m=1 b=0
XR2 T2 T1 B rppd w=1.0u l=38.5u m=1 b=0
XR3 T1 T3 B rppd w=1.0u l=38.5u m=1 b=0
XR4 T3 TOP B rppd w=1.0u l=38.5u m=1 b=0
XR5 B B B rppd w=1.0u l=38.5u m=1 b=0
XR6 B B B rppd w=1.0u l=38.5u m=1 b=0
.ends
