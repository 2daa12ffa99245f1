node with no dc solution
* B1 feeds 1 mA into a only while a is below 0.5 V, so R1 cannot settle it
R1 a 0 1k
C1 a 0 1n
B1 0 a I = v(a) < 0.5 ? 1m : 0
.control
set num_threads=1
op
print v(a)
.endc
.end
