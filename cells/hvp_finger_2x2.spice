.subckt hvp_finger_2x2 D1 G1 S1 D2 G2 S2 D3 G3 S3 D4 G4 S4 B
X1 D1 G1 S1 B hvp_finger
X2 D2 G2 S2 B hvp_finger
X3 D3 G3 S3 B hvp_finger
X4 D4 G4 S4 B hvp_finger
.ends hvp_finger_2x2
