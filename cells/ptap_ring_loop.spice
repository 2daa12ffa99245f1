.subckt ptap_ring_loop B
.ends ptap_ring_loop
