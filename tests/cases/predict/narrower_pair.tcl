# Sizing case of germid predict: 4 input fingers on 60 load fingers, gm3/gm1
# 1.64 at tt, 3.3 V, 27 C; capacitor units as germid solves them there
set candidate {input_fingers 4 tail_fingers 32 load_fingers 60 load_nser 1 diode_fingers 4
    resistor_nser 16 resistor_chain 1 cin_units 8 cc_units 3}
