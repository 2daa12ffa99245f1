package require tcltest
namespace import ::tcltest::*
package require germid

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases sfdr]
set runs [file join $root build tests runs sfdr]

proc wave {name} {
    global cases
    germid::dft::read_wave [file join $cases $name]
}

proc sfdrOf {name {count 1024} {bin 257}} {
    germid::dft::sfdr [wave $name] $count $bin
}

# A copy of the run folder, with a case in place of clock.txt or sfdr.txt
# where given, or without sfdr.txt for "none"
proc postOf {name {clock ""} {record ""}} {
    global cases runs
    set folder [file join $runs $name]
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy [file join $cases run] $folder
    foreach {case file} [list $clock clock.txt $record sfdr.txt] {
        if {$case eq "none"} {
            file delete [file join $folder $file]
        } elseif {$case ne ""} {
            file copy -force [file join $cases $case] [file join $folder $file]
        }
    }
    if {[catch {germid::sample::post $folder sfdr} message]} {
        return [string map [list $folder/ {}] $message]
    }
    return $message
}

# HAND CALCULATION
# hand.txt holds 0.5 V in bin 257 and 0.5 mV in bin 253 over 100 mV of DC,
# so the SFDR is 20 log10(0.5 / 0.0005) = 60 dB. Counted as a spur, the DC
# would give 14 dB.
test sfdr-hand "60 dB between a carrier and its spur, the DC left out" -body {
    set result [sfdrOf hand.txt]
    set amplitudes [dict get $result amplitudes]
    list [expr {abs([dict get $result sfdr_db] - 60) <= 0.01 ? "within" : [dict get $result sfdr_db]}] \
        [dict get $result spur_bin] [format %.6f [dict get $result carrier_v]] \
        [format %.7f [dict get $result spur_v]] [format %.6f [lindex $amplitudes 0]] [llength $amplitudes]
} -result {within 253 0.500000 0.0005000 0.100000 512}

# NGSPICE FFT
# The samples of hand.txt drive a PWL source, and linearize takes them back
# at the sample times. fft uses a Hanning window unless specwindow is set,
# and scales bin k to the peak amplitude. ngspice 45 labels bin k with
# k / ((N - 1) T), so the bins are taken by index.
test sfdr-fft "SFDR within 0.1 dB of ngspice's fft, same spur and carrier" -body {
    set folder [file join $runs fft]
    file delete -force $folder
    file mkdir $folder
    set hand [wave hand.txt]
    set times [dict get $hand times]
    set deck [file join $folder fft.sp]
    set channel [open $deck w]
    puts $channel "held samples through ngspice fft"
    puts -nonewline $channel "VIN held 0 pwl("
    foreach time $times value [dict get $hand values] {
        puts -nonewline $channel "\n+ $time $value"
    }
    puts $channel " )\nRIN held 0 1k"
    puts $channel [string map [list @first [lindex $times 0] @stop [lindex $times end]] {.control
set num_threads=1
set numdgt=15
tran 25n @stop @first
linearize v(held)
let samples = v(held)
set wr_singlescale
set wr_vecnames
wrdata samples.txt samples
set specwindow=none
fft samples
let level = mag(samples)
wrdata fft.txt level
.endc
.end}]
    close $channel
    germid::ngspice::run $deck $folder

    # SAME SAMPLES
    set samples [germid::dft::read_wave [file join $folder samples.txt]]
    if {[llength [dict get $samples values]] != 1024} {
        error "ngspice took [llength [dict get $samples values]] samples"
    }
    set apart 0.0
    foreach ours [dict get $hand values] theirs [dict get $samples values] {
        set apart [expr {max($apart, abs($ours - $theirs))}]
    }

    # NGSPICE'S SFDR
    set levels [dict get [germid::figures::read_record [file join $folder fft.txt] frequency] values]
    if {[llength $levels] != 513} {
        error "fft gave [llength $levels] bins"
    }
    set spur 0.0
    for {set bin 1} {$bin <= 511} {incr bin} {
        if {$bin != 257 && [lindex $levels $bin] > $spur} {
            set spur [lindex $levels $bin]
            set spurBin $bin
        }
    }
    set carrier [lindex $levels 257]
    set fft [expr {20 * log10($carrier / $spur)}]
    set result [sfdrOf hand.txt]
    set ours [dict get $result sfdr_db]
    list [expr {$apart <= 1e-9}] \
        [expr {abs($ours - $fft) <= 0.1 ? "within" : "$ours dB against $fft dB"}] \
        [expr {$spurBin == [dict get $result spur_bin] ? $spurBin : "$spurBin against [dict get $result spur_bin]"}] \
        [expr {abs($carrier / [dict get $result carrier_v] - 1) <= 1e-6 ? "within" : "$carrier V against [dict get $result carrier_v] V"}]
} -result {1 within 253 within}

