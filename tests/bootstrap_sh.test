package require tcltest
namespace import ::tcltest::*
package require germid

set root [file dirname [file dirname [file normalize [info script]]]]

# BOOST
# (3.3 - 0.6) * 600 / (600 + 120) = 2.25 V
test bootstrap-boost-hand "the boost shares CB's charge with the gate's load" -body {
    format %.4f [germid::bootstrap_sh::boost 3.3 0.6 600e-15 120e-15]
} -result 2.2500

# The committed netlist is candidate 577 with 3 CB and 7 CH units; germid's
# clocked boost at tt, 3.3 V, 27 C against the mid-track gate drop of a
# transient of that netlist, within 15 %
test bootstrap-boost-transient "the predicted boost agrees with a transient of the netlist" -body {
    set channel [open [file join $root netlists bootstrap_sh.spice] r]
    set header [gets $channel]
    close $channel
    if {![string match "*candidate 577 of *" $header]} {
        error "netlists/bootstrap_sh.spice is not candidate 577: $header"
    }
    lassign [germid::size::setup $root bootstrap_sh] design rows unpredicted conditions candidates
    set candidate {follower_fingers 10 sink_chains 12 switch_fingers 4 charge_fingers 8 boost_fingers 2 boost_ratio 4}
    foreach condition $conditions {
        if {[dict get $condition name] eq "tt_3.3_27"} {
            set point [germid::bootstrap_sh::point [germid::bootstrap_sh::schematic $design] $candidate $condition]
            set predicted [dict get [germid::bootstrap_sh::figures [germid::bootstrap_sh::schematic $design] $point 3 7] boost_v]
        }
    }
    set cells {}
    foreach cell {hvn_finger hvp_finger cmim_unit} {
        lappend cells [file join $root cells $cell.spice]
    }
    lappend cells [file join $root netlists bootstrap_sh.spice] [file join $root netlists bootstrap_sh.nodeset]
    set figures [germid::bench::run [file join $root tests cases bootstrap_sh boost.sp] $cells \
        [file join $root build tests runs bootstrap_boost] {boost}]
    set simulated [dict get $figures boost]
    set error [expr {$predicted / $simulated - 1}]
    if {abs($error) > 0.15} {
        error "predicted [format %.3f $predicted] V, simulated [format %.3f $simulated] V"
    }
    expr {$simulated > 1.0}
} -result 1

# STRESS
# With VDD - VL = 3.2 V and CB = 310 fF on 10 fF the boost is 3.1 V, so a hold
# step of 0.19 V gives 3.29 V and one of 0.21 V gives 3.31 V
test bootstrap-stress-inside "a sizing predicted 10 mV under the rating is kept" -body {
    lassign [germid::bootstrap_sh::stress 3.6 0.4 310e-15 10e-15 1.5 0.19] volts term
    germid::bootstrap_sh::refuse ff_3.6_125 [dict create gate_stress_v $volts stress_term $term]
    format "%.3f %d" $volts $term
} -result {3.290 1}

test bootstrap-stress-past "a sizing predicted 10 mV over the rating is refused, naming the device and condition" -body {
    lassign [germid::bootstrap_sh::stress 3.6 0.4 310e-15 10e-15 1.5 0.21] volts term
    germid::bootstrap_sh::refuse ff_3.6_125 [dict create gate_stress_v $volts stress_term $term]
} -returnCodes error -result "ff_3.6_125: predicted stress 3.310 V on MW gate-drain, over the 3.3 V rating"

# The top plate above VDD outweighs the switch: 2.3 + 3.1 - 3.6 = 1.8 V
# against 3.29 V, so the hold term (3.4 V) wins over both
test bootstrap-stress-hold "the hold phase sets the stress when VL is low" -body {
    lassign [germid::bootstrap_sh::stress 3.6 0.2 310e-15 30e-15 2.3 0.0] volts term
    format "%.3f %d" $volts $term
} -result {3.400 2}

test bootstrap-greatest "the greatest stress is picked in either order" -body {
    list [germid::bootstrap_sh::greatest {{3.1 1} {3.2 2}}] [germid::bootstrap_sh::greatest {{3.2 2} {3.1 1}}] \
        [germid::bootstrap_sh::greatest {{3.2 1} {3.2 2}}]
} -result {{3.2 2} {3.2 2} {3.2 1}}

cleanupTests
