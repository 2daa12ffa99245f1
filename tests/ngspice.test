package require tcltest
namespace import ::tcltest::*
package require germid

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases ngspice]
set runs [file join $root build tests runs ngspice]

# TRANSIENT OP
# Once gmin and source stepping have failed, ngspice takes the end of a short
# transient as the operating point, which need not be a DC solution
test ngspice-transient-op-log "a characterisation log that went on to the transient op fails with its line" -body {
    germid::ngspice::check [file join $cases transient_op.out]
} -returnCodes error -match glob -result "*transient_op.out:19: ngspice took its transient op after gmin and source stepping failed"

test ngspice-gmin-log "a log in which gmin stepping found the point passes" -body {
    germid::ngspice::check [file join $cases gmin_rescued.out]
} -result {}

test ngspice-transient-op-run "a node without a DC solution fails the run, naming the line of the note" -body {
    set folder [file join $runs no_dc_solution]
    file delete -force $folder
    catch {germid::ngspice::run [file join $cases no_dc_solution.sp] $folder} message
    regexp {^(.*):(\d+): (.*)$} $message -> log number text
    set channel [open $log r]
    fconfigure $channel -translation lf
    set lines [split [read $channel] \n]
    close $channel
    list [string trim [lindex $lines [expr {$number - 1}]]] $text
} -result {{Note: Transient op started} {ngspice took its transient op after gmin and source stepping failed}}

test ngspice-dc-solution-run "the same node with a DC solution passes" -body {
    set folder [file join $runs dc_solution]
    file delete -force $folder
    file tail [germid::ngspice::run [file join $cases dc_solution.sp] $folder]
} -result dc_solution.log

cleanupTests
