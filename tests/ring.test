package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# The cases are written afresh by their generator, as GDS is not committed
set cases [file join $root build tests ring_cases]
file delete -force $cases
file mkdir $cases
exec $::env(PYTHON_EXE) [file join $root tests cases ring write_cases.py] $cases

# Exit status and printed lines of checks/ring_continuity.py, run in the
# folder of the cases; a missing PYTHON_EXE fails the test
proc ringCheck {args} {
    global root cases
    set python $::env(PYTHON_EXE)
    set here [pwd]
    cd $cases
    try {
        set code [catch {exec $python [file join $root checks ring_continuity.py] {*}$args 2>@1} output options]
    } finally {
        cd $here
    }
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
        set output [regsub {\n?child process exited abnormally$} $output ""]
    }
    return [list $status [split $output \n]]
}

# Exit status, and the lines of the report that hold one of the patterns
proc ringLines {patterns args} {
    lassign [ringCheck {*}$args] status lines
    set found {}
    foreach line $lines {
        foreach pattern $patterns {
            if {[string match $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return [list $status $found]
}

# CLOSED RINGS
test ring-closed "a p+ ring of 7 by 5 segments around one transistor passes" -body {
    ringCheck closed.gds
} -result {0 {{closed.gds: cell top} {  ring p+ at 0.000 0.000 to 4.760 3.400 um (4.760 x 3.400 um) around 1 transistor: closed} {  top: 1 ring closed, 0 gaps, 1 transistor, 0 outside a closed ring: pass} {ring continuity: 1 layout, 0 failed, 1 ring closed, 0 gaps, 0 outside a closed ring: PASS}}}

test ring-nplus "an n+ ring in its well around a PMOS passes as n+" -body {
    ringLines {{*ring n+*}} nplus_closed.gds
} -result {0 {{ring n+ at 0.000 0.000 to 4.760 3.400 um (4.760 x 3.400 um) around 1 transistor: closed}}}

# GAPS
test ring-gap-side "a ring without one segment of its bottom side fails and names the gap" -body {
    ringLines {{*gap in*} {*outside any*} {ring continuity:*}} gap_side.gds
} -result {1 {{gap in p+ ring at 2.040 0.000 to 2.720 0.680 um} {transistor outside any closed ring at 2.380 1.700 um} {ring continuity: 1 layout, 1 failed, 0 rings closed, 1 gap, 1 outside a closed ring: FAIL}}}

# the two arms meet at one corner point, which does not close the loop
test ring-gap-corner "a ring without its top right corner fails and names the corner" -body {
    ringLines {{*gap in*}} gap_corner.gds
} -result {1 {{gap in p+ ring at 4.080 2.720 to 4.760 3.400 um}}}

# closed.gds holds the same segments abutting
test ring-gap-sliver "a segment 1 nm off its neighbour opens the ring" -body {
    ringLines {{*gap in*}} sliver.gds
} -result {1 {{gap in p+ ring at 2.040 0.000 to 2.041 0.680 um}}}

test ring-gap-metal "a closed tap with one segment bare of Metal1 fails" -body {
    ringLines {{*ring p+*} {*gap in*}} metal_gap.gds
} -result {1 {{ring p+ at 0.000 0.000 to 4.760 3.400 um (4.760 x 3.400 um) around 1 transistor: Metal1 open} {gap in Metal1 of p+ ring at 2.040 0.000 to 2.720 0.680 um}}}

# TRANSISTORS
test ring-no-ring "a transistor and no ring fails and names the transistor" -body {
    ringLines {{*outside any*}} no_ring.gds
} -result {1 {{transistor outside any closed ring at 2.380 1.700 um}}}

test ring-outside "a second transistor beside a closed ring fails" -body {
    ringLines {{*outside any*} {*top:*}} outside.gds
} -result {1 {{transistor outside any closed ring at 7.020 1.700 um} {top: 1 ring closed, 0 gaps, 2 transistors, 1 outside a closed ring: FAIL}}}

test ring-array "a leaf array may hold unringed transistors, but not an open ring" -body {
    list [ringLines {{*top:*}} --array no_ring.gds] [lindex [ringCheck --array gap_side.gds] 0]
} -result {{0 {{top: 0 rings closed, 0 gaps, 1 transistor, 1 outside a closed ring (leaf array): pass}}} 1}

# SEVERAL LAYOUTS
test ring-order "one failing layout fails the run before or after a passing one" -body {
    list [ringLines {{ring continuity:*}} closed.gds gap_side.gds] [ringLines {{ring continuity:*}} gap_side.gds closed.gds]
} -result {{1 {{ring continuity: 2 layouts, 1 failed, 1 ring closed, 1 gap, 1 outside a closed ring: FAIL}}} {1 {{ring continuity: 2 layouts, 1 failed, 1 ring closed, 1 gap, 1 outside a closed ring: FAIL}}}}

# INPUTS THAT CANNOT BE CHECKED
test ring-unknown-layer "a layer the check does not know fails and is named" -body {
    ringLines {unknown_layer.gds:*} unknown_layer.gds
} -match glob -result {1 {{unknown_layer.gds: unknown layer 7/0; known layers: Activ 1/0, GatPoly 5/0, *}}}

test ring-missing "a missing GDS fails" -body {
    ringCheck absent.gds
} -result {1 {{absent.gds: no such file} {ring continuity: 1 layout, 1 failed, 0 rings closed, 0 gaps, 0 outside a closed ring: FAIL}}}

test ring-garbled "a GDS cut in half fails" -body {
    ringLines {garbled.gds:*} garbled.gds
} -match glob -result {1 {{garbled.gds: cannot read: *}}}

test ring-empty "a top cell without shapes fails" -body {
    ringLines {empty.gds:*} empty.gds
} -result {1 {{empty.gds: cell top holds no shapes}}}

test ring-no-layout "a run without a GDS fails" -body {
    ringCheck
} -result {1 {{ring continuity: no GDS given: FAIL}}}


cleanupTests
