package require tcltest
namespace import ::tcltest::*
package require germid

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases bench]
set runs [file join $root build tests runs]

# A run folder made of a dc case and a figures case
proc folder {name dc figures} {
    global cases runs
    set folder [file join $runs post_$name]
    file delete -force $folder
    file mkdir $folder
    if {$dc ne ""} {
        file copy [file join $cases $dc] [file join $folder dc.txt]
    }
    if {$figures ne ""} {
        file copy [file join $cases $figures] [file join $folder figures.txt]
    }
    return $folder
}

proc post {name dc figures} {
    global runs
    if {[catch {germid::bench::post [folder $name $dc $figures]} message]} {
        return [string map [list [file join $runs post_$name]/ {}] $message]
    }
    return $message
}

# DC CHECK
# 80 mV is half the least predicted drop of a feedback diode
test bench-dc-81 "one diode at 81 mV passes and the figures are printed" -body {
    post dc81 dc_81.txt figures_gain.txt
} -result "gain_10mhz_db = 24.05"

test bench-dc-79 "one diode at 79 mV prints no figure" -body {
    post dc79 dc_79.txt figures_gain.txt
} -result "dc.txt: wrong DC point: vsg_mf5 is 0.0790 V, under 0.08 V, so no figure is printed"

test bench-dc-first "the least drop is found when it comes first" -body {
    germid::bench::dc_check [file join $cases dc_first.txt]
} -returnCodes error -match glob -result "*: wrong DC point: vsg_mf3 is 0.0790 V*"

test bench-dc-last "the least drop is found when it comes last" -body {
    germid::bench::dc_check [file join $cases dc_last.txt]
} -returnCodes error -match glob -result "*: wrong DC point: vsg_mf6 is 0.0790 V*"

test bench-dc-order "of passing drops the least is returned, early or late in the file" -body {
    list [germid::bench::dc_check [file join $cases dc_81.txt]] \
        [germid::bench::dc_check [file join $cases dc_pass_late.txt]]
} -result {{vsg_mf5 0.081} {vsg_mf6 0.09}}

# BAD OUTPUTS
test bench-dc-missing "a run without dc.txt fails" -body {
    post missing "" figures_gain.txt
} -result "dc.txt: no such output"

test bench-dc-empty "an empty dc.txt fails" -body {
    post empty dc_empty.txt figures_gain.txt
} -result "dc.txt: no figure vsg_mf3"

test bench-dc-three "a dc.txt without one diode fails" -body {
    post three dc_three.txt figures_gain.txt
} -result "dc.txt: no figure vsg_mf6"

test bench-dc-garbled "a garbled drop fails with its line" -body {
    post garbled dc_garbled.txt figures_gain.txt
} -result "dc.txt:2: figure vsg_mf4 has no numeric value: 1.7x0000e-01"

test bench-figures-missing "a run without figures.txt fails" -body {
    post nofigures dc_81.txt ""
} -result "figures.txt: no such output"

test bench-figures-empty "a figures.txt that holds no figure fails" -body {
    post emptyfigures dc_81.txt dc_empty.txt
} -result "figures.txt: no figure"

# START-UP DECK
# The start-up ramp runs under uic, which would start from the nodesets, so
# germid netlist writes an .ic file that zeroes every nodeset node
test bench-startup-ic "the start-up deck takes its .ic lines from germid's file and has none of its own" -body {
    set channel [open [file join $root benches cmut_amp_startup.sp] r]
    set deck [read $channel]
    close $channel
    list [regexp -all -line {^\.include \$ROOT/netlists/cmut_amp\.ic$} $deck] \
        [regexp -all -line -nocase {^\.ic\M} $deck]
} -result {1 0}

test bench-startup-ic-file "the committed .ic file zeroes every node of the committed nodeset" -body {
    set nodes {}
    foreach {file pattern} {nodeset {^\.nodeset v\(([^)]+)\)=} ic {^\.ic v\(([^)]+)\)=0$}} {
        set found {}
        set channel [open [file join $root netlists cmut_amp.$file] r]
        foreach line [split [read $channel] \n] {
            if {[regexp $pattern $line -> node]} {lappend found $node}
        }
        close $channel
        lappend nodes $found
    }
    list [llength [lindex $nodes 0]] [expr {[lindex $nodes 0] eq [lindex $nodes 1]}]
} -result {130 1}

