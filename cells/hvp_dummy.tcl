source paint.tcl
source fingers.tcl
start hvp_dummy
pmos_finger

# TIES TO THE RAIL
rect m1 0.175 0.30 0.335 3.08
rect m1 0.175 2.82 0.875 3.08
rect m1 1.055 0.30 1.215 2.71

pin B m1 0 0 1.39 0.30
finish hvp_dummy cells/hvp_dummy.tcl
quit -noprompt
