cmut_amp hd3 reference: third harmonic at 20 mV peak differential input and 10 MHz, 100 steps a period, DFT over the last 10 of 100 periods
.include $ROOT/netlists/cmut_amp.nodeset
.include $ROOT/benches/cmut_amp_fixture.inc
VDD vdd 0 {vdd}
VIN in 0 sin(0 20m 10meg)

.control
set num_threads=1
op
let vsg_mf3 = v(outn) - v(xdut.g1)
let vsg_mf4 = v(outp) - v(xdut.g2)
let vsg_mf5 = v(outn) - v(xdut.g3)
let vsg_mf6 = v(outp) - v(xdut.g4)
print vsg_mf3 vsg_mf4 vsg_mf5 vsg_mf6 > dc.txt

* The input coupling settles for 90 periods from the DC point, then 10 are
* recorded. Step and tmax are both a hundredth of the period.
save outp outn
tran 1n 10u 9u 1n
linearize
let out = v(outp) - v(outn)
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata hd3.txt out

* The post script takes hd3_dbc from hd3.txt, but still reads figures.txt.
echo > figures.txt
.endc
.end
