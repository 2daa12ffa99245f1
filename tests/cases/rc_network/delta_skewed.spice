* a delta of 30, 60, 30: s to s__label1xt1 = 30 || (60 + 30) = 22.5, to s__label1xt2 = 60 || 60 = 30; against the star's 20: 2.5 and 10
R1 s s__label1xt1 30
R2 s s__label1xt2 60
R3 s__label1xt1 s__label1xt2 30
