* R1 on line 2 is negative
R1 n n__p -1k
