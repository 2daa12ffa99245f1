.subckt ntap_ring B
.ends ntap_ring
