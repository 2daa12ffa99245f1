cmut_amp hd3 at @CORNER@, @VDD@ V, @TEMP@ C: 20 mV peak differential at 10 MHz, DFT over periods 11 and 12, as benches/cmut_amp_hd3.sp
.lib cornerMOShv.lib mos_@CORNER@
.lib cornerCAP.lib cap_typ
.temp @TEMP@
.param vdd=@VDD@
VDD vdd 0 {vdd}
VSS vss 0 0
IB vdd ibias 10u
VCM cm 0 {vdd/2}
EP inp cm in 0 0.5
EN inn cm in 0 -0.5
VIN in 0 sin(0 20m 10meg)
XDUT vdd vss inp inn outp outn ibias cmut_amp
CLP outp 0 100f
CLN outn 0 100f
.option klu
.control
set num_threads=1
op
let vsg_mf3 = v(outn) - v(xdut.g1)
let vsg_mf4 = v(outp) - v(xdut.g2)
let vsg_mf5 = v(outn) - v(xdut.g3)
let vsg_mf6 = v(outp) - v(xdut.g4)
print vsg_mf3 vsg_mf4 vsg_mf5 vsg_mf6 > dc.txt
save outp outn
tran 2n 1.2u 1u 2n
linearize
let out = v(outp) - v(outn)
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata hd3.txt out
echo > figures.txt
.endc
.end
