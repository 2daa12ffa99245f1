* a resistor whose value is a word
.subckt resistor_value A B
Rw1 A A__label1xt0 ohms
Cw1 A B 1f
.ends resistor_value
