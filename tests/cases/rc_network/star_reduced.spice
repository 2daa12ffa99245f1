* the star without its inner node, a delta of 3 x 30: s to a terminal = 30 || (30 + 30) = 20
R1 s s__label1xt1 30
R2 s s__label1xt2 30
R3 s__label1xt1 s__label1xt2 30
