source paint.tcl
source fingers.tcl
start hvn_dummy
nmos_finger

# TIES TO THE RAIL
rect m1 0.175 0.30 0.335 3.08
rect m1 0.175 2.82 0.975 3.08
rect m1 1.155 0.30 1.315 2.71

pin B m1 0 0 1.49 0.30
finish hvn_dummy cells/hvn_dummy.tcl
quit -noprompt
