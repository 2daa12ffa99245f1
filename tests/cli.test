package require tcltest
namespace import ::tcltest::*
package require germid

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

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

# Exit code and output of a germid run
proc germid {folder args} {
    set code [catch {exec [file join $folder bin germid] {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
        return [list $status [regsub {\nchild process exited abnormally$} $output ""]]
    }
    return [list 0 $output]
}

# COMMAND LINE
test cli-unknown "an unknown command names the word and prints the usage" -body {
    lassign [germid $root frobnicate] status output
    list $status [lindex [split $output \n] 0] [string match "*usage: germid characterise*" $output]
} -result {2 {germid: unknown command 'frobnicate'} 1}

test cli-none "no command at all prints the usage" -body {
    lassign [germid $root] status output
    list $status [lindex [split $output \n] 0]
} -result {2 {germid: no command given}}

foreach word {--help help -h} {
    test cli-help$word "$word prints the usage and exits 0" -body {
        lassign [germid $root $word] status output
        list $status [string match "usage: germid characterise*germid help" $output]
    } -result {0 1}
}

test cli-jobs "a job count that is not a number fails" -body {
    germid $root characterise -j x
} -result {1 {germid: x: not a job count}}

test cli-table-word "an unknown table fails with its name" -body {
    germid $root characterise sg13_hv_nmos/xx_27
} -result {1 {germid: sg13_hv_nmos/xx_27: no such table, not DEVICE or DEVICE/CORNER_TEMP of sg13_hv_nmos, sg13_hv_pmos}}

# MISSING STEPS
test cli-no-sizing "a netlist without a sizing names the step that writes it" -body {
    set folder [scratch no_sizing]
    germid $folder netlist cmut_amp
} -result [list 1 "germid: [file join $root build tests scratch no_sizing build cmut_amp sizing.tcl]: no such sizing file; germid size cmut_amp writes it"]

test cli-no-table-message "the missing table is named with germid characterise" -body {
    set folder [scratch no_table_message]
    file copy [file join $root designs] [file join $root signoff] $folder
    lindex [split [lindex [germid $folder size cmut_amp] 1] \n] end
} -result "germid: [file join $root build tests scratch no_table_message build tables sg13_hv_nmos tt_-40.csv]: no such table; germid characterise (make characterise) writes it"

test cli-truncated "a sizing on a truncated table names it and the step to rerun" -body {
    set folder [scratch truncated]
    file copy [file join $root designs] [file join $root signoff] $folder
    set path [file join $folder build tables sg13_hv_nmos tt_-40.csv]
    file mkdir [file dirname $path]
    set channel [open [germid::characterise::table_path $root sg13_hv_nmos tt -40] r]
    set lines [lrange [split [read $channel] \n] 0 7761]
    close $channel
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    lassign [germid $folder size cmut_amp] status output
    list $status [lindex [split $output \n] end]
} -result [list 1 "germid: [file join $root build tests scratch truncated build tables sg13_hv_nmos tt_-40.csv]: not a whole table: 7760 rows, not the 31525 of a whole table; rerun germid characterise (make characterise)"]

# DESIGN DESCRIPTIONS
test cli-brace "a design with a missing brace names the line that opens it" -body {
    set folder [scratch brace]
    file mkdir [file join $folder designs]
    file copy [file join $cases size brace.tcl] [file join $folder designs]
    lassign [germid $folder size brace] status output
    regexp {brace.tcl:(\d+): (.*)$} $output -> line message
    set channel [open [file join $folder designs brace.tcl] r]
    set text [lindex [split [read $channel] \n] $line-1]
    close $channel
    list $status $line $text $message
} -result [list 1 7 "set space \{" "missing close-brace"]

test cli-no-equations "a block without design equations fails in one line" -body {
    set folder [scratch no_equations]
    file mkdir [file join $folder designs]
    file copy [file join $cases size no_equations.tcl] [file join $folder designs]
    germid $folder size no_equations
} -result [list 1 "germid: [file join $root build tests scratch no_equations designs no_equations.tcl]: block no_equations has no design equations (no lib/germid/no_equations.tcl)"]

test cli-block-name "a design whose block differs from its file name fails" -body {
    set folder [scratch renamed]
    file mkdir [file join $folder designs]
    file copy [file join $cases size no_equations.tcl] [file join $folder designs renamed.tcl]
    germid $folder size renamed
} -result [list 1 "germid: [file join $root build tests scratch renamed designs renamed.tcl]: block no_equations, not renamed as its file name says"]

cleanupTests
