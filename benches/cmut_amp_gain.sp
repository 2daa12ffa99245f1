cmut_amp gain: differential gain at 10 MHz alone, floored at 1e-12 V/V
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

ac lin 1 10meg 10meg
let gain = mag(v(outp) - v(outn))
if gain < 1e-12
  let gain = 1e-12
end
let gain_10mhz_db = db(gain)
print gain_10mhz_db > figures.txt
.endc
.end
