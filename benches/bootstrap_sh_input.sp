bootstrap_sh input: input capacitance of INP and of INN at 10 MHz with CLK low
.include $ROOT/netlists/bootstrap_sh.nodeset
.include $ROOT/benches/bootstrap_sh_fixture.inc
VINP inp 0 dc {vdd-0.55} ac 1
VINN inn 0 dc {vdd-0.55}
VCLK clk 0 0

.control
set num_threads=1
ac lin 1 10meg 10meg
let cin_inp_ff = real(-imag(i(vinp)) / (2 * pi * frequency) * 1e15)

alter @vinp[acmag] = 0
alter @vinn[acmag] = 1
ac lin 1 10meg 10meg
let cin_inn_ff = real(-imag(i(vinn)) / (2 * pi * frequency) * 1e15)
let cin_inp_ff = ac1.cin_inp_ff
let cin_ff = cin_inp_ff
if cin_inn_ff > cin_inp_ff
  let cin_ff = cin_inn_ff
end
print cin_inp_ff cin_inn_ff cin_ff
.endc
.end
