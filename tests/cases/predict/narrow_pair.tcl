# Sizing case of germid predict: 8 input fingers on 40 load fingers, gm3/gm1
# 1.02 at tt, 3.3 V, 27 C; capacitor units as germid solves them there
set candidate {input_fingers 8 tail_fingers 32 load_fingers 40 load_nser 1 diode_fingers 4
    resistor_nser 16 resistor_chain 1 cin_units 10 cc_units 3}
