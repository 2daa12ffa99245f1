source paint.tcl
source fingers.tcl
start hvn_finger
nmos_finger

# SOURCE, DRAIN AND GATE
rect m1 0.175 0.75 0.335 2.71
rect m1 1.155 0.75 1.315 2.71
rect m1 0.515 2.82 0.975 3.08

pin D m1 1.155 0.75 1.315 2.71
pin G m1 0.515 2.82 0.975 3.08
pin S m1 0.175 0.75 0.335 2.71
pin B m1 0 0 1.49 0.30
finish hvn_finger cells/hvn_finger.tcl
quit -noprompt
