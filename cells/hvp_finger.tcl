source paint.tcl
start hvp_finger

# WELL AND WELL-TIE RAIL
rect nwell -0.62 -0.62 2.01 3.35
rect hvnsd 0 0 1.39 0.30
rect hvnsc 0.09 0.07 1.30 0.23
rect m1 0 0 1.39 0.30

# DEVICE
rect hvpdiff 0.105 0.73 1.285 2.73
rect poly 0.445 0.55 0.945 3.10
rect hvpdc 0.175 0.80 0.335 2.66
rect hvpdc 1.055 0.80 1.215 2.66
rect m1 0.175 0.75 0.335 2.71
rect m1 1.055 0.75 1.215 2.71

# GATE CONTACT
rect pc 0.615 2.87 0.775 3.03
rect m1 0.515 2.82 0.875 3.08

pin D m1 1.055 0.75 1.215 2.71
pin G m1 0.515 2.82 0.875 3.08
pin S m1 0.175 0.75 0.335 2.71
pin B m1 0 0 1.39 0.30
finish hvp_finger cells/hvp_finger.tcl
quit -noprompt
