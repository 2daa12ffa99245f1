.subckt ptap_ring B
.ends ptap_ring
