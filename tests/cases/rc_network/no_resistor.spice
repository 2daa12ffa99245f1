* 3 lines and no resistor: a capacitor and a 3-field R
C1 a b 1f
R1 a b
