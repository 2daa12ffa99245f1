# Variables named like those of cmut_amp's equations, which the test appends
# to the committed design

set candidate {input_fingers 36 tail_fingers 28 load_fingers 8 load_nser 2 diode_fingers 2 resistor_nser 16 resistor_chain 2}
set cinUnits 1
set pi 3
