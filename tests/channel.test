package require tcltest
namespace import ::tcltest::*
package require germid

set root [file dirname [file dirname [file normalize [info script]]]]

# Second review of the plan, case 1: bootstrap_sh holds its input on 1 pF
# (plus 100 fF of wiring) and tracks for 12.5 ns, so the amplifier must settle
# a step to 1 % in that time (a time constant of 2.7 ns at most), at a common
# mode inside the sample-and-hold's input range of 1.25 to 2.05 V.
test channel-drive "cmut_amp settles into the hold capacitor at the sample-and-hold's common mode" -body {
    set cells {}
    foreach cell {hvn_finger hvp_finger cmim_unit} {
        lappend cells [file join $root cells $cell.spice]
    }
    lappend cells [file join $root netlists cmut_amp.spice]
    set figures [germid::bench::run [file join $root tests cases channel drive.sp] $cells \
        [file join $root build tests runs channel_drive] {vcm tau}]
    list [expr {[dict get $figures tau] <= 2.7e-9}] [expr {[dict get $figures vcm] >= 1.25 && [dict get $figures vcm] <= 2.05}]
} -result {1 1}

cleanupTests
