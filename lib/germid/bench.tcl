namespace eval ::germid::bench {}

# Runs a bench on the given cell netlists. The netlists are included after the
# title line, where signoff would place the cells it supplies.
proc ::germid::bench::run {bench cells folder names {kit ihp-sg13g2}} {
    if {![file readable $bench]} {
        ::germid::fail $bench "no such bench"
    }
    set channel [open $bench r]
    set lines [split [read $channel] \n]
    close $channel

    set deck [list [lindex $lines 0]]
    foreach cell $cells {
        if {![file readable $cell]} {
            ::germid::fail $cell "no such netlist"
        }
        lappend deck ".include [file normalize $cell]"
    }
    lappend deck {*}[lrange $lines 1 end]

    file mkdir $folder
    set path [file join $folder [file tail $bench]]
    set channel [open $path w]
    puts -nonewline $channel [join $deck \n]
    close $channel

    set log [::germid::ngspice::run $path $folder $kit]
    return [::germid::figures::require [::germid::figures::parse $log] $names $log]
}
