.subckt hvn_dummy_2x2 B
X1 B hvn_dummy
X2 B hvn_dummy
X3 B hvn_dummy
X4 B hvn_dummy
.ends hvn_dummy_2x2
