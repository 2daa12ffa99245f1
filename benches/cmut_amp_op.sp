cmut_amp op: supply current and the least source-gate drop of the feedback diodes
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

let drops = vector(4)
let drops[0] = vsg_mf3
let drops[1] = vsg_mf4
let drops[2] = vsg_mf5
let drops[3] = vsg_mf6
let diode_vsg_v = vecmin(drops)
let idd_ua = -i(vdd) * 1e6
print idd_ua diode_vsg_v > figures.txt
.endc
.end
