cmut_amp into the hold capacitor of bootstrap_sh
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
VDD vdd 0 3.3
IB vdd ibias 10u
VIP inp 0 dc 0 ac 0.5
VIN inn 0 dc 0 ac -0.5
CLP outp 0 1.1p
CLN outn 0 1.1p
X1 vdd 0 inp inn outp outn ibias cmut_amp
.control
set num_threads=1
op
let vcm = (v(outp) + v(outn)) / 2
print vcm
ac dec 40 1e5 1e9
let gain = abs(v(outp) - v(outn))
meas ac peak max gain
let edge = peak / sqrt(2)
meas ac upper when gain=edge fall=last
let tau = 1 / (2 * pi * upper)
print tau
.endc
.end
