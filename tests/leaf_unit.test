package require tcltest
namespace import ::tcltest::*
package require germid

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases leaf_unit]
set bench [file join $root benches leaf_unit.sp]
set names {hvn_id_ratio hvp_id_ratio cmim_c_ratio}
set limits [germid::limits::read [file join $root signoff leaf_cells.limits.toml]]

proc unitBench {set} {
    global bench cases names root
    germid::bench::run $bench [list [file join $cases cells_$set.spice]] \
        [file join $root build tests runs leaf_unit_$set] $names
}

# Where each figure lands against the locked band: below, inside or above
proc bands {figures} {
    global limits
    set result {}
    dict for {name value} $figures {
        set row [germid::limits::spec $limits $name leaf_cells.limits.toml]
        if {$value < [dict get $row min]} {
            lappend result $name below
        } elseif {$value > [dict get $row max]} {
            lappend result $name above
        } else {
            lappend result $name inside
        }
    }
    return $result
}

proc near {figures expected tolerance} {
    set result {}
    dict for {name value} $figures {
        lappend result $name [expr {abs($value / [dict get $expected $name] - 1) <= $tolerance}]
    }
    return $result
}

test leaf-unit-equal "fingers of the drawn size give ratios within 0.1 % of 1" -body {
    near [unitBench w200] {hvn_id_ratio 1 hvp_id_ratio 1 cmim_c_ratio 1} 0.001
} -result {hvn_id_ratio 1 hvp_id_ratio 1 cmim_c_ratio 1}

# Drain current scales with W and the MIM with its area, so W = 2.05 um and a
# 10 x 10.95 um unit must read about 1.025 and 1.095, not their inverses.
test leaf-unit-hand "a wider finger and a longer unit read their area ratios" -body {
    near [unitBench w205] {hvn_id_ratio 1.025 hvp_id_ratio 1.025 cmim_c_ratio 1.095} 0.005
} -result {hvn_id_ratio 1 hvp_id_ratio 1 cmim_c_ratio 1}

test leaf-unit-inside-high "W = 2.05 um and 10 x 10.95 um land inside the bands" -body {
    bands [unitBench w205]
} -result {hvn_id_ratio inside hvp_id_ratio inside cmim_c_ratio inside}

test leaf-unit-above "W = 2.07 um and 10 x 11.05 um land just above the bands" -body {
    bands [unitBench w207]
} -result {hvn_id_ratio above hvp_id_ratio above cmim_c_ratio above}

test leaf-unit-inside-low "W = 1.95 um and 10 x 9.85 um land inside the bands" -body {
    bands [unitBench w195]
} -result {hvn_id_ratio inside hvp_id_ratio inside cmim_c_ratio inside}

test leaf-unit-below "W = 1.93 um and 10 x 9.75 um land just below the bands" -body {
    bands [unitBench w193]
} -result {hvn_id_ratio below hvp_id_ratio below cmim_c_ratio below}

test leaf-unit-unknown-device "a cell that names no kit device fails the run" -body {
    unitBench unknown_device
} -returnCodes error -match regexp -result {leaf_unit\.log:\d+: }

test leaf-unit-missing-cells "a missing cell netlist fails" -body {
    unitBench absent
} -returnCodes error -match glob -result "*cells_absent.spice: no such netlist"

cleanupTests
