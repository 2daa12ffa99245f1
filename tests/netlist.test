package require tcltest
namespace import ::tcltest::*
package require germid

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases netlist]
if {[namespace which ::germid::netlist::text] eq ""} {
    source [file join $root lib germid netlist.tcl]
}

proc readFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# First line where two texts differ, or same
proc firstDifference {text expected} {
    set lines [split $text \n]
    set wanted [split $expected \n]
    for {set index 0} {$index < max([llength $lines], [llength $wanted])} {incr index} {
        if {[lindex $lines $index] ne [lindex $wanted $index]} {
            return "line [expr {$index + 1}] is {[lindex $lines $index]}, not {[lindex $wanted $index]}"
        }
    }
    if {[llength $lines] != [llength $wanted]} {
        return "[llength $lines] lines, not [llength $wanted]"
    }
    return same
}

# Error of a case, with the folder of the cases cut off
proc refusal {name} {
    global cases
    set path [file join $cases $name]
    if {![catch {germid::netlist::text [germid::netlist::read_sizing $path]} message options]} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne "GERMID" || [string first \n $message] >= 0} {
        return "not a one-line germid error: $message"
    }
    return [string map [list $cases/ {}] $message]
}

# WRITTEN NETLIST
# stage.spice is the hand-written netlist of stage.tcl
test netlist-stage "the stage is written line for line as its hand-written netlist" -body {
    set sizing [germid::netlist::read_sizing [file join $cases stage.tcl]]
    firstDifference [germid::netlist::text $sizing] [readFile [file join $cases stage.spice]]
} -result same

test netlist-write "the written file holds the text and no temporary file is left" -body {
    set folder [file join [temporaryDirectory] netlist]
    file delete -force $folder
    set sizing [germid::netlist::read_sizing [file join $cases stage.tcl]]
    set path [germid::netlist::write $sizing [file join $folder cs_stage.spice]]
    list [string equal [readFile $path] [germid::netlist::text $sizing]] [glob -nocomplain -tails -directory $folder *]
} -cleanup {
    file delete -force $folder
} -result {1 cs_stage.spice}

# REFUSED SIZINGS
test netlist-absent "a sizing file that does not exist fails" -body {
    refusal absent.tcl
} -result "absent.tcl: no such sizing file; germid size writes it"

test netlist-broken "a Tcl error in the sizing fails with its line" -body {
    refusal broken.tcl
} -result "broken.tcl:3: missing close-brace"

test netlist-unknown-cell "a device of an unknown cell fails" -body {
    refusal unknown_cell.tcl
} -result "unknown_cell.tcl: device MP1: unknown cell {hvp_fingers}, not one of hvn_finger, hvp_finger"

test netlist-nser-zero "a device of no finger in series fails" -body {
    refusal nser_zero.tcl
} -result "nser_zero.tcl: device MR: nser {0} is not a positive integer"

test netlist-floating-gate "a gate net that is no port and reaches nothing else fails" -body {
    refusal floating_gate.tcl
} -result "floating_gate.tcl: net PG floats, on the g of MP1 only and on no port"

test netlist-unused-port "a port on no terminal fails" -body {
    refusal unused_port.tcl
} -result "unused_port.tcl: port NB is on no terminal"

cleanupTests
