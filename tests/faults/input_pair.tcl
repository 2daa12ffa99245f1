# Writes input_pair.patch: the committed netlist of cmut_amp with a quarter of
# the fingers of M1 and M2, the input-pair fault. Run again after each sizing.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set path [file join $root netlists cmut_amp.spice]
set channel [open $path r]
set lines [split [string trimright [read $channel] \n] \n]
close $channel

# fingers of each chain
set count 0
foreach line $lines {
    if {[regexp {^XM1_(\d+)_1 } $line -> chain]} {
        set count [expr {max($count, $chain)}]
    }
}
set kept [expr {$count / 4}]
set quartered {}
foreach line $lines {
    if {[regexp {^XM[12]_(\d+)_1 } $line -> chain] && $chain > $kept} continue
    lappend quartered $line
}

set folder [file join $root build faults input_pair]
file delete -force $folder
file mkdir [file join $folder a netlists] [file join $folder b netlists]
file copy $path [file join $folder a netlists cmut_amp.spice]
set channel [open [file join $folder b netlists cmut_amp.spice] w]
puts $channel [join $quartered \n]
close $channel
catch {exec sh -c {cd "$1" && diff -u a/netlists/cmut_amp.spice b/netlists/cmut_amp.spice} sh $folder} diff
set diff [split $diff \n]
lset diff 0 "--- a/netlists/cmut_amp.spice"
lset diff 1 "+++ b/netlists/cmut_amp.spice"

set channel [open [file join $here input_pair.patch] w]
puts $channel "Deliberate test bug: M1 and M2 keep $kept of their $count fingers, a quarter of"
puts $channel "the input pair's width, which the gain row is meant to catch."
puts $channel "Written by tests/faults/input_pair.tcl from netlists/cmut_amp.spice."
puts $channel ""
puts $channel [join [lrange $diff 0 end-1] \n]
close $channel
