package require tcltest
namespace import ::tcltest::*
package require germid

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases size]
set design [germid::size::design $root cmut_amp]
set limitsPath [file join $root signoff cmut_amp_full.limits.toml]
set limits [germid::limits::read $limitsPath]
lassign [germid::size::split_rows cmut_amp [germid::size::rows $limits $limitsPath]] rows unpredicted
set conditions [germid::size::open_tables $root [germid::size::conditions $limits $rows $limitsPath]]
set candidate {input_fingers 48 tail_fingers 32 load_fingers 10 load_nser 1 diode_fingers 4
    resistor_nser 16 resistor_chain 1}
set boltzmann 1.380649e-23
set pi [expr {acos(-1)}]

proc condition {name} {
    global conditions
    foreach condition $conditions {
        if {[dict get $condition name] eq $name} {
            return $condition
        }
    }
    error "no condition $name"
}

proc within {value expected tolerance} {
    expr {abs($value / $expected - 1) <= $tolerance}
}

# CONDITIONS
test size-conditions "five corners by three supplies by three temperatures" -body {
    list [llength $conditions] [dict get [lindex $conditions 0] name] [dict get [lindex $conditions end] name]
} -result {45 tt_3.0_-40 fs_3.6_125}

# DC POINT
foreach name {ss_3.0_-40 ff_3.6_125} {
    test size-dc-$name "the DC point at $name reports every headroom constraint, and each holds" -body {
        set point [germid::cmut_amp::point $design $candidate [condition $name]]
        set result {}
        foreach key {headroom_tail headroom_load headroom_pair headroom_diode} {
            lappend result $key [expr {[dict get $point $key] >= 0}]
        }
        set result
    } -result {headroom_tail 1 headroom_load 1 headroom_pair 1 headroom_diode 1}
}

test size-dc-refused "a tail current that pushes M5 out of saturation is refused" -body {
    germid::cmut_amp::point $design [dict replace $candidate input_fingers 1 tail_fingers 120] [condition ss_3.0_-40]
} -returnCodes error -match glob -result "ss_3.0_-40: the tail node falls to -* V, so M5 cannot carry * uA"

test size-dc-refused-score "a candidate refused at one condition scores below zero" -body {
    set result [germid::size::evaluate $design $rows [list [condition ss_3.0_-40] [condition tt_3.3_27]] \
        [dict replace $candidate input_fingers 1 tail_fingers 120]]
    expr {[lindex $result 0] < 0}
} -result 1

test size-figures-refused "a candidate whose figures are refused at one condition scores below zero" -setup {
    rename germid::cmut_amp::figures germid::cmut_amp::figures_kept
    proc germid::cmut_amp::figures {design point args} {
        if {[dict get $point vdd] < 3.1} {
            ::germid::fail cmut_amp "refused here"
        }
        return [germid::cmut_amp::figures_kept $design $point {*}$args]
    }
    rename germid::cmut_amp::point germid::cmut_amp::point_kept
    proc germid::cmut_amp::point {design candidate condition} {
        return [dict replace [germid::cmut_amp::point_kept $design $candidate $condition] vdd [dict get $condition vdd]]
    }
} -body {
    set result [germid::size::evaluate $design $rows [list [condition ss_3.0_-40] [condition tt_3.3_27]] $candidate]
    list [lindex $result 0] [lindex $result 3]
} -cleanup {
    rename germid::cmut_amp::figures {}
    rename germid::cmut_amp::figures_kept germid::cmut_amp::figures
    rename germid::cmut_amp::point {}
    rename germid::cmut_amp::point_kept germid::cmut_amp::point
} -result {-1000000000.0 {ss_3.0_-40 {cmut_amp: refused here}}}

