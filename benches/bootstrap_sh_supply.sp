bootstrap_sh supply: average supply current over 8 whole periods at 40 MHz and full scale, after 4 periods of settling from the DC point
.include $ROOT/netlists/bootstrap_sh.nodeset
.include $ROOT/benches/bootstrap_sh_fixture.inc
.param hold=25n period=25n settle=4 cycles=12
.csparam hold={hold}
.csparam period={period}
.csparam settle={settle}
.csparam cycles={cycles}

* INPUT AND CLOCK
* Full scale about VDD - 0.55 V, the amplifier's typical output level
VINP inp 0 sin({vdd-0.55} 0.25 10.039meg)
VINN inn 0 sin({vdd-0.55} -0.25 10.039meg)
VCLK clk 0 pulse(0 {vdd} {hold} 0.2n 0.2n {period/2-0.2n} {period})
.option trtol=0.1

.control
set num_threads=1
set numdgt=15
let settled = hold + settle * period
let stop = hold + cycles * period
print hold period settled stop > clock.txt
tran 0.1n $&stop 0 0.1n

* IBIAS is drawn from VDD, so the supply current includes it.
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata supply.txt idd
.endc
.end
