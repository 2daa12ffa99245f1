bootstrap_sh sfdr: 1024 held samples at 40 MS/s of a full-scale 10.039 MHz tone (bin 257) driven through 100 ohm per side
.include $ROOT/netlists/bootstrap_sh.nodeset
.include $ROOT/benches/bootstrap_sh_fixture.inc
.param period=25n settle=16 count=1024 bin=257 offset=20n
.csparam period={period}
.csparam settle={settle}
.csparam count={count}
.csparam offset={offset}
.csparam bin={bin}

* INPUT AND CLOCK
* Full scale about VDD - 0.55 V, the amplifier's typical output level, from
* sources of 100 ohm. CLK rises at each whole period and tracks for half of
* it; the sample is read OFFSET into each period, 7.3 ns into the hold.
VSP sp 0 sin({vdd-0.55} 0.25 {bin/(count*period)})
VSN sn 0 sin({vdd-0.55} -0.25 {bin/(count*period)})
RSP sp inp 100
RSN sn inn 100
VCLK clk 0 pulse(0 {vdd} 0 0.2n 0.2n {period/2-0.2n} {period})

* The third harmonic lies about 70 dB under the carrier, some 130 uV. With
* the default trtol of 7 it read 3.2 dB high at steps of at most 0.1 ns and
* 0.9 dB low at 0.25 ns, and trtol 0.1 keeps it within 0.03 dB of steps of
* at most 0.05 ns (doc/bootstrap_sh_benches.md).
.option trtol=0.1

.control
set num_threads=1
set numdgt=15
let first = settle * period + offset
let stop = first + (count - 1) * period
print period first stop count bin > clock.txt
tran $&period $&stop $&first 0.25n

* HELD SAMPLES
* linearize puts one point at each sample time from FIRST to STOP.
linearize v(outp) v(outn)
let held = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata sfdr.txt held
.endc
.end
