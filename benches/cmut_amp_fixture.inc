* cmut_amp fixture: ground, IBIAS drawn from VDD, balanced drive of node in
* about a mid-supply common mode, 100 fF on each output
VSS vss 0 0
IB vdd ibias 10u
VCM cm 0 {vdd/2}
EP inp cm in 0 0.5
EN inn cm in 0 -0.5
XDUT vdd vss inp inn outp outn ibias cmut_amp
CLP outp 0 100f
CLN outn 0 100f
