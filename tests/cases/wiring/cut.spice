* A__label1xt1 and A__label1xt2 are joined to each other but not to A
.subckt cut A B
Rw1 A__label1xt1 A__label1xt2 10
Cw1 A B 1f
Cw2 A__label1xt2 0 1f
.ends cut
