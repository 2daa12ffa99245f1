cmut_amp noise: input-referred noise from 1 to 15 MHz, 40 points a decade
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

noise v(outp,outn) VIN dec 40 1meg 15meg
setplot noise2
let noise_uv = inoise_total * 1e6
print noise_uv > figures.txt
.endc
.end
