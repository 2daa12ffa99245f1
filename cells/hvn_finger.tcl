source paint.tcl
start hvn_finger

# BULK RAIL
rect hvpsd 0 0 1.49 0.30
rect hvpsc 0.09 0.07 1.40 0.23
rect m1 0 0 1.49 0.30

# DEVICE
rect hvndiff 0.105 0.73 1.385 2.73
rect poly 0.445 0.55 1.045 3.10
rect hvndc 0.175 0.80 0.335 2.66
rect hvndc 1.155 0.80 1.315 2.66
rect m1 0.175 0.75 0.335 2.71
rect m1 1.155 0.75 1.315 2.71

# GATE CONTACT
rect pc 0.665 2.87 0.825 3.03
rect m1 0.515 2.82 0.975 3.08

pin D m1 1.155 0.75 1.315 2.71
pin G m1 0.515 2.82 0.975 3.08
pin S m1 0.175 0.75 0.335 2.71
pin B m1 0 0 1.49 0.30
finish hvn_finger cells/hvn_finger.tcl
quit -noprompt
