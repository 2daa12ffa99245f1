* a capacitor value with a stray letter inside the number
.subckt garbled A B
Cw1 A B 1.4e-1x7
.ends garbled
