* b: <1 {0.99999 1m} 1-100 {1 99.999 47} 100-1k {100 100} 1k-10k {1e3} 10k-100k {10K}
* 100k-1M {999.9k} 1M-1G {1meg 1MEG 999.999Meg} >1G {1G 2.3T}: 15; the C and the 3-field R are no resistors
R1 b b__x1 0.99999
R2 b b__x2 1m
R3 b b.t3 1
R4 b b.t4 99.999
R5 b__x5
+ b__x6 47 $ joined to the line before
r6 b b__x6 100
R7 b b__x7 100$ no space before the comment
* a comment between
R8 b b__x8 1e3
R9 b b__x9 10K
R10 b b__x10 999.9k
R11 b b__x11 1meg
R12 b b__x12 1MEG
R13 b b__x13 999.999Meg
R14 b b__x14 1G
R15 b b__x15 2.3T tc1=0
C1 b b__x1 1f
R16 b b__x16
