* a to a__p = 3 + 9 = 12, a to a__m = 3, a to a__q = 5: worst 12 at a__p, the first line
R1 a__m a__p 9
R2 a a__m 3
R3 a a__q 5
