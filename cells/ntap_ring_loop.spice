.subckt ntap_ring_loop B
.ends ntap_ring_loop
