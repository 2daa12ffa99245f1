bootstrap_sh stress: boosted-node device voltages and held samples from the DC point, CLK low for 1 us, then 10 periods at 40 MHz and full scale
.include $ROOT/netlists/bootstrap_sh.nodeset
.include $ROOT/benches/bootstrap_sh_fixture.inc
.param hold=1u period=25n cycles=10
.csparam hold={hold}
.csparam period={period}
.csparam cycles={cycles}

* INPUT AND CLOCK
* Full scale about VDD - 0.45 V. The phase puts INP at its peak at the first
* rising edge, where the first-edge step is largest.
VINP inp 0 sin({vdd-0.45} 0.25 10.039meg 0 0 75.96)
VINN inn 0 sin({vdd-0.45} -0.25 10.039meg 0 0 75.96)
VCLK clk 0 pulse(0 {vdd} {hold} 0.2n 0.2n {period/2-0.2n} {period})

* The peak at the first rising edge lasts tens of picoseconds. With steps of
* at most 0.1 ns and the default trtol of 7 it read 66 mV low, and trtol 0.1
* keeps it within 1 mV of steps of 0.01 ns. A tighter reltol does as well,
* but then the op fell back to ngspice's transient op at four of the six
* short-form conditions.
.option trtol=0.1

.control
set num_threads=1
set numdgt=15
let stop = hold + cycles * period
print hold period stop > clock.txt
tran 0.1n $&stop 0 0.1n

* RECORD
let fp = v(xdut.fp)
let fn = v(xdut.fn)
let gp = v(xdut.gp)
let gn = v(xdut.gn)
let tp = v(xdut.tp)
let tn = v(xdut.tn)
let bp = v(xdut.bp)
let bn = v(xdut.bn)
let xp = v(xdut.xp)
let xn = v(xdut.xn)
let dp = v(xdut.dp)
let dn = v(xdut.dn)
set wr_singlescale
set wr_vecnames
wrdata stress.txt clk vdd fp fn gp gn tp tn bp bn xp xn dp dn outp outn
.endc
.end
