* bootstrap_sh fixture: supply, ground, IBIAS sunk from VDD
VDD vdd 0 {vdd}
VSS vss 0 0
IB vdd ibias 10u
XDUT vdd vss inp inn outp outn clk ibias bootstrap_sh

* CH and the kick cascode's inner node are held by leakage alone in hold, so
* without a shunt the op fails at -40 C and at tt reaches its point only by
* ngspice's transient fallback, nodeset or not. 10 Tohm on every node lowers
* CH's rest level by about 40 mV at 125 C and moved gate_stress_v by under
* 1 mV where the op converges without it.
.option rshunt=1e13
