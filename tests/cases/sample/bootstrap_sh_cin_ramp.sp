bootstrap_sh cin ramp: input capacitance of INP from its current while it ramps 50 mV in 10 ns about VDD - 0.55 V with CLK low
.include $ROOT/netlists/bootstrap_sh.nodeset
.include $ROOT/benches/bootstrap_sh_fixture.inc
VINP inp 0 pwl(0 {vdd-0.575} 10n {vdd-0.575} 20n {vdd-0.525})
VINN inn 0 dc {vdd-0.55}
VCLK clk 0 0

.control
set num_threads=1
tran 10p 20n 0 10p
meas tran current avg i(vinp) from=12n to=18n
let cin_ramp_ff = -current / (0.05 / 10e-9) * 1e15
print cin_ramp_ff
.endc
.end
