* resistors and a device but no capacitor
.subckt no_capacitor A B
X1 A B cap_cmim l=10u w=10u
Rw1 A A__label1xt0 10
.ends no_capacitor
