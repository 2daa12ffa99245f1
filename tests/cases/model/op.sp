cmut_amp supply current at tt, 3.3 V, 27 C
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
.control
set num_threads=1
op
let idd_ua = -i(vdd) * 1e6
print idd_ua
.endc
.end
