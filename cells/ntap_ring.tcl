source paint.tcl
start ntap_ring

rect nwell -0.62 -0.62 1.30 1.30
rect hvnsd 0 0 0.68 0.68
rect hvnsc 0.09 0.09 0.59 0.59
rect m1 0 0 0.68 0.68

pin B m1 0 0 0.68 0.68
finish ntap_ring cells/ntap_ring.tcl
quit -noprompt
