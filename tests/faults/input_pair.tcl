# Writes input_pair.patch: the committed netlist and layout script of cmut_amp
# with a quarter of the fingers of M1 and M2, the input-pair fault. Run again
# after each sizing.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]

proc lines_of {path} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

# fingers of each chain
set netlist [lines_of [file join $root netlists cmut_amp.spice]]
set count 0
foreach line $netlist {
    if {[regexp {^XM1_(\d+)_1 } $line -> chain]} {
        set count [expr {max($count, $chain)}]
    }
}
set kept [expr {$count / 4}]

# netlist and script without the rest
set quartered(netlists/cmut_amp.spice) {}
foreach line $netlist {
    if {[regexp {^XM[12]_(\d+)_1 } $line -> chain] && $chain > $kept} continue
    lappend quartered(netlists/cmut_amp.spice) $line
}
set quartered(layout/cmut_amp.tcl) {}
foreach line [lines_of [file join $root layout cmut_amp.tcl]] {
    if {[regexp {^place \S+ \S+ \S+ M[12]_(\d+)_1$} $line -> chain] && $chain > $kept} continue
    lappend quartered(layout/cmut_amp.tcl) $line
}

set folder [file join $root build faults input_pair]
file delete -force $folder
set diff {}
foreach file {netlists/cmut_amp.spice layout/cmut_amp.tcl} {
    file mkdir [file join $folder a [file dirname $file]] [file join $folder b [file dirname $file]]
    file copy [file join $root $file] [file join $folder a $file]
    set channel [open [file join $folder b $file] w]
    puts $channel [join $quartered($file) \n]
    close $channel
    catch {exec sh -c {cd "$1" && diff -u "a/$2" "b/$2"} sh $folder $file} part
    set part [split $part \n]
    lset part 0 "--- a/$file"
    lset part 1 "+++ b/$file"
    lappend diff {*}[lrange $part 0 end-1]
}

set channel [open [file join $here input_pair.patch] w]
puts $channel "Deliberate test bug: M1 and M2 keep $kept of their $count fingers, a quarter of"
puts $channel "the input pair's width, which the gain row is meant to catch."
puts $channel "Written by tests/faults/input_pair.tcl from netlists/cmut_amp.spice and layout/cmut_amp.tcl."
puts $channel ""
puts $channel [join $diff \n]
close $channel
