package require tcltest
namespace import ::tcltest::*
package require germid

set root [file dirname [file dirname [file normalize [info script]]]]

# A copy of germid in a folder of its own, so that its build/ starts empty
proc scratch {name} {
    global root
    set folder [file join $root build tests scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach part {bin lib} {
        file copy [file join $root $part] $folder
    }
    return $folder
}

# Processes whose command line or working folder lies under a folder
proc processes {folder} {
    set found {}
    foreach entry [glob -nocomplain -directory /proc {[0-9]*}] {
        set text ""
        catch {
            set channel [open [file join $entry cmdline] r]
            set text [string map [list \0 " "] [read $channel]]
            close $channel
        }
        catch {append text " " [file readlink [file join $entry cwd]]}
        if {[string first $folder $text] >= 0} {
            lappend found [file tail $entry]
        }
    }
    return $found
}

# INTERRUPT
# Two tables with one job: germid gets SIGTERM while ngspice runs the second.
# It must stop make and ngspice, keep the first table and leave no part file;
# a second run then builds only the second table.
test characterise-interrupt "an interrupt stops every job, keeps each whole table, and a rerun finishes" -body {
    set folder [scratch interrupt]
    set germid [file join $folder bin germid]
    set tables {sg13_hv_nmos/tt_27 sg13_hv_pmos/tt_27}
    set pipe [open |[list $germid characterise -j 1 {*}$tables 2>@1] r]
    set lines {}
    set running 0
    while {[gets $pipe line] >= 0} {
        lappend lines $line
        if {$line eq "characterise: 1 of 2 tables"} {
            set second [file join $folder build characterise sg13_hv_pmos tt_27]
            for {set look 0} {$look < 300 && !$running} {incr look} {
                foreach id [processes $second] {
                    catch {
                        set channel [open /proc/$id/comm r]
                        if {[string trim [read $channel]] eq "ngspice"} {set running 1}
                        close $channel
                    }
                }
                after 100
            }
            exec kill -TERM [pid $pipe]
        }
    }
    set code [catch {close $pipe}]
    for {set look 0} {$look < 50} {incr look} {
        set left [processes $folder]
        if {![llength $left]} break
        after 100
    }
    set parts [glob -nocomplain -directory [file join $folder build tables] */*.part]
    set first [germid::characterise::table_path $folder sg13_hv_nmos tt 27]
    set second [germid::characterise::table_path $folder sg13_hv_pmos tt 27]
    set result [list $running $code [lindex $lines end] [llength $left] [llength $parts] \
        [germid::characterise::unwhole $first] [file exists $second]]

    set rerun [exec $germid characterise -j 1 {*}$tables]
    lappend result [lindex [split $rerun \n] end] [germid::characterise::unwhole $second]
} -result [list 1 1 {germid: characterise: interrupted by SIGTERM; 1 of 2 tables whole, germid characterise builds the rest} \
    0 0 {} 0 {characterise: 2 of 2 tables} {}]

cleanupTests
