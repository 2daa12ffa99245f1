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

# NODESET
# stage.tcl with a nodeset line; stage.nodeset is its hand-written nodeset
proc with_nodeset {name nodes {ground {}}} {
    global cases
    set path [file join [temporaryDirectory] $name.tcl]
    set channel [open $path w]
    puts $channel [readFile [file join $cases stage.tcl]]
    set nodeset [list condition tt_3.3_27 vdd 3.3 nodes $nodes]
    if {[llength $ground]} {
        lappend nodeset ground $ground
    }
    puts $channel [list set nodeset $nodeset]
    close $channel
    return $path
}

test netlist-nodeset "the nodeset is written line for line as its hand-written file" -body {
    set sizing [germid::netlist::read_sizing [with_nodeset stage_nodeset {OUT 2.75 G1 1.2 PB 2.45}]]
    firstDifference [germid::netlist::nodeset_text $sizing] [readFile [file join $cases stage.nodeset]]
} -result same

test netlist-ic "every nodeset node is zeroed by .ic as in its hand-written file" -body {
    set path [with_nodeset stage_ic {OUT 2.75 G1 1.2 PB 2.45}]
    set sizing [germid::netlist::read_sizing $path]
    file delete $path
    firstDifference [germid::netlist::ic_text $sizing] [readFile [file join $cases stage.ic]]
} -result same

test netlist-nodeset-ground "a node held from VSS is written from VSS, and so is the stack that starts at it" -body {
    set sizing [germid::netlist::read_sizing [with_nodeset stage_ground {OUT 2.75 G1 1.2 PB 2.45} G1]]
    regexp -all -inline -line {^\.nodeset v\((?:xdut\.g1|xdut\.mr_1_1|out)\)=.*$} [germid::netlist::nodeset_text $sizing]
} -result [list {.nodeset v(out)={vdd-0.5500}} {.nodeset v(xdut.g1)=1.2000} {.nodeset v(xdut.mr_1_1)=1.2000}]

test netlist-nodeset-ground-unknown "a ground node that is no nodeset node fails" -body {
    germid::netlist::nodeset_text [germid::netlist::read_sizing [with_nodeset stage_ground_unknown {OUT 2.75 G1 1.2} PB]]
} -returnCodes error -result "netlist cs_stage: nodeset ground node PB is not a nodeset node"

# stacks.tcl: MS from VSS, MX from X, which has no nodeset, MP from VDD, and
# MQ of two chains
test netlist-nodeset-stacks "a stack's inner nodes take its source end; a stack from a node without a nodeset, or of two chains, is left out" -body {
    set text [germid::netlist::nodeset_text [germid::netlist::read_sizing [file join $cases stacks.tcl]]]
    lrange [split [string trim $text] \n] 2 end
} -result [list {.nodeset v(out)={vdd-0.5500}} {* Inner nodes of each single-chain stack at its source end} \
    {.nodeset v(xdut.ms_1_1)=0} {.nodeset v(xdut.ms_1_2)=0} {.nodeset v(xdut.mp_1_1)={vdd}}]

test netlist-ic-absent "a sizing without a nodeset writes no .ic" -body {
    germid::netlist::ic_text [germid::netlist::read_sizing [file join $cases stage.tcl]]
} -returnCodes error -result "netlist cs_stage: the sizing holds no nodeset"

test netlist-write-unchanged "a file whose text is unchanged is not written again" -body {
    set path [file join [temporaryDirectory] unchanged.txt]
    germid::netlist::write_file $path "one\n"
    file mtime $path 1000000000
    germid::netlist::write_file $path "one\n"
    set kept [file mtime $path]
    germid::netlist::write_file $path "two\n"
    set result [list $kept [expr {[file mtime $path] > 1000000000}] [readFile $path]]
    file delete $path
    return $result
} -result [list 1000000000 1 "two\n"]

test netlist-nodeset-garbled "a nodeset voltage that is not a number fails" -body {
    germid::netlist::nodeset_text [germid::netlist::read_sizing [with_nodeset nodeset_garbled {OUT 2.75 G1 high}]]
} -returnCodes error -result "netlist cs_stage: nodeset entry G1 high is not a node and a voltage"

test netlist-nodeset-absent "a sizing without a nodeset writes none" -body {
    germid::netlist::nodeset_text [germid::netlist::read_sizing [file join $cases stage.tcl]]
} -returnCodes error -result "netlist cs_stage: the sizing holds no nodeset"

test netlist-leaves "the leaf cells that the block uses follow it, each once" -body {
    set text [germid::netlist::leaves [germid::netlist::read_sizing [file join $cases stage.tcl]] [file join $root cells]]
    regexp -all -inline -line {^\.subckt \S+} $text
} -result {{.subckt cmim_unit} {.subckt hvn_finger} {.subckt hvp_finger}}

test netlist-leaves-missing "a leaf cell without a schematic fails" -body {
    germid::netlist::leaves [germid::netlist::read_sizing [file join $cases stage.tcl]] $cases
} -returnCodes error -match glob -result "*cases/netlist/cmim_unit.spice: no schematic of leaf cell cmim_unit"

cleanupTests
