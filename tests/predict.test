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

# EXTRACTED COMPARISON
# The extracted figures of good.csv: f_upper is 35, 36, 22 and 52 MHz at the
# four corners. Each prediction equals the extracted figure, except f_upper
# at the factor given, hd3 at -40 dBc and idd at 100 uA.
set extractedCases [file join $root tests cases predict_extracted]
proc extractedPredictions {factors} {
    set predictions [dict create]
    foreach condition {tt_3.3_27 ss_3.0_-40 ss_3.0_125 ff_3.6_-40} \
            gain {25.2 26.7 25.6 24.7} noise {19.9 15.9 27.1 15.0} fl {0.206 0.271 0.179 0.244} \
            fu {35 36 22 52} factor $factors {
        dict set predictions $condition [dict create gain_10mhz_db $gain noise_uv $noise f_lower_mhz $fl \
            f_upper_mhz [expr {$factor * $fu}] hd3_dbc -40 idd_ua 100]
    }
    return $predictions
}
proc statuses {results figure} {
    set found {}
    foreach result $results {
        if {[dict get $result figure] eq $figure} {
            lappend found [dict get $result condition] [dict get $result status]
        }
    }
    return $found
}

# The prediction 1.21 and 1.19 times the extracted f_upper, then 0.79 and 0.81 times
test predict-extracted "f_upper is held within 20 % of the extracted figure, above and below" -body {
    set results [germid::predict::extracted [extractedPredictions {1.21 1.19 0.79 0.81}] \
        [list [file join $extractedCases good.csv] $limits]]
    list [llength $results] [lsort -unique [lmap result $results {dict get $result sizing}]] \
        [statuses $results f_upper_mhz] [lsort -unique [concat [statuses $results hd3_dbc] [statuses $results idd_ua]]]
} -result {24 extracted {tt_3.3_27 miss ss_3.0_-40 within ss_3.0_125 miss ff_3.6_-40 within} {ff_3.6_-40 shown ss_3.0_-40 ss_3.0_125 tt_3.3_27}}

test predict-extracted-tolerances "gain, noise and f_lower keep their tolerances in the extracted comparison" -body {
    set predictions [extractedPredictions {1 1 1 1}]
    dict set predictions tt_3.3_27 gain_10mhz_db [expr {25.2 + 1.51}]
    dict set predictions ss_3.0_-40 gain_10mhz_db [expr {26.7 - 1.49}]
    dict set predictions ss_3.0_125 noise_uv [expr {27.1 * 1.26}]
    dict set predictions ff_3.6_-40 noise_uv [expr {15.0 * 0.76}]
    dict set predictions ss_3.0_-40 f_lower_mhz [expr {0.271 * 1.51}]
    dict set predictions tt_3.3_27 f_lower_mhz [expr {0.206 / 1.49}]
    set results [germid::predict::extracted $predictions [list [file join $extractedCases good.csv] $limits]]
    lmap result $results {
        if {[dict get $result status] ne "miss"} continue
        string cat [dict get $result figure]:[dict get $result condition]
    }
} -result {gain_10mhz_db:tt_3.3_27 f_lower_mhz:ss_3.0_-40 noise_uv:ss_3.0_125}

# A scratch root whose pending list holds one of the two misses and one
# comparison within its tolerance
test predict-extracted-report "misses of the extracted comparison are listed under its name" -body {
    set folder [file join [temporaryDirectory] predict_extracted]
    file delete -force $folder
    file mkdir [file join $folder signoff]
    set channel [open [file join $folder signoff pending] w]
    puts $channel "germid:predict:*    one row for each"
    puts $channel "germid:predict:extracted:f_upper_mhz:ss_3.0_125    listed"
    puts $channel "germid:predict:extracted:f_upper_mhz:ss_3.0_-40    stale"
    close $channel
    set results [germid::predict::extracted [extractedPredictions {1.21 1.19 0.79 0.81}] \
        [list [file join $extractedCases good.csv] $limits]]
    germid::predict::report $folder $results
} -cleanup {
    file delete -force $folder
} -output {extracted gain_10mhz_db: prediction minus simulation from +0.00 dB at tt_3.3_27 to +0.00 dB at tt_3.3_27
extracted noise_uv: prediction minus simulation from +0.00 % at tt_3.3_27 to +0.00 % at tt_3.3_27
extracted f_lower_mhz: prediction minus simulation from +0.00 % at tt_3.3_27 to +0.00 % at tt_3.3_27
extracted f_upper_mhz: prediction minus simulation from -21.00 % at ss_3.0_125 to +21.00 % at tt_3.3_27
extracted hd3_dbc: prediction minus simulation from +9.80 dB at ss_3.0_-40 to +14.60 dB at ss_3.0_125
extracted idd_ua: prediction minus simulation from -39.39 % at ff_3.6_-40 to -34.43 % at ss_3.0_-40
miss not in signoff/pending: germid:predict:extracted:f_upper_mhz:tt_3.3_27, predicted 42.35, simulated 35 (+21.0 %)
listed miss: germid:predict:extracted:f_upper_mhz:ss_3.0_125, predicted 17.38, simulated 22 (-21.0 %)
listed in signoff/pending but within its tolerance: germid:predict:extracted:f_upper_mhz:ss_3.0_-40
predict: 24 comparisons, 2 misses, 2 not as listed
} -result 2