# EQUATIONS AGAINST HAND CALCULATIONS
# A made-up operating point, so that each figure can be worked out on paper
set point [dict create a0 20.0 rout 20e3 cout 200e-15 gateRest 1e-12 loadGateRest 0.5e-12 \
    gmInputDiode 0.25e-6 gdsSink 1e-9 gmLoadDiode 0.25e-6 gm3 0.6e-3 cgd3 0.05e-12 gm1 1e-3 \
    gmId1 15 thermal 4e-17 flicker_pair {0 1 0 1} feedback_input {0 0 1 0 1} feedback_load {0 0 1 0 1} \
    nutLoadDiode 0.04 vsd3 0.4 vdsat3 0.15 vds1 1.2 vdsat1 0.15 idd 160e-6 \
    headroom_tail 0.5 headroom_load 0.1 headroom_pair 0.9 headroom_diode 0.2 vout 2.6 vtail 0.9 vgate 1.8 \
    sinkInput 10e-9 tail 150e-6 resistor 60e3 vsgInputDiode 0.42 vsgLoadDiode 0.41 \
    gateOwn 0.6e-12 miller 0.02e-12 loadCouple 0.03e-12]
# load current 100 uA + 30 uS x - 20 uA/V^3 x^3 at x volts from its bias
proc cubicLoad {} {
    set curve {}
    for {set step -6} {$step <= 12} {incr step} {
        set x [expr {$step * 0.05}]
        lappend curve $x [expr {100e-6 + 30e-6 * $x - 20e-6 * $x * $x * $x}]
    }
    return $curve
}
dict set point loadCurve [cubicLoad]
set units [expr {int(9e-12 / [dict get $design unit_cap])}]
set cin [expr {$units * [dict get $design unit_cap]}]
set figures [germid::cmut_amp::figures $design $point $units 10]

test size-hand-divider "divider and mid-band gain: A0 CIN / (CIN + gate load)" -body {
    set divider [expr {$cin / ($cin + 1e-12)}]
    list [within [dict get $figures divider] $divider 1e-9] [within [dict get $figures a0] 20.0 1e-12]
} -result {1 1}

test size-hand-fh "upper corner (1 / Rout + gm1 Cm / (CIN + own) + gm3 Cl / (2 CC + load gate)) / (2 pi Cout)" -body {
    set cc [expr {20 * [dict get $design unit_cap]}]
    set feedback [expr {1e-3 * 0.02e-12 / ($cin + 0.6e-12) + 0.6e-3 * 0.03e-12 / (2 * $cc + 0.5e-12)}]
    list [within [dict get $figures feedback_us] [expr {$feedback * 1e6}] 1e-9] \
        [within [dict get $figures f_upper_mhz] [expr {(1 / 20e3 + $feedback) / (2 * $pi * 200e-15) / 1e6}] 1e-9]
} -result {1 1}

test size-hand-gain "gain at 10 MHz: A0 times the divider over 1 + Rout gm3 Cl / (2 CC + load gate), through both sections and the pole" -body {
    set divider [expr {$cin / ($cin + 1e-12)}]
    set cc [expr {2 * 10 * [dict get $design unit_cap]}]
    set loadFeedback [expr {0.6e-3 * 0.03e-12 / (2 * $cc + 0.5e-12)}]
    set fin [expr {[dict get $figures fin_mhz] * 1e6}]
    set fload [expr {[dict get $figures fload_mhz] * 1e6}]
    set fh [expr {[dict get $figures f_upper_mhz] * 1e6}]
    set low [germid::cmut_amp::low_response 10e6 $fin [expr {$fload / 13.0}] $fload]
    set at10 [expr {20.0 * $divider / (1 + 20e3 * $loadFeedback) * $low / sqrt(1 + pow(10e6 / $fh, 2))}]
    within [dict get $figures gain_10mhz_db] [expr {20 * log10($at10)}] 1e-9
} -result 1

test size-hand-fin "input loop corner (gmf3 (1 + A0) + gds) / (2 pi (CIN + gate load))" -body {
    within [dict get $figures fin_mhz] [expr {(0.25e-6 * 21 + 1e-9) / (2 * $pi * ($cin + 1e-12)) / 1e6}] 1e-9
} -result 1