# SMALL-SIGNAL RESPONSE
# tests/cases/bench/responses.tcl writes the responses. bandpass.txt is
# 20 / ((1 + 0.25 MHz / jf) (1 + jf / 40 MHz)). Its squared corners u = f^2
# solve u^2 - (fL^2 + fH^2 + 4 fL fH) u + fL^2 fH^2 = 0, so with
# fL^2 + fH^2 + 4 fL fH = 1640.0625e12 Hz^2 and fL fH = 1e13 Hz^2 they lie at
# 0.246932 and 40.4969 MHz. At 10 MHz the gain is
# 20 * 40 / sqrt(1601) / sqrt(1.0625) = 19.3968, 25.7546 dB.
proc responseOf {name {frequency 10e6}} {
    global cases
    set response [germid::bench::response [file join $cases $name] $frequency]
    list [format %.4f [dict get $response gain_db]] [format %.6g [expr {[dict get $response f_lower] / 1e6}]] \
        [format %.6g [expr {[dict get $response f_upper] / 1e6}]]
}

proc within {value expected tolerance} {
    expr {abs($value / $expected - 1) <= $tolerance ? "within" : "$value against $expected"}
}

test bench-response-hand "gain and both crossings of a band-pass against the hand calculation" -body {
    lassign [responseOf bandpass.txt] gain lower upper
    list [expr {abs($gain - 25.7546) <= 0.01}] [within $lower 0.246932 0.002] [within $upper 40.4969 0.002]
} -result {1 within within}

# lowpass.txt has no zero, so the gain never rises through its corner
test bench-response-no-rise "a response without a lower crossing gives f_lower at the sweep's top, over its row" -body {
    lassign [responseOf lowpass.txt] gain lower upper
    list $lower [within $upper 40 0.002]
} -result {10000 within}

test bench-response-no-fall "a response without an upper crossing gives f_upper at the sweep's bottom, under its row" -body {
    lassign [responseOf highpass.txt] gain lower upper
    list [within $lower 0.25 0.002] $upper
} -result {within 0.0001}

# Peak 1 at 2 MHz, or at 4 MHz with 0.9 at 2 MHz; a second rise through
# 0.707107 after 3 MHz is passed over. Early: rise at 1 + 0.607107 / 0.9 =
# 1.67456 MHz, last fall at 4 + 0.192893 / 0.8 = 4.24112 MHz. Late: rise at
# 1 + 0.607107 / 0.8 = 1.75888 MHz, last fall at 4 + 0.292893 / 0.9 =
# 4.32544 MHz. Both read -6.0206 dB at 3 MHz.
test bench-response-early "with the peak first, the first rise and the last fall" -body {
    responseOf twice_early.txt 3e6
} -result {-6.0206 1.67456 4.24112}

test bench-response-late "with the peak last, the first rise and the last fall" -body {
    responseOf twice_late.txt 3e6
} -result {-6.0206 1.75888 4.32544}

test bench-response-floor "a zero response gives the floored gain and failing crossings" -body {
    responseOf zero.txt
} -result {-240.0000 100 1}

test bench-response-outside "a frequency outside the sweep fails" -body {
    responseOf twice_early.txt 10e6
} -returnCodes error -match glob -result "*twice_early.txt: 10e6 Hz lies outside the sweep from 1000000.0 to 5000000.0 Hz"

test bench-response-missing "a missing response fails" -body {
    responseOf absent.txt
} -returnCodes error -match glob -result "*absent.txt: no such wave"

test bench-response-empty "an empty response fails" -body {
    responseOf dc_empty.txt
} -returnCodes error -match glob -result "*dc_empty.txt: empty wave"

test bench-response-garbled "a garbled gain fails with its line" -body {
    responseOf garbled_response.txt
} -returnCodes error -match glob -result "*garbled_response.txt:3: not a number: 1.2x3"

test bench-response-negative "a negative gain magnitude fails with its line" -body {
    responseOf negative_response.txt
} -returnCodes error -match glob -result "*negative_response.txt:3: gain magnitude -1.0 is negative"

test bench-response-header "a record over time is no response" -body {
    responseOf header_response.txt
} -returnCodes error -match glob -result "*header_response.txt:1: no header \"frequency NAME\" before the points (set wr_vecnames)"

# INPUT-REFERRED NOISE
# flat_noise.txt: 5 nV/sqrt(Hz) over 14 MHz is 5e-9 * sqrt(14e6) = 18.7083 uV.
# flicker_noise.txt: 1e-16 V^2/Hz * 1 MHz / f integrates to 1e-10 * ln 15,
# 16.4562 uV.
proc noiseOf {name {from 1e6} {to 15e6}} {
    global cases
    format %.4f [expr {[germid::bench::noise [file join $cases $name] $from $to] * 1e6}]
}

