.subckt hvp_finger D G S B
XM1 D G S B sg13_hv_pmos w=2u l=0.5u
.ends hvp_finger