test size-hand-fload "load loop corner gmf5 (1 + gm3 Rout) / (2 pi (2 CC + gate load))" -body {
    set cc [expr {20 * [dict get $design unit_cap]}]
    within [dict get $figures fload_mhz] [expr {0.25e-6 * 13 / (2 * $pi * (2 * $cc + 0.5e-12)) / 1e6}] 1e-9
} -result 1

test size-hand-fl-both "two equal sections with no zero put fL at 1.5538 times their corner" -body {
    within [germid::cmut_amp::lower_corner 1e5 0 1e5] [expr {1e5 / sqrt(sqrt(2) - 1)}] 1e-6
} -result 1

test size-hand-fl-one "one section alone puts fL at its corner" -body {
    within [germid::cmut_amp::lower_corner 2e5 0 1e-3] 2e5 1e-6
} -result 1

test size-hand-fl-floor "a load loop whose zero sits one decade under its pole adds less than its pole" -body {
    set both [germid::cmut_amp::lower_corner 2e5 1e4 1e5]
    list [expr {$both > 2e5}] [expr {$both < [germid::cmut_amp::lower_corner 2e5 0 1e5]}]
} -result {1 1}

test size-hand-noise "white noise at the gates, referred through CIN over CIN and the gate's own load, over 14 MHz" -body {
    set divider [expr {$cin / ($cin + 0.6e-12)}]
    within [dict get $figures noise_uv] [expr {sqrt(4e-17 / ($divider * $divider) * 14e6) * 1e6}] 1e-4
} -result 1

test size-hand-diode "the least feedback-diode drop is the lesser of the two, in either order" -body {
    set swapped [germid::cmut_amp::figures $design [dict replace $point vsgInputDiode 0.40] $units 10]
    list [dict get $figures diode_vsg_v] [dict get $swapped diode_vsg_v]
} -result {0.41 0.4}

test size-hand-harmonic "a load current cubic in its drain voltage gives -k a^3 / 4 at the third harmonic" -body {
    # x = 0.1 - 0.2 cos t, so k x^3 holds -k 0.2^3 / 4 of cos 3t
    within [germid::cmut_amp::third_harmonic [cubicLoad] 0.1 0.2] [expr {20e-6 * 0.008 / 4}] 0.01
} -result 1

test size-hand-harmonic-range "a swing past the load's curve fails" -body {
    germid::cmut_amp::third_harmonic [cubicLoad] 0.45 0.2
} -returnCodes error -result "cmut_amp: an output swing of 0.200 V runs past the load's curve"

test size-hand-hd3 "hd3 sums the pair's and the loads' third-harmonic currents into the output at 30 MHz" -body {
    set divider [expr {$cin / ($cin + 1e-12)}]
    set at10 [expr {pow(10, [dict get $figures gain_10mhz_db] / 20)}]
    set amplitude [expr {0.02 * $at10 / 2}]
    set shift [expr {0.04 * [germid::cmut_amp::log_bessel_i0 [expr {$amplitude / 0.04}]]}]
    set conductance [expr {1 / 20e3 + [dict get $figures feedback_us] * 1e-6}]
    set pair [expr {-pow(0.02 * $divider * 15, 2) / 96 * $amplitude * hypot($conductance, 2 * $pi * 10e6 * 200e-15)}]
    set load [germid::cmut_amp::third_harmonic [cubicLoad] $shift $amplitude]
    set expected [expr {20 * log10(abs($pair + $load) / hypot($conductance, 2 * $pi * 30e6 * 200e-15) / $amplitude)}]
    list [within [dict get $figures hd3_dbc] $expected 1e-9] [expr {abs($pair) > 0 && abs($load) > 0}]
} -result {1 1}

test size-hand-idd "supply current passes through in microamps" -body {
    within [dict get $figures idd_ua] 160.0 1e-12
} -result 1

