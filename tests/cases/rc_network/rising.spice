* a to a__p = 5, a to a__m = 3, a to a__q = 3 + 9 = 12: worst 12 at a__q, the last line
R1 a a__p 5
R2 a a__m 3
R3 a__m a__q 9