test predict-extracted-schematic "a row of a schematic run fails the extracted comparison" -body {
    germid::predict::extracted [extractedPredictions {1 1 1 1}] [list [file join $extractedCases schematic.csv] $limits]
} -returnCodes error -result "[file join $extractedCases schematic.csv]:3: row gain_10mhz at ss_cold is of the 'schematic' netlist, not the layout"

test predict-extracted-full-schematic "a row of a schematic run fails in the full grid's run too" -body {
    germid::predict::extracted [extractedPredictions {1 1 1 1}] \
        [list [file join $extractedCases good.csv] $limits [file join $extractedCases schematic.csv] $limits]
} -returnCodes error -result "[file join $extractedCases schematic.csv]:3: row gain_10mhz at ss_cold is of the 'schematic' netlist, not the layout"

test predict-extracted-missing "a missing values file fails the extracted comparison" -body {
    germid::predict::extracted [extractedPredictions {1 1 1 1}] [list [file join $extractedCases none.csv] $limits]
} -returnCodes error -result "[file join $extractedCases none.csv]: no such file"

test predict-extracted-garbled "a row without its netlist column fails the extracted comparison" -body {
    germid::predict::extracted [extractedPredictions {1 1 1 1}] [list [file join $extractedCases garbled.csv] $limits]
} -returnCodes error -result "[file join $extractedCases garbled.csv]:7: 4 fields, not 5"

test predict-extracted-garbled-value "a garbled value fails the extracted comparison" -body {
    germid::predict::extracted [extractedPredictions {1 1 1 1}] [list [file join $extractedCases garbled_value.csv] $limits]
} -returnCodes error -result "[file join $extractedCases garbled_value.csv]:7: row f_upper is not a finite number: 3x6"

# WIRING
# The sums of amp.spice are in its comment lines: G1 and G2 200 fF, 120 fF
# apart from the other plates of their CIN, G3 and G4 60 fF, OUTN 50.5 fF
# and OUTP 49.5 fF. The design below estimates each net within a factor of
# 1.5 of them; each output is estimated as 8 + (36 + 10) * 0.9 = 49.4 fF.
set wiringCases [file join $root tests cases predict_wiring]
set wiringDesign [dict create input_gate_wiring 110e-15 load_gate_wiring 60e-15 \
    output_wiring 8e-15 drain_wiring 0.9e-15 output_budget 50e-15]
set wiringSizing [dict create \
    candidate {input_fingers 36 tail_fingers 28 load_fingers 10 load_nser 1 cin_units 76 cc_units 2} \
    capacitors {
        CIN1 {cell cmim_unit units 76 top G1 bottom INP}
        CIN2 {cell cmim_unit units 76 top G2 bottom INN}
        CC1 {cell cmim_unit units 2 top G3 bottom G4}
        CC2 {cell cmim_unit units 2 top G4 bottom G3}
    }]
proc wiring {changes {netlist amp.spice} {sizing ""}} {
    global root wiringCases wiringDesign wiringSizing
    if {$sizing eq ""} {
        set sizing $wiringSizing
    }
    germid::predict::wiring $root cmut_amp [dict merge $wiringDesign $changes] $sizing [file join $wiringCases $netlist]
}
proc verdicts {results} {
    lmap result $results {
        string cat [germid::predict::key $result] " " [dict get $result status]
    }
}

