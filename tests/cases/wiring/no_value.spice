* a capacitor without its value
.subckt no_value A B
Cw1 A 0 1f
Cw2 A B
.ends no_value
