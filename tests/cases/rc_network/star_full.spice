* star in Magic's names: s to s.t1 = 10 + 10 = 20, to s.t2 = 20, to inner s.n0 = 10
R1 label1x label1x.n0 10
R2 label1x.t1 label1x.n0 10
R3 label1x.t2 label1x.n0 10
