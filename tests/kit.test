package require tcltest
namespace import ::tcltest::*
package require germid

test kit-installed "the kit's .spiceinit is found" -body {
    file tail [germid::kit::spiceinit ihp-sg13g2]
} -result .spiceinit

test kit-unknown "a kit that is not installed fails" -body {
    germid::kit::root nokit
} -returnCodes error -match glob -result "nokit: no such kit under *"

test kit-unknown-run "a run on a kit that is not installed fails" -body {
    germid::ngspice::run [file join [file dirname [file normalize [info script]]] cases figures good.out] \
        [file join [file dirname [file dirname [file normalize [info script]]]] build tests runs nokit] nokit
} -returnCodes error -match glob -result "nokit: no such kit under *"

cleanupTests
