# Sizing case of germid predict: 1 input finger on 240 load chains of two
# fingers in series. At tt, 3.3 V, 27 C germid gives M1 a gm/ID of 2.41 /V and
# M3 12.49 /V, so gm3/gm1 is 5.18. Under the noise_square patch its predicted
# noise falls 38.5 % at ss, 3.3 V, 27 C, the most of the five corners.
# Capacitor units as germid solves them at tt, 3.3 V, 27 C on the schematic.
set candidate {input_fingers 1 tail_fingers 48 load_fingers 240 load_nser 2 diode_fingers 4
    resistor_nser 16 resistor_chain 2 cin_units 8 cc_units 9}
