node with a dc solution
R1 a 0 1k
C1 a 0 1n
B1 0 a I = v(a) < 0.5 ? 0.2m : 0
.control
set num_threads=1
op
print v(a)
.endc
.end
