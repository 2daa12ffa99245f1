cmut_amp band: upper and lower -3 dB frequencies, 20 points a decade from 100 Hz to 10 GHz
.include $ROOT/netlists/cmut_amp.nodeset
.include $ROOT/benches/cmut_amp_fixture.inc
VDD vdd 0 {vdd}
VIN in 0 dc 0 ac 1

.control
set num_threads=1
op
let vsg_mf3 = v(outn) - v(xdut.g1)
let vsg_mf4 = v(outp) - v(xdut.g2)
let vsg_mf5 = v(outn) - v(xdut.g3)
let vsg_mf6 = v(outp) - v(xdut.g4)
print vsg_mf3 vsg_mf4 vsg_mf5 vsg_mf6 > dc.txt

ac dec 20 100 10g
let gain = mag(v(outp) - v(outn))
meas ac peak max gain
let corner = peak / sqrt(2)
meas ac f_lower when gain=corner rise=1
meas ac f_upper when gain=corner fall=last
let f_lower_mhz = f_lower / 1e6
let f_upper_mhz = f_upper / 1e6
print f_upper_mhz f_lower_mhz > figures.txt
.endc
.end
