cmut_amp offset: differential output offset of one mismatch sample
.include $ROOT/netlists/cmut_amp.nodeset
.include $ROOT/benches/cmut_amp_fixture.inc
VDD vdd 0 {vdd}
VIN in 0 dc 0

.control
set num_threads=1
op
let vsg_mf3 = v(outn) - v(xdut.g1)
let vsg_mf4 = v(outp) - v(xdut.g2)
let vsg_mf5 = v(outn) - v(xdut.g3)
let vsg_mf6 = v(outp) - v(xdut.g4)
print vsg_mf3 vsg_mf4 vsg_mf5 vsg_mf6 > dc.txt

let offset_mv = (v(outp) - v(outn)) * 1e3
print offset_mv > figures.txt
.endc
.end