test size-thermal-term "the thermal term is 8 kT gamma (1/gm1 + gm3/gm1^2) plus the output resistor" -body {
    set real [germid::cmut_amp::point $design $candidate [condition tt_3.3_27]]
    dict with real {}
    set kt [expr {$boltzmann * 300.15}]
    set hand [expr {8 * $kt * ($gamma1 / $gm1 + $gamma3 * $gm3 / ($gm1 * $gm1)) + 16 * $kt / ($resistor * $gm1 * $gm1)}]
    list [within $thermal $hand 1e-9] [expr {$gamma1 > 0.5 && $gamma1 < 1.5}]
} -result {1 1}

test size-gamma "gamma of the pair is sid / (4 kT gm) of one finger at its bias" -body {
    set real [germid::cmut_amp::point $design $candidate [condition tt_3.3_27]]
    set handle [dict get [condition tt_3.3_27] nmos]
    set bias [list [dict get $real vgs1] [dict get $real vds1] [dict get $real vtail]]
    set sid [germid::tables::value $handle sid 1 {*}$bias]
    set gm [germid::tables::value $handle gm 1 {*}$bias]
    within [dict get $real gamma1] [expr {$sid / (4 * $boltzmann * 300.15 * $gm)}] 1e-9
} -result 1

test size-rout "Rout = 1 / (gds1 + gds3 + gds of both diodes + 2 / R(MR))" -body {
    set real [germid::cmut_amp::point $design $candidate [condition tt_3.3_27]]
    dict with real {}
    set hand [expr {1.0 / ($gds1 + $gds3 + $gdsInputDiode + $gdsLoadDiode + 2.0 / $resistor)}]
    list [within $rout $hand 1e-12] [within $a0 [expr {$gm1 * $hand}] 1e-12]
} -result {1 1}

test size-tail "M5 carries its current at the solved tail voltage" -body {
    set real [germid::cmut_amp::point $design $candidate [condition tt_3.3_27]]
    dict with real {}
    set n [dict get [condition tt_3.3_27] nmos]
    within $tail [expr {32 * [germid::tables::value $n id 2 $vgsBias $vtail 0]}] 1e-3
} -result 1

test size-cout "Cout sums the load, both drains, both couplings, the wells, a quarter of MR and the wiring" -body {
    set real [germid::cmut_amp::point $design $candidate [condition tt_3.3_27]]
    dict with real {}
    set p [dict get [condition tt_3.3_27] pmos]
    set quarter [expr {[germid::tables::value $p cgg 16 $vout 0.05 [expr {3.3 - $vout}]] / 4}]
    set wiring [expr {[dict get $design output_wiring] + ([dict get $candidate input_fingers] + [dict get $candidate load_fingers]) * [dict get $design drain_wiring]}]
    set hand [expr {100e-15 + $cdb1 + $cdb3 + $miller + $loadCouple + 2 * 3e-15 + $quarter + $wiring}]
    list [within $cout $hand 1e-9] [within $resistorCap $quarter 1e-9] [expr {$cWellInput > 0 && $cWellLoad > 0}]
} -result {1 1 1}

test size-idd "IDD is IBIAS, the tail, four sinks and the reference branch" -body {
    set real [germid::cmut_amp::point $design $candidate [condition tt_3.3_27]]
    dict with real {}
    within $idd [expr {10e-6 + $tail + 2 * $sinkInput + 2 * $sinkLoad + $firstCurrent + $referenceCurrent}] 1e-12
} -result 1

test size-bessel "ln I0 against its series at 2 and its asymptote at 40" -body {
    list [within [germid::cmut_amp::log_bessel_i0 2.0] [expr {log(2.2795853)}] 1e-6] \
        [within [germid::cmut_amp::log_bessel_i0 40.0] [expr {40 - 0.5 * log(2 * $pi * 40) + log(1 + 1 / 320.0 + 9 / 204800.0)}] 1e-6]
} -result {1 1}

# MISSES
# two conditions a and b, and a row's own conditions as the limits give them
set twoConditions [list [dict create name a corner tt vdd 3.3 temp 27] [dict create name b corner ss vdd 3.0 temp -40]]
proc own {args} {
    set keys {}
    foreach condition $args {
        dict set keys [germid::limits::key {*}$condition test] 1
    }
    return $keys
}