# LARGEST SPUR
# Spurs 60 and 70 dB down in the first and last spur bins, 1 and 511, then
# swapped in size
test sfdr-spur-low "the larger spur in bin 1, the smaller in bin 511" -body {
    set result [sfdrOf spurs_low.txt]
    list [format %.3f [dict get $result sfdr_db]] [dict get $result spur_bin]
} -result {60.000 1}

test sfdr-spur-high "the larger spur in bin 511, the smaller in bin 1" -body {
    set result [sfdrOf spurs_high.txt]
    list [format %.3f [dict get $result sfdr_db]] [dict get $result spur_bin]
} -result {60.000 511}

# Eight samples of 1 V in bin 2 with 0.25 V added to the first: the impulse
# puts exactly 2 * 0.25 / 8 = 62.5 mV in bins 1 and 3, against 1.0625 V in
# bin 2.
test sfdr-spur-tie "of two equal spurs the lower bin stands" -body {
    set result [germid::dft::sfdr [dict create path tie values {1.25 0 -1 0 1 0 -1 0}] 8 2]
    list [dict get $result spur_bin] [dict get $result spur_v] [dict get $result carrier_v]
} -result {1 0.0625 1.0625}

# BAD RECORDS
test sfdr-short "a record of 1023 samples fails" -body {
    sfdrOf short.txt
} -returnCodes error -match glob -result "*short.txt: 1023 samples where the run has 1024"

test sfdr-odd "an odd count fails" -body {
    sfdrOf short.txt 1023
} -returnCodes error -match glob -result "*short.txt: count 1023 is not an even whole number of at least 6"

test sfdr-bin-half "a carrier in bin COUNT/2 fails" -body {
    sfdrOf hand.txt 1024 512
} -returnCodes error -match glob -result "*hand.txt: carrier bin 512 is not a whole number from 1 to 511"

test sfdr-bin-zero "a carrier in bin 0 fails" -body {
    sfdrOf hand.txt 1024 0
} -returnCodes error -match glob -result "*hand.txt: carrier bin 0 is not a whole number from 1 to 511"

test sfdr-bin-fraction "a carrier between bins fails" -body {
    sfdrOf hand.txt 1024 257.5
} -returnCodes error -match glob -result "*hand.txt: carrier bin 257.5 is not a whole number from 1 to 511"

test sfdr-no-carrier "a carrier bin at rounding level fails" -body {
    sfdrOf hand.txt 1024 300
} -returnCodes error -match glob -result "*hand.txt: no carrier in bin 300"

test sfdr-no-spur "a record with every spur exactly zero fails" -body {
    germid::dft::sfdr [dict create path clean values {1 0 -1 0 1 0 -1 0}] 8 2
} -returnCodes error -result "clean: every bin but the carrier is exactly zero, so the SFDR is unbounded"

test sfdr-garbled "a value that is not a number fails with its line" -body {
    wave garbled.txt
} -returnCodes error -match glob -result "*garbled.txt:10: not a number: 2.68546836496225Oe-01"

test sfdr-missing "a missing record fails" -body {
    wave absent.txt
} -returnCodes error -match glob -result "*absent.txt: no such wave"

# POST
# The run folder holds 0.45 V in bin 257, a spur 72 dB down in bin 511, one
# 80 dB down in bin 1 and 50 mV of DC.
test sfdr-post "the figures of a run folder and its spectrum" -body {
    set lines [postOf run]
    set channel [open [file join $runs run spectrum.txt] r]
    set spectrum [split [string trim [read $channel]] \n]
    close $channel
    list $lines [llength $spectrum] [lindex $spectrum 0] [lindex $spectrum 257] [lindex $spectrum 511] [lindex $spectrum 1]
} -result [list "sfdr_db = 72\nspur_bin = 511\ncarrier_v = 0.45" 512 \
    "bin frequency_hz level_dbc" "257 10039062.5 0" "511 19960937.5 -72" "1 39062.5 -80"]

