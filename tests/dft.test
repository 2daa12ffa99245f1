package require tcltest
namespace import ::tcltest::*
package require germid

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases dft]
set runs [file join $root build tests runs]

proc wave {name} {
    global cases
    germid::dft::read_wave [file join $cases $name]
}

# HAND CALCULATION
# tones.txt holds 1.0 at f0 and 0.01 at 3 f0, so HD3 is 20 log10(0.01) = -40 dBc
test dft-tones "peak amplitudes of a closed record of two tones" -body {
    set tones [wave tones.txt]
    list [format %.6f [germid::dft::harmonic $tones 10e6 1]] [format %.6f [germid::dft::harmonic $tones 10e6 3]]
} -result {1.000000 0.010000}

test dft-tones-hd3 "HD3 of the two tones is -40.000 dBc" -body {
    set hd3 [germid::dft::hd3 [wave tones.txt] 10e6]
    expr {abs($hd3 + 40) <= 0.01 ? "within" : $hd3}
} -result within

test dft-swapped-hd3 "HD3 with the tones swapped in size is +40.000 dBc" -body {
    set hd3 [germid::dft::hd3 [wave swapped.txt] 10e6]
    expr {abs($hd3 - 40) <= 0.01 ? "within" : $hd3}
} -result within

# NGSPICE FOURIER
# A cubic v - 0.0126 v^3 of a 1 V tone gives H3/H1 = 0.00315 / 0.99055, near
# -50 dBc. The record is the last period, which fourier also uses.
test dft-fourier "HD3 of a cubic within 0.5 dB of ngspice fourier" -body {
    set folder [file join $runs dft_fourier]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder cubic.sp]
    set channel [open $deck w]
    puts $channel {cubic of a 10 MHz tone
V1 in 0 sin(0 1 10e6)
B1 out 0 v=v(in)-0.0126*v(in)*v(in)*v(in)
R1 out 0 1k
.control
set num_threads=1
tran 1e-9 2e-6 1.9e-6 1e-9
linearize v(out)
fourier 10e6 v(out)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(out)
.endc
.end}
    close $channel
    set log [germid::ngspice::run $deck $folder]

    set channel [open $log r]
    regexp {Fourier analysis for v\(out\):.*} [read $channel] table
    close $channel
    foreach harmonic {1 3} {
        regexp -line "^\\s*$harmonic\\s+\\S+\\s+(\\S+)\\s" $table -> value
        dict set magnitude $harmonic $value
    }
    set fourier [expr {20 * log10([dict get $magnitude 3] / [dict get $magnitude 1])}]
    set ours [germid::dft::hd3 [germid::dft::read_wave [file join $folder wave.txt]] 10e6]
    list [expr {abs($fourier + 50) <= 1}] [expr {abs($ours - $fourier) <= 0.5 ? "within" : "$ours against $fourier"}]
} -result {1 within}

# BAD INPUTS
test dft-garbled "a value that is not a number fails with its line" -body {
    wave garbled.txt
} -returnCodes error -match glob -result "*garbled.txt:5: not a number: 8.3146961x0e-01"

test dft-nan "a nan value fails with its line" -body {
    wave nan.txt
} -returnCodes error -match glob -result "*nan.txt:4: not a finite number: nan"

test dft-empty "an empty file fails" -body {
    wave empty.txt
} -returnCodes error -match glob -result "*empty.txt: empty wave"

test dft-missing "a missing file fails" -body {
    wave absent.txt
} -returnCodes error -match glob -result "*absent.txt: no such wave"

test dft-backwards "a time that does not rise fails with its line" -body {
    wave backwards.txt
} -returnCodes error -match glob -result "*backwards.txt:5: time 2e-9 s is not after 2e-9 s"

test dft-uneven "times off a uniform grid fail at the farthest step" -body {
    wave uneven.txt
} -returnCodes error -match glob -result "*uneven.txt:5: not a uniform grid, steps spread 0.444 of the mean step 1.125e-09 s"

test dft-no-fundamental "a record without the fundamental has no HD3" -body {
    set times {}
    set values {}
    for {set index 0} {$index < 64} {incr index} {
        lappend times [expr {$index * 1.5625e-9}]
        lappend values [expr {cos(6 * acos(-1) * $index / 64)}]
    }
    germid::dft::hd3 [dict create path third times $times values $values] 10e6
} -returnCodes error -result "third: no fundamental at 10e6 Hz"

test dft-half "a record of 7.5 periods fails" -body {
    germid::dft::hd3 [wave half.txt] 10e6
} -returnCodes error -match glob -result "*half.txt: record spans 7.5 periods of 10e6 Hz, not a whole number"

cleanupTests
