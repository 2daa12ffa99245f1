* a resistor between two main nodes
.subckt joined A B
Cw1 A 0 1f
Rw1 A B 10
.ends joined
