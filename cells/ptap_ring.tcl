source paint.tcl
start ptap_ring

rect hvpsd 0 0 0.68 0.68
rect hvpsc 0.09 0.09 0.59 0.59
rect m1 0 0 0.68 0.68

pin B m1 0 0 0.68 0.68
finish ptap_ring cells/ptap_ring.tcl
quit -noprompt
