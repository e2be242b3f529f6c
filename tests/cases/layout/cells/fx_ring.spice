* Lone ptap ring, closed
.subckt fx_ring B
.ends
