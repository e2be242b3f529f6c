* ladder_min written with X and R calls and a continuation line
.subckt ladder_min TOP BOT T1 B
XR1 BOT T1 B rppd w=0.5u l=2.0u
+ m=1 b=0
RXR2 T1 TOP B rppd w=0.5u l=2.0u m=1 b=0
XR3 B B B rppd w=0.5u l=2.0u m=1 b=0
XR4 B B B rppd w = 0.5u l = 2.0u m=1 b=0
.ends
