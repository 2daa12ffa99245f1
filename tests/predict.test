package require tcltest
namespace import ::tcltest::*
package require germid

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases predict_values]
set limits [germid::limits::read [file join $root signoff cmut_amp.limits.toml]]

# TOLERANCES
# Each bound just inside and just past, with the prediction above and below
foreach {name kind bound predicted simulated expected} {
    gain-above-in difference 1.5 21.49 20 1
    gain-above-out difference 1.5 21.51 20 0
    gain-below-in difference 1.5 18.51 20 1
    gain-below-out difference 1.5 18.49 20 0
    noise-above-in ratio 0.25 24.9 20 1
    noise-above-out ratio 0.25 25.1 20 0
    noise-below-in ratio 0.25 15.1 20 1
    noise-below-out ratio 0.25 14.9 20 0
    fl-above-in factor 1.5 0.149 0.1 1
    fl-above-out factor 1.5 0.151 0.1 0
    fl-below-in factor 1.5 0.0668 0.1 1
    fl-below-out factor 1.5 0.0665 0.1 0
    fl-zero factor 1.5 0 0.1 0
} {
    test predict-$name "$kind $bound: $predicted against $simulated" -body {
        germid::predict::within $kind $bound $predicted $simulated
    } -result $expected
}

# JUDGING
proc prediction {gain noise fl} {
    dict create gain_10mhz_db $gain noise_uv $noise f_lower_mhz $fl f_upper_mhz 30 hd3_dbc -50 idd_ua 170
}
proc simulation {gain noise fl} {
    dict create gain_10mhz_db $gain noise_uv $noise f_lower_mhz $fl f_upper_mhz 40 hd3_dbc -48 idd_ua 180
}

test predict-judge "a figure past its tolerance is a miss at its own condition" -body {
    set results [germid::predict::judge s [dict create a [prediction 22 20 0.3] b [prediction 22 26 0.3]] \
        [dict create a [simulation 22 20 0.3] b [simulation 22 20 0.3]] here]
    set misses {}
    foreach result $results {
        if {[dict get $result status] eq "miss"} {
            lappend misses [dict get $result figure]:[dict get $result condition]
        }
    }
    list [llength $results] $misses
} -result {12 noise_uv:b}

test predict-judge-missing "a figure without its simulation fails" -body {
    germid::predict::judge s [dict create a [prediction 22 20 0.3]] \
        [dict create a [dict remove [simulation 22 20 0.3] noise_uv]] values.csv
} -returnCodes error -result "values.csv: no simulated noise_uv at a"

test predict-judge-unsimulated "a condition that was not simulated is not compared" -body {
    set results [germid::predict::judge s [dict create a [prediction 22 20 0.3] b [prediction 22 26 0.3]] \
        [dict create a [simulation 22 20 0.3]] here]
    lsort -unique [lmap result $results {dict get $result condition}]
} -result a

test predict-judge-none "simulations at none of the predicted conditions fail" -body {
    germid::predict::judge s [dict create a [prediction 22 20 0.3]] [dict create c [simulation 22 20 0.3]] values.csv
} -returnCodes error -result "values.csv: no simulation at any condition that s is predicted at"

# RANGES
# Unequal differences in both orders; gain in dB, the rest relative
foreach {name first second} {rising {21 20} {23 20} falling {23 20} {21 20}} {
    test predict-range-$name "least and greatest difference and their conditions, $name" -body {
        set results {}
        foreach condition {a b} pair [list $first $second] {
            lassign $pair predicted simulated
            lappend results [dict create sizing s figure gain_10mhz_db condition $condition \
                predicted $predicted simulated $simulated status within]
            lappend results [dict create sizing s figure noise_uv condition $condition \
                predicted $predicted simulated $simulated status within]
        }
        set ranges [germid::predict::ranges $results]
        list [dict get $ranges gain_10mhz_db] [lmap value [dict get $ranges noise_uv] {
            if {[string is double $value]} {format %.3f $value} else {set value}
        }]
    } -result [expr {$name eq "rising" ? {{1 a 3 b} {0.050 a 0.150 b}} : {{1 b 3 a} {0.050 b 0.150 a}}}]
}

