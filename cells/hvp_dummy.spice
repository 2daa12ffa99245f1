.subckt hvp_dummy B
XM1 B B B B sg13_hv_pmos w=2u l=0.5u
.ends hvp_dummy