test predict-wiring "each net is within its estimate, and each output is held to its budget" -body {
    set results [wiring {}]
    list [verdicts $results] [lmap result $results {
        string cat [format %.4g [expr {[dict get $result predicted] * 1e15}]] / [format %.4g [expr {[dict get $result simulated] * 1e15}]]
    }]
} -result {{{germid:predict:wiring:G1 within} {germid:predict:wiring:G2 within} {germid:predict:wiring:G3 within}\
 {germid:predict:wiring:G4 within} {germid:predict:wiring:OUTN within} {germid:predict:wiring:budget:OUTN miss}\
 {germid:predict:wiring:OUTP within} {germid:predict:wiring:budget:OUTP within}}\
 {110/120 110/120 60/60 60/60 49.4/50.5 50/50.5 49.4/49.5 50/49.5}}

# The load gates' estimate at 1.51 and 1.49 times their 60 fF, then 1.51
# and 1.49 times less
foreach {direction factor expected} {
    over 1.51 miss
    over 1.49 within
    under 1.51 miss
    under 1.49 within
} {
    set estimate [expr {$direction eq "over" ? 60e-15 * $factor : 60e-15 / $factor}]
    test predict-wiring-$direction-[expr {$expected eq "miss" ? "out" : "in"}] \
            "an estimate $factor times $direction the extraction is $expected" -body {
        set results [wiring [dict create load_gate_wiring $estimate]]
        lmap result $results {
            if {[dict get $result figure] ni {G3 G4}} continue
            dict get $result status
        }
    } -result [list $expected $expected]
}

test predict-wiring-output-estimate "an output's estimate counts the input and load fingers" -body {
    set design [dict create output_wiring 0 drain_wiring [expr {50.5e-15 * 1.51 / 46}]]
    lmap result [wiring $design] {
        if {[dict get $result figure] ne "OUTN" || [dict get $result condition] ne "estimate"} continue
        list [format %.4g [expr {[dict get $result predicted] * 1e15}]] [dict get $result status]
    }
} -result {{76.25 miss}}

# OUTN holds 50.5 fF, OUTP 49.5 fF
test predict-wiring-budget "an output just over its budget is a miss, one just under is not" -body {
    lmap result [wiring {}] {
        if {[dict get $result condition] ne "budget"} continue
        string cat [dict get $result figure] " " [dict get $result status]
    }
} -result {{OUTN miss} {OUTP within}}

# An estimate of 110 fF is within 1.5 of the 120 fF apart from INP, and not
# of the 200 fF of all of G1
test predict-wiring-apart "an input gate is measured apart from the other plate of its CIN" -body {
    set path [file join $wiringCases amp.spice]
    set couplings [germid::wiring::couplings $path]
    set results [wiring {}]
    list [format %.4g [expr {[germid::wiring::total $couplings G1] * 1e15}]] \
        [germid::predict::within factor 1.5 110e-15 [germid::wiring::total $couplings G1]] \
        [lrange [verdicts $results] 0 1]
} -result {200 0 {{germid:predict:wiring:G1 within} {germid:predict:wiring:G2 within}}}

test predict-wiring-plates "the other plate is taken from the sizing's capacitors" -body {
    set sizing $wiringSizing
    dict set sizing capacitors CIN1 {cell cmim_unit units 76 top INP bottom G1}
    dict set sizing capacitors CIN2 {cell cmim_unit units 76 top G2 bottom INP}
    lmap result [lrange [wiring {} amp.spice $sizing] 0 1] {
        list [dict get $result figure] [format %.4g [expr {[dict get $result simulated] * 1e15}]] [dict get $result status]
    }
} -result {{G1 120 within} {G2 196 miss}}

test predict-wiring-no-cin "an input gate on no CIN fails" -body {
    set sizing $wiringSizing
    dict unset sizing capacitors CIN2
    wiring {} amp.spice $sizing
} -returnCodes error -result "[file join $root build cmut_amp sizing.tcl]: G2 is on no CIN capacitor"

test predict-wiring-missing "a missing netlist fails, naming it" -body {
    wiring {} none.spice
} -returnCodes error -result "[file join $wiringCases none.spice]: no such netlist; signoff run signoff/cmut_amp.toml writes it"

test predict-wiring-no-net "a netlist without one of the nets fails" -body {
    wiring {} no_g4.spice
} -returnCodes error -result "[file join $wiringCases no_g4.spice]: no net G4"

