source paint.tcl
source fingers.tcl
start hvp_finger
pmos_finger

# SOURCE, DRAIN AND GATE
rect m1 0.175 0.75 0.335 2.71
rect m1 1.055 0.75 1.215 2.71
rect m1 0.515 2.82 0.875 3.08

pin D m1 1.055 0.75 1.215 2.71
pin G m1 0.515 2.82 0.875 3.08
pin S m1 0.175 0.75 0.335 2.71
pin B m1 0 0 1.39 0.30
finish hvp_finger cells/hvp_finger.tcl
quit -noprompt