test bench-noise-flat "a flat density against the hand calculation" -body {
    noiseOf flat_noise.txt
} -result 18.7083

test bench-noise-flicker "a 1/f power density against the hand calculation" -body {
    noiseOf flicker_noise.txt
} -result 16.4562

test bench-noise-short "points that end under 15 MHz fail" -body {
    noiseOf short_noise.txt
} -returnCodes error -match glob -result "*short_noise.txt: the points from 1000000.0 to 14962356.56094434 Hz do not span the band from 1e6 to 15e6 Hz"

test bench-noise-zero "a density of zero fails with its line" -body {
    noiseOf zero_noise.txt 1e6 1.5e7
} -returnCodes error -match glob -result "*zero_noise.txt:3: noise density 0.0 is not positive"

test bench-noise-missing "a missing density file fails" -body {
    noiseOf absent.txt
} -returnCodes error -match glob -result "*absent.txt: no such wave"

test bench-noise-garbled "a garbled density file fails with its line" -body {
    noiseOf garbled_response.txt
} -returnCodes error -match glob -result "*garbled_response.txt:3: not a number: 1.2x3"

# The whole post script on a run folder of the small deck's files; the
# crossings read within 0.2 % of the hand calculation above
test bench-small-post "the small deck's figures from its op, response and noise" -body {
    set folder [folder small dc_81.txt figures_small.txt]
    file copy [file join $cases bandpass.txt] [file join $folder response.txt]
    file copy [file join $cases flat_noise.txt] [file join $folder noise.txt]
    germid::bench::post $folder response 10e6 noise 1e6:15e6
} -result "idd_ua = 157.625
diode_vsg_v = 0.081
gain_10mhz_db = 25.7546
f_upper_mhz = 40.5163
f_lower_mhz = 0.247221
noise_uv = 18.7083"

test bench-small-post-band "a noise band not given as FROM:TO fails" -body {
    set folder [folder smallband dc_81.txt figures_small.txt]
    germid::bench::post $folder noise 1e6-15e6
} -returnCodes error -result "post: noise band 1e6-15e6 is not FROM:TO in Hz"

# SHORTED OUTPUTS ON THE SCHEMATIC
# signoff will not extract a layout whose ports OUTP and OUTN are shorted, so
# the outputs_shorted_gain fault finds no gain to fail. Here the small deck
# runs under signoff sim on the committed netlist with OUTN joined to OUTP
# inside the block, and on the netlist as it is. A run without a gain fails
# the row as a low gain does.
proc gainOf {name shorted} {
    global root runs
    set folder [file join $runs gain_$name]
    file delete -force $folder
    file mkdir [file join $folder netlists]
    foreach part {benches cells signoff} {
        file link -symbolic [file join $folder $part] [file join $root $part]
    }
    foreach kind {nodeset ic} {
        file copy [file join $root netlists cmut_amp.$kind] [file join $folder netlists]
    }
    set channel [open [file join $root netlists cmut_amp.spice] r]
    set lines [split [read $channel] \n]
    close $channel
    set inside 0
    set text {}
    foreach line $lines {
        if {[string match {.subckt cmut_amp *} $line]} {
            set inside 1
        } elseif {[string match {.ends cmut_amp*} $line]} {
            set inside 0
        } elseif {$inside && $shorted} {
            set line [regsub -all {\mOUTN\M} $line OUTP]
        }
        lappend text $line
    }
    set channel [open [file join $folder netlists cmut_amp.spice] w]
    puts $channel [join $text \n]
    close $channel
    catch {exec sh -c {cd "$1" && signoff sim signoff/cmut_amp.toml small --schematic --corner tt} sh $folder} output
    set values [file join $folder build signoff cmut_amp.sim.small spec values.csv]
    if {![file exists $values]} {
        error "no values: [lindex [split [string trim $output] \n] end]"
    }
    set channel [open $values r]
    set rows [lsearch -all -inline [split [string trim [read $channel]] \n] gain_10mhz,*]
    close $channel
    if {[llength $rows] == 0} {
        return none
    }
    if {[llength $rows] != 1} {
        error "not one gain in $values"
    }
    return [lindex [split [lindex $rows 0] ,] 2]
}

# ngspice finds no DC point for the shorted block (node ibias), so the run
# prints no gain rather than a floored one
test bench-gain-shorted "shorted outputs give the gain row no passing value" -body {
    set gain [gainOf shorted 1]
    expr {$gain eq "none" || $gain < 20}
} -result 1

test bench-gain-intact "the same run on the netlist as it is reads over the row" -body {
    expr {[gainOf intact 0] > 20}
} -result 1

cleanupTests
