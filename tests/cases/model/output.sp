cmut_amp output admittance at 20 and 40 MHz: a differential test current into the outputs, inputs held, no load
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3
VDD vdd 0 {vdd}
VSS vss 0 0
IB vdd ibias 10u
VIP inp 0 {vdd/2}
VIN inn 0 {vdd/2}
XDUT vdd vss inp inn outp outn ibias cmut_amp
IT outn outp dc 0 ac 1
.control
set num_threads=1
op
* The diode loops add an inductive admittance that falls as 1/f^2 (-7.9 fF
* at 20 MHz on candidate 555 at tt, 3.3 V, 27 C), so the capacitance is
* taken from 20 and 40 MHz as c20 + (c40 - c20) * 4 / 3
ac lin 1 20meg 20meg
let y = 2 / (v(outp) - v(outn))
ac lin 1 40meg 40meg
let y = 2 / (v(outp) - v(outn))
let g_out_us = real(ac1.y) * 1e6
let c_out_ff = (4 * imag(y) / 2 - imag(ac1.y)) / (2 * pi * 20e6) / 3 * 1e15
print g_out_us c_out_ff
.endc
.end