test size-misses "a figure past its limit is a miss at its condition, and one inside is not" -body {
    set figures [dict create a [dict create gain_10mhz_db 19.99 f_upper_mhz 30] b [dict create gain_10mhz_db 20.01 f_upper_mhz 24.9]]
    set both [own {tt 3.3 27} {ss 3.0 -40}]
    set twoRows [list [dict create name gain_10mhz short gain_10mhz_db min 20 own $both] [dict create name f_upper short f_upper_mhz min 25 own $both]]
    germid::size::misses $twoRows $twoConditions $figures {}
} -result {gain_10mhz/a 19.99 f_upper/b 24.9}

test size-misses-max "a maximum row misses above its limit" -body {
    set figures [dict create a [dict create noise_uv 40.1] b [dict create noise_uv 39.9]]
    germid::size::misses [list [dict create name noise short noise_uv max 40 own [own {tt 3.3 27} {ss 3.0 -40}]]] $twoConditions $figures {}
} -result {noise/a 40.1}

# LIMITS AND SEARCH
test size-no-binding "a limits file with no binding row fails" -body {
    germid::size::rows [germid::limits::read [file join $cases no_binding.toml]] no_binding.toml
} -returnCodes error -result "no_binding.toml: no binding row"

test size-no-at "a binding row without its conditions fails" -body {
    set path [file join $cases no_at.toml]
    set limits [germid::limits::read $path]
    germid::size::conditions $limits [germid::size::rows $limits $path] no_at.toml
} -returnCodes error -result "no_at.toml: row gain_10mhz has no at table"

test size-too-many "a search space over 10,000 candidates fails" -body {
    germid::size::candidates {a {1 2 3 4 5 6 7 8 9 10} b {1 2 3 4 5 6 7 8 9 10} c {1 2 3 4 5 6 7 8 9 10} d {1 2 3 4 5 6 7 8 9 10} e {1 2}}
} -returnCodes error -result "space: 20000 candidates, more than 10000"

test size-space "the design's search space holds at most 10,000 candidates" -body {
    expr {[llength [germid::size::candidates [dict get $design space]]] <= 10000}
} -result 1

test size-unpredicted "the settle row is not predicted, and says why" -body {
    list [llength $rows] $unpredicted
} -result {6 {settle {no model of the start-up transient; the start-up bench measures it}}}

test size-unnamed-figure "a binding row whose figure the block neither gives nor names fails" -body {
    set extra [dict create name stray figure stray.stray_v short stray_v min 0 at {vdd 3.3 temp 27}]
    germid::size::evaluate $design [list {*}$rows $extra] [list [condition tt_3.3_27]] $candidate
} -returnCodes error -result "cmut_amp: the figures give no stray_v for row stray, and ::germid::cmut_amp::unpredicted does not name it"

# FIGURE NAMES
test size-figure-name "a figure name splits at its first dot" -body {
    list [germid::limits::figure small.gain.10mhz x] [germid::limits::figure bench.sub.figure x]
} -result {{small gain.10mhz} {bench sub.figure}}

test size-figure-two-dots "size and worst read one figure from a two-dot name" -body {
    set path [file join $cases two_dots.toml]
    set row [lindex [germid::size::rows [germid::limits::read $path] $path] 0]
    set result [lindex [germid::worst::report [file join $cases two_dots.csv] $path] 0]
    list [dict get $row short] [dict get $result worst]
} -result {gain.10mhz 20.5}

test size-figure-no-dot "a figure name without a bench fails" -body {
    set path [file join $cases no_dot.toml]
    germid::size::rows [germid::limits::read $path] no_dot.toml
} -returnCodes error -result "no_dot.toml: row gain_10mhz: figure {gain_10mhz_db} is not BENCH.FIGURE"

