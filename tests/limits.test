package require tcltest
namespace import ::tcltest::*
package require germid

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases limits]

test limits-leaf "the leaf cells' rows are read from the locked copy" -body {
    set limits [germid::limits::read [file join $root signoff leaf_cells.limits.toml]]
    set row [germid::limits::spec $limits cmim_c_ratio here]
    list [dict get $row min] [dict get $row max]
} -result {0.98 1.1}

test limits-missing-row "a row that the file lacks fails" -body {
    set limits [germid::limits::read [file join $cases no_cmim_row.toml]]
    germid::limits::spec $limits cmim_c_ratio [file join $cases no_cmim_row.toml]
} -returnCodes error -match glob -result "*no_cmim_row.toml: no spec row cmim_c_ratio"

test limits-garbled "a garbled file fails with its line" -body {
    germid::limits::read [file join $cases garbled.toml]
} -returnCodes error -match glob -result "*garbled.toml:4: *"

test limits-absent "a file that does not exist fails" -body {
    germid::limits::read [file join $cases absent.toml]
} -returnCodes error -match glob -result "*absent.toml: no such limits file"

cleanupTests
