.subckt hvp_dummy_2x2 B
X1 B hvp_dummy
X2 B hvp_dummy
X3 B hvp_dummy
X4 B hvp_dummy
.ends hvp_dummy_2x2
