cmut_amp at 10 MHz from a current beside M1, drain to source, and from the differential input
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3
.param it_ac=0
.param vin_ac=1
VDD vdd 0 {vdd}
VSS vss 0 0
IB vdd ibias 10u
VCM cm 0 {vdd/2}
EP inp cm in 0 0.5
EN inn cm in 0 -0.5
VIN in 0 dc 0 ac {vin_ac}
XDUT vdd vss inp inn outp outn ibias cmut_amp
CLP outp 0 100f
CLN outn 0 100f
.control
set num_threads=1
op
ac lin 1 10meg 10meg
let from_input = mag(v(outp) - v(outn))
alterparam vin_ac = 0
alterparam it_ac = 1
reset
ac lin 1 10meg 10meg
let from_current = mag(v(outp) - v(outn))
let referral_ms = ac1.from_input / from_current * 1e3
print referral_ms
.endc
.end
