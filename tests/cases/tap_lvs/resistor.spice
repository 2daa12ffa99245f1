* A netlist with an element the net reader does not read
.subckt resistor B
R1 B X 1k
.ends