# VALUES FILES
test predict-values "signoff's values are read by condition and figure" -body {
    set values [germid::predict::simulated [file join $cases good.csv] $limits]
    list [dict keys $values] [dict get $values tt_3.3_27 noise_uv] [dict get $values tt_3.3_27 f_upper_mhz]
} -result {tt_3.3_27 19.321 65.411}

test predict-values-missing "a missing values file fails" -body {
    germid::predict::simulated [file join $cases none.csv] $limits
} -returnCodes error -match glob -result "*none.csv: no such file"

test predict-values-empty "an empty values file fails" -body {
    germid::predict::simulated [file join $cases empty.csv] $limits
} -returnCodes error -match glob -result "*empty.csv: empty file"

test predict-values-garbled "a garbled value fails with its line" -body {
    germid::predict::simulated [file join $cases garbled.csv] $limits
} -returnCodes error -match glob -result "*garbled.csv:2: row gain_10mhz is not a finite number: 25.07x9"

test predict-values-where "a condition that is neither CORNER temp=T vdd=V nor CORNER fails" -body {
    germid::predict::simulated [file join $cases where.csv] $limits
} -returnCodes error -match glob -result "*where.csv: condition 'tt at 27 C' is neither 'CORNER temp=T vdd=V' nor 'CORNER'"

# The short form names its conditions by corner alone: ss_cold is ss at
# 3.0 V and -40 C, ff_hot ff at 3.6 V and 125 C in the locked limits
test predict-values-short "a corner's name stands for its process, supply and temperature" -body {
    set values [germid::predict::simulated [file join $cases short.csv] $limits]
    list [lsort [dict keys $values]] [dict get $values ss_3.0_-40 gain_10mhz_db] [dict get $values ff_3.6_125 noise_uv]
} -result {{ff_3.6_125 ss_3.0_-40} 26.859 21.05}

test predict-values-corner "a condition that names no corner of the limits fails" -body {
    germid::predict::simulated [file join $cases corner.csv] $limits
} -returnCodes error -match glob -result "*corner.csv: condition 'xx_cold' names no corner of the limits"

test predict-case-garbled "a sizing case without its capacitor units fails" -body {
    germid::predict::candidate [dict create candidate {input_fingers 8}] case.tcl
} -returnCodes error -result "case.tcl: the candidate has no cin_units"

# REPORT
# A scratch root whose pending list holds one miss and one stale row
test predict-report "listed misses pass, an unlisted miss and a stale row count against the run" -body {
    set folder [file join [temporaryDirectory] predict_report]
    file delete -force $folder
    file mkdir [file join $folder signoff]
    set channel [open [file join $folder signoff pending] w]
    puts $channel "germid:predict:s:noise_uv:a    listed"
    puts $channel "germid:predict:s:noise_uv:c    stale"
    close $channel
    set results [germid::predict::judge s \
        [dict create a [prediction 22 26 0.3] b [prediction 25 20 0.3]] \
        [dict create a [simulation 22 20 0.3] b [simulation 22 20 0.3]] here]
    germid::predict::report $folder $results
} -cleanup {
    file delete -force $folder
} -output {s gain_10mhz_db: prediction minus simulation from +0.00 dB at a to +3.00 dB at b
s noise_uv: prediction minus simulation from +0.00 % at b to +30.00 % at a
s f_lower_mhz: prediction minus simulation from +0.00 % at a to +0.00 % at a
s f_upper_mhz: prediction minus simulation from -25.00 % at a to -25.00 % at a
s hd3_dbc: prediction minus simulation from -2.00 dB at a to -2.00 dB at a
s idd_ua: prediction minus simulation from -5.56 % at a to -5.56 % at a
listed miss: germid:predict:s:noise_uv:a, predicted 26, simulated 20 (+30.0 %)
miss not in signoff/pending: germid:predict:s:gain_10mhz_db:b, predicted 25, simulated 22 (+3.00 dB)
listed in signoff/pending but within its tolerance: germid:predict:s:noise_uv:c
predict: 12 comparisons, 2 misses, 2 not as listed
} -result 2