foreach name {.gain small.} {
    test size-figure-empty-$name "a figure name with an empty bench or figure fails" -body {
        germid::limits::figure $name x
    } -returnCodes error -result "x: figure {$name} is not BENCH.FIGURE"
}

# OWN CONDITIONS
test size-own-conditions "the conditions are those of the rows, not every supply by every temperature" -body {
    set path [file join $cases own_conditions.toml]
    set limits [germid::limits::read $path]
    set names {}
    foreach condition [germid::size::conditions $limits [germid::size::rows $limits $path] $path] {
        lappend names [dict get $condition name]
    }
    set names
} -result {tt_3.3_27 tt_3.0_-40}

test size-own-corners "a row's corners narrow its processes, and two corners of one process give it once" -body {
    set path [file join $cases own_corners.toml]
    set limits [germid::limits::read $path]
    set names {}
    foreach condition [germid::size::conditions $limits [germid::size::rows $limits $path] $path] {
        lappend names [dict get $condition name]
    }
    set names
} -result {tt_3.3_27 tt_3.3_125 ss_3.3_27}

test size-own-misses "a row past its limit only at the other row's condition is no miss" -body {
    set path [file join $cases own_conditions.toml]
    set ownRows [germid::size::rows [germid::limits::read $path] $path]
    set figures [dict create \
        tt_3.3_27 [dict create gain_10mhz_db 21.0 idd_ua 250.0] \
        tt_3.0_-40 [dict create gain_10mhz_db 19.0 idd_ua 200.0]]
    set ownConditions [list [dict create name tt_3.3_27 corner tt vdd 3.3 temp 27] [dict create name tt_3.0_-40 corner tt vdd 3.0 temp -40]]
    list [germid::size::misses $ownRows $ownConditions $figures {}] \
        [germid::size::misses $ownRows $ownConditions [dict replace $figures tt_3.3_27 {gain_10mhz_db 19.5 idd_ua 250.0}] {}]
} -result {{} {gain_10mhz/tt_3.3_27 19.5}}

test size-own-score "a candidate scores on each row at that row's own conditions" -setup {
    rename germid::cmut_amp::constraints germid::cmut_amp::constraints_kept
    proc germid::cmut_amp::constraints {} {}
    rename germid::cmut_amp::figures germid::cmut_amp::figures_kept
    proc germid::cmut_amp::figures {design point args} {
        set values [germid::cmut_amp::figures_kept $design $point {*}$args]
        if {[dict get $point vdd] < 3.1} {
            return [dict replace $values gain_10mhz_db 19.0 idd_ua 200.0]
        }
        return [dict replace $values gain_10mhz_db 21.0 idd_ua 250.0]
    }
    rename germid::cmut_amp::point germid::cmut_amp::point_kept
    proc germid::cmut_amp::point {design candidate condition} {
        return [dict replace [germid::cmut_amp::point_kept $design $candidate $condition] vdd [dict get $condition vdd]]
    }
} -body {
    set path [file join $cases own_conditions.toml]
    set ownRows [germid::size::rows [germid::limits::read $path] $path]
    set result [germid::size::evaluate $design $ownRows [list [condition tt_3.3_27] [condition tt_3.0_-40]] $candidate]
    list [format %.4f [lindex $result 0]] [lindex $result 3]
} -cleanup {
    rename germid::cmut_amp::constraints {}
    rename germid::cmut_amp::constraints_kept germid::cmut_amp::constraints
    rename germid::cmut_amp::figures {}
    rename germid::cmut_amp::figures_kept germid::cmut_amp::figures
    rename germid::cmut_amp::point {}
    rename germid::cmut_amp::point_kept germid::cmut_amp::point
} -result {0.0500 {}}

test size-own-key "a supply of 3 and of 3.0 is one condition" -body {
    expr {[germid::limits::key tt 3 -40 x] eq [germid::limits::key tt 3.0 -40.0 x]}
} -result 1

test size-own-key-garbled "a supply that is not a number fails" -body {
    germid::limits::key tt 3,3 27 x
} -returnCodes error -result "x: not a number: {3,3}"

