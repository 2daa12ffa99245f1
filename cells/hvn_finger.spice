.subckt hvn_finger D G S B
XM1 D G S B sg13_hv_nmos w=2u l=0.6u
.ends hvn_finger
