# Tap cells that the tap check must refuse, drawn beside copies of the leaf cells
source paint.tcl

# A ptap segment with a finger inside the same cell
start ptap_with_finger
rect hvpsd 0 0 0.68 0.68
rect hvpsc 0.09 0.09 0.59 0.59
rect m1 0 0 0.68 0.68
pin B m1 0 0 0.68 0.68
box values 2 0 2 0
getcell hvn_finger child 0 0 parent 2 0
finish ptap_with_finger tests/cases/tap_lvs/draw.tcl

# An ntap segment with a second labelled piece of Metal1
start ntap_two_pins
rect nwell -0.62 -0.62 1.30 1.30
rect hvnsd 0 0 0.68 0.68
rect hvnsc 0.09 0.09 0.59 0.59
rect m1 0 0 0.68 0.68
pin B m1 0 0 0.68 0.68
rect m1 3 0 3.5 0.5
pin X m1 3 0 3.5 0.5
finish ntap_two_pins tests/cases/tap_lvs/draw.tcl
quit -noprompt