# DESIGN VARIABLES
test size-design-clash "design variables named like the equations' own fail, each named" -body {
    set folder [file join $root build tests size clash]
    file delete -force $folder
    file mkdir [file join $folder designs]
    set text ""
    foreach path [list [file join $root designs cmut_amp.tcl] [file join $cases clash.tcl]] {
        set channel [open $path r]
        append text [read $channel] \n
        close $channel
    }
    set channel [open [file join $folder designs cmut_amp.tcl] w]
    puts -nonewline $channel $text
    close $channel
    germid::size::design $folder cmut_amp
} -returnCodes error -result "[file join $root build tests size clash designs cmut_amp.tcl]: candidate, cinUnits, pi: named like the cmut_amp equations' own variables; rename them"

test size-design-startup "only the variables that the design sets are kept" -body {
    list [dict exists $design tcl_version] [dict exists $design auto_path] [dict get $design block]
} -result {0 0 cmut_amp}

# LEAF CELLS
test size-nocell "germid size stops at a cell that cells/ does not hold, and names it" -body {
    set folder [file join $root build tests scratch size_nocell]
    file delete -force $folder
    file mkdir [file join $folder designs]
    foreach part {bin lib} {
        file copy [file join $root $part] $folder
    }
    file copy [file join $cases nocell.tcl] [file join $folder designs cmut_amp.tcl]
    set code [catch {exec [file join $folder bin germid] size -j 1 cmut_amp 2>@1} output]
    list $code [regsub {\nchild process exited abnormally$} $output ""]
} -result [list 1 "germid: [file join $root build tests scratch size_nocell designs cmut_amp.tcl]: device M5: no leaf cell nocell_finger, not one of hvn_finger, hvp_finger"]

test size-no-cell "a device without a cell fails" -body {
    germid::size::leaf_cells [dict replace $design devices {M1 {npar 1 nser 1 d A g B s C b D}}]
} -returnCodes error -result "[file join $root designs cmut_amp.tcl]: device M1 has no cell"

test size-capacitor-cell "a capacitor of a transistor's cell fails" -body {
    germid::size::leaf_cells [dict replace $design capacitors {C1 {cell hvn_finger units 1 top A bottom B}}]
} -returnCodes error -result "[file join $root designs cmut_amp.tcl]: capacitor C1: no leaf cell hvn_finger, not one of cmim_unit"

test size-schematics "a leaf cell without its schematic fails" -body {
    germid::size::schematics $design $cases
} -returnCodes error -result "[file join $cases hvn_finger.spice]: no schematic of leaf cell hvn_finger, which M1 uses"

test size-schematics-found "the design's leaf cells all have schematics in cells/" -body {
    germid::size::schematics $design [file join $root cells]
} -result {}

# WORKERS' SCORES
test size-best-later "the greater score wins when it comes later" -body {
    germid::size::best {1 0.25 2 0.5}
} -result 2

test size-best-earlier "the greater score wins when it comes first" -body {
    germid::size::best {1 0.5 2 0.25}
} -result 1

test size-best-tie "of equal scores the earliest candidate wins, in whatever order the workers wrote" -body {
    germid::size::best {3 0.5 1 0.25 2 0.5}
} -result 2

test size-scores "scores of two workers, interleaved, read back by candidate" -body {
    germid::size::scores cmut_amp [list "1 0.5\n3 -1e9\n" "2 0.25\n"] 3
} -result {1 0.5 3 -1e9 2 0.25}

test size-scores-garbled "a garbled worker line fails" -body {
    germid::size::scores cmut_amp [list "1 0.5\n3 O.25\n" "2 0.25\n"] 3
} -returnCodes error -result "cmut_amp: unparsed line from a sizing worker: 3 O.25"

test size-scores-missing "a candidate that no worker scored fails" -body {
    germid::size::scores cmut_amp [list "1 0.5\n" "2 0.25\n"] 3
} -returnCodes error -result "cmut_amp: no sizing worker scored candidate 3 of 3"

cleanupTests