test predict-wiring-no-budget "a design without an output budget fails" -body {
    germid::predict::wiring $root cmut_amp [dict remove $wiringDesign output_budget] $wiringSizing \
        [file join $wiringCases amp.spice]
} -returnCodes error -result "[file join $root designs cmut_amp.tcl]: no output_budget"

# A scratch root whose pending list holds a miss of each kind and a budget
# that is met
test predict-wiring-report "wiring prints a line a net and lists its misses like the others" -body {
    set folder [file join [temporaryDirectory] predict_wiring]
    file delete -force $folder
    file mkdir [file join $folder signoff]
    set channel [open [file join $folder signoff pending] w]
    puts $channel "germid:predict:*    one row for each"
    puts $channel "germid:predict:wiring:G3    listed"
    puts $channel "germid:predict:wiring:budget:OUTN    listed"
    puts $channel "germid:predict:wiring:budget:OUTP    met"
    close $channel
    germid::predict::report $folder [wiring [dict create load_gate_wiring 90.6e-15]]
} -cleanup {
    file delete -force $folder
} -output {wiring G1: estimate 110.00 fF, extracted 120.00 fF (-8.3 %)
wiring G2: estimate 110.00 fF, extracted 120.00 fF (-8.3 %)
wiring G3: estimate 90.60 fF, extracted 60.00 fF (+51.0 %)
wiring G4: estimate 90.60 fF, extracted 60.00 fF (+51.0 %)
wiring OUTN: estimate 49.40 fF, extracted 50.50 fF (-2.2 %)
wiring OUTP: estimate 49.40 fF, extracted 49.50 fF (-0.2 %)
listed miss: germid:predict:wiring:G3, estimate 90.60 fF, extracted 60.00 fF (+51.0 %)
miss not in signoff/pending: germid:predict:wiring:G4, estimate 90.60 fF, extracted 60.00 fF (+51.0 %)
listed miss: germid:predict:wiring:budget:OUTN, extracted 50.50 fF, budget 50.00 fF
listed in signoff/pending but within its tolerance: germid:predict:wiring:budget:OUTP
predict: 8 comparisons, 3 misses, 2 not as listed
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

# NOISE_SQUARE ON ITS CASE
# germid's noise of load_dominated at the case conditions, as predict runs it
set caseNoise {
    proc caseNoise {root} {
        set design [germid::cmut_amp::schematic [germid::size::design $root cmut_amp]]
        set limitsPath [file join $root [dict get $design limits]]
        set limits [germid::limits::read $limitsPath]
        lassign [germid::size::split_rows cmut_amp [germid::size::rows $limits $limitsPath]] rows
        set conditions {}
        foreach condition [germid::size::conditions $limits $rows $limitsPath] {
            if {[dict get $condition vdd] == [dict get $germid::predict::caseConditions vdd]
                    && [dict get $condition temp] == [dict get $germid::predict::caseConditions temp]} {
                lappend conditions $condition
            }
        }
        set path [file join $root tests cases predict load_dominated.tcl]
        lassign [germid::predict::candidate [germid::predict::read_case $path] $path] candidate caps
        set predictions [germid::predict::predictions $design $candidate $caps \
            [germid::size::open_tables $root $conditions]]
        set noise {}
        dict for {name figures} $predictions {
            dict set noise $name [dict get $figures noise_uv]
        }
        return $noise
    }
}
eval $caseNoise

# The child loads germid and then the patched equations over them
test predict-load-dominated-fault "load_dominated's predicted noise falls at least 35 % under noise_square at one condition" -setup {
    set folder [file join $root build tests scratch noise_square]
    file delete -force $folder
    file mkdir [file join $folder lib germid]
    file copy [file join $root lib germid cmut_amp.tcl] [file join $folder lib germid]
    exec patch -p1 -s -d $folder -i [file join $root tests faults noise_square.patch]
    set child [interp create]
} -body {
    $child eval [list set auto_path $auto_path]
    $child eval {package require germid}
    $child eval [list source [file join $folder lib germid cmut_amp.tcl]]
    $child eval $caseNoise
    set patched [$child eval [list caseNoise $root]]
    set plain [caseNoise $root]
    set largest 0
    dict for {name noise} $plain {
        set largest [expr {max($largest, 1 - [dict get $patched $name] / $noise)}]
    }
    list [dict size $plain] [expr {$largest >= 0.35}]
} -cleanup {
    interp delete $child
    file delete -force $folder
} -result {5 1}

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