# FAULTS
# Each patch must still apply to the file it plants its bug in
foreach name {noise_square input_pair} {
    test predict-fault-$name "the $name patch applies to the committed files" -body {
        set patch [file join $root tests faults $name.patch]
        set channel [open $patch r]
        set first [gets $channel]
        close $channel
        list [string match "Deliberate test bug:*" $first] \
            [catch {exec patch -p1 --dry-run -s -d $root -i $patch} output] $output
    } -result {1 0 {}}
}

# FRESHNESS OF SIGNOFF'S RUN
# A root of its own with a netlist, a layout and signoff's report of them
proc freshRoot {report} {
    set folder [file join [temporaryDirectory] fresh]
    file delete -force $folder
    file mkdir [file join $folder netlists] [file join $folder build cmut_amp] [file join $folder build signoff cmut_amp]
    foreach {name text} {netlists/cmut_amp.spice "XM1 D G S B hvn_finger\n" build/cmut_amp/cmut_amp.mag "magic\n"} {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    set channel [open [file join $folder build signoff cmut_amp report.json] w]
    puts $channel $report
    close $channel
    return $folder
}

# sha256 of "XM1 D G S B hvn_finger\n" and of "magic\n", from sha256sum
set netlistHash [string trim [exec sh -c {printf 'XM1 D G S B hvn_finger\n' | sha256sum | cut -d' ' -f1}]]
set magHash [string trim [exec sh -c {printf 'magic\n' | sha256sum | cut -d' ' -f1}]]

test predict-fresh "a run of the netlist and layout in place is fresh" -body {
    germid::predict::fresh [freshRoot "{\"inputs\": {\"netlists/cmut_amp.spice\": \"$netlistHash\", \"build/cmut_amp/cmut_amp.mag\": \"$magHash\"}}"] cmut_amp
} -result {}

test predict-fresh-netlist "a run of another netlist fails" -body {
    germid::predict::fresh [freshRoot "{\"inputs\": {\"netlists/cmut_amp.spice\": \"$magHash\", \"build/cmut_amp/cmut_amp.mag\": \"$magHash\"}}"] cmut_amp
} -returnCodes error -match glob -result "*report.json: signoff ran another netlists/cmut_amp.spice than the one now in place*"

test predict-fresh-layout "a run of another layout fails" -body {
    germid::predict::fresh [freshRoot "{\"inputs\": {\"netlists/cmut_amp.spice\": \"$netlistHash\", \"build/cmut_amp/cmut_amp.mag\": \"$netlistHash\"}}"] cmut_amp
} -returnCodes error -match glob -result "*report.json: signoff ran another build/cmut_amp/cmut_amp.mag than the one now in place*"

test predict-fresh-unread "a run that read no netlist fails" -body {
    germid::predict::fresh [freshRoot "{\"inputs\": {\"build/cmut_amp/cmut_amp.mag\": \"$magHash\"}}"] cmut_amp
} -returnCodes error -match glob -result "*report.json: signoff's run read no netlists/cmut_amp.spice"

set garbled "\{\"inputs\": \{\"netlists"
test predict-fresh-garbled "a report that is not JSON fails" -body {
    germid::predict::fresh [freshRoot $garbled] cmut_amp
} -returnCodes error -match glob -result "*report.json: no inputs in signoff's report"

test predict-fresh-missing "a missing report fails" -body {
    set folder [freshRoot {}]
    file delete [file join $folder build signoff cmut_amp report.json]
    germid::predict::fresh $folder cmut_amp
} -returnCodes error -match glob -result "*report.json: no report of signoff's run*"

cleanupTests
