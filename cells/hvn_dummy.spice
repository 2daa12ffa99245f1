.subckt hvn_dummy B
XM1 B B B B sg13_hv_nmos w=2u l=0.6u
.ends hvn_dummy
