cmut_amp small: supply current, diode drops, AC from 100 Hz to 10 GHz and input-referred noise from 1 to 15 MHz from one deck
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

let drops = vector(4)
let drops[0] = vsg_mf3
let drops[1] = vsg_mf4
let drops[2] = vsg_mf5
let drops[3] = vsg_mf6
let diode_vsg_v = vecmin(drops)
let idd_ua = -i(vdd) * 1e6
print idd_ua diode_vsg_v > figures.txt

set wr_singlescale
set wr_vecnames
set numdgt=15

* The post script takes the gain at 10 MHz and both -3 dB crossings from
* this response, so a response without a crossing still prints a figure.
ac dec 20 100 10g
let gain = mag(v(outp) - v(outn))
wrdata response.txt gain

* The sweep runs past 15 MHz, where ngspice's own ends at 14.96 MHz, and the
* post script integrates the band exactly.
noise v(outp,outn) VIN dec 40 1meg 16meg
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
