* the value of R2 on line 3 is no number
R1 g g__p 10
R2 g g__q 1x0
