* an inductor, which is no element of an extracted netlist
.subckt unknown_letter A B
Cw1 A B 1f
Lw1 A B 1n
.ends unknown_letter