test sfdr-post-short "a record of 1023 samples fails" -body {
    postOf short "" short.txt
} -result "sfdr.txt: the record ends at 2.597e-5 s, not at the last sample at 2.5995e-5 s"

test sfdr-post-garbled "a garbled record fails with its line" -body {
    postOf garbled "" garbled.txt
} -result "sfdr.txt:10: not a number: 2.68546836496225Oe-01"

test sfdr-post-missing "a missing record fails" -body {
    postOf missing "" none
} -result "sfdr.txt: no such wave"

test sfdr-post-no-clock "a missing clock.txt fails" -body {
    postOf no_clock none
} -result "clock.txt: no such output"

test sfdr-post-no-bin "a clock.txt without the bin fails" -body {
    postOf no_bin clock_no_bin.txt
} -result "clock.txt: no figure bin"

test sfdr-post-step-in "a step 0.9 parts in 10^6 off the period passes" -body {
    postOf step_in clock_step_in.txt
} -result "sfdr_db = 72\nspur_bin = 511\ncarrier_v = 0.45"

test sfdr-post-step-out "a step 1.1 parts in 10^6 off the period fails" -body {
    postOf step_out clock_step_out.txt
} -result "sfdr.txt: the record's 1024 points are 2.5e-08 s apart, not the clock period of 2.50000275e-08 s"

test sfdr-post-first-in "a start 0.9 parts in 10^9 of stop after the first sample passes" -body {
    postOf first_in clock_first_in.txt
} -result "sfdr_db = 72\nspur_bin = 511\ncarrier_v = 0.45"

test sfdr-post-first-out "a start 1.1 parts in 10^9 of stop after the first sample fails" -body {
    postOf first_out clock_first_out.txt
} -result "sfdr.txt: the record starts at 4.2e-7 s, not at the first sample at 4.199999714055e-7 s"

test sfdr-post-stop-out "an end 1.1 parts in 10^9 of stop before the last sample fails" -body {
    postOf stop_out clock_stop_out.txt
} -result "sfdr.txt: the record ends at 2.5995e-5 s, not at the last sample at 2.59950000285945e-5 s"

# SINK_STARVED STAND-IN
# signoff runs no fault on the stretch row sfdr, so the sink_starved patch is
# held to a short record of the same deck: 64 samples with the tone in bin 17
# (10.625 MHz) at tt, on the netlist and on a patched copy of it.
proc shortRecord {name {patch ""}} {
    global root runs
    set folder [file join $runs $name]
    file delete -force $folder
    file mkdir $folder
    foreach part {netlists benches} {
        file copy [file join $root $part] [file join $folder $part]
    }
    if {$patch ne ""} {
        exec patch -s -p1 -d $folder -i [file join $root tests faults $patch]
    }

    # SHORT DECK
    set channel [open [file join $folder benches bootstrap_sh_sfdr.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    set full {.param period=25n settle=16 count=1024 bin=257 offset=20n}
    set index [lsearch -exact $lines $full]
    if {$index < 0} {
        error "the sfdr deck has no line \"$full\""
    }
    lset lines $index {.param period=25n settle=16 count=64 bin=17 offset=20n}
    set deck [list [lindex $lines 0] {.lib cornerMOShv.lib mos_tt} {.lib cornerCAP.lib cap_typ} \
        {.temp 27} {.param vdd=3.3}]
    foreach line [lrange $lines 1 end] {
        lappend deck [string map [list {$ROOT} $folder] $line]
    }
    set path [file join $folder sfdr_short.sp]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel

    set cells {}
    foreach cell {hvn_finger hvp_finger cmim_unit} {
        lappend cells [file join $root cells $cell.spice]
    }
    lappend cells [file join $folder netlists bootstrap_sh.spice]
    set run [file join $folder run]
    germid::bench::run $path $cells $run {}
    set lines [germid::sample::post $run sfdr]
    if {![regexp -line {^sfdr_db = (\S+)$} $lines -> sfdr]} {
        error "no sfdr_db in: $lines"
    }
    return $sfdr
}

test sfdr-sink-clean "a short record of the netlist at tt holds 60 dB" -body {
    set sfdr [shortRecord clean]
    expr {$sfdr >= 60 ? "held" : "$sfdr dB"}
} -result held

test sfdr-sink-starved "with the sink cut to a quarter the short record falls under 60 dB" -body {
    set sfdr [shortRecord starved sink_starved.patch]
    expr {$sfdr < 60 ? "caught" : "$sfdr dB"}
} -result caught

cleanupTests
