.subckt hvn_finger_2x2 D1 G1 S1 D2 G2 S2 D3 G3 S3 D4 G4 S4 B
X1 D1 G1 S1 B hvn_finger
X2 D2 G2 S2 B hvn_finger
X3 D3 G3 S3 B hvn_finger
X4 D4 G4 S4 B hvn_finger
.ends hvn_finger_2x2
