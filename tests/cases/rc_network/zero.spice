* R2 on line 3 is zero
R1 z z__p 10
R2 z z__q 0
