* a: 2 (10, 20), a|b: 1 (5), b: 1 (200); ties by name put a|b before b
R1 a a__p 10
R2 a__p a.t2 20
R3 a__p b 5
R4 b b__q 200
