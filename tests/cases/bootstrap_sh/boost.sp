bootstrap_sh: boost of the switch gate over its input while tracking, tt, 3.3 V, 27 C
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3
VDD vdd 0 3.3
VSS vss 0 0
IB vdd ibias 10u
VIP inp 0 2.75
VIN inn 0 2.75
VCLK clk 0 dc 0 pulse(0 3.3 100n 0.2n 0.2n 12.3n 25n)
XDUT vdd vss inp inn outp outn clk ibias bootstrap_sh
* The DC point with CLK low holds OUTP and OUTN on leakage alone, where
* ngspice's op fails, so the run starts from germid's nodesets under uic.
.control
set num_threads=1
tran 0.1n 520n 0 0.1n uic
let gate = v(xdut.gp) - v(xdut.fp)
meas tran boost avg gate from=506n to=512n
.endc
.end
