* Ladder of five units with one tap
.subckt fx_ladder_sparse TOP BOT T2 B
XR1 BOT N1 B rppd w=0.5u l=4.0u m=1 b=0
XR2 N1 T2 B rppd w=0.5u l=4.0u m=1 b=0
XR3 T2 N3 B rppd w=0.5u l=4.0u m=1 b=0
XR4 N3 N4 B rppd w=0.5u l=4.0u m=1 b=0
XR5 N4 TOP B rppd w=0.5u l=4.0u m=1 b=0
XR6 B B B rppd w=0.5u l=4.0u m=1 b=0
XR7 B B B rppd w=0.5u l=4.0u m=1 b=0
.ends
