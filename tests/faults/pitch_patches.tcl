# Writes one pitch fault a leaf cell and axis: cells/pitch.tcl with that pitch
# one 5 nm grid step under its value. Run from tests/faults.
set here [file dirname [file normalize [info script]]]
set source [file join [file dirname [file dirname $here]] cells pitch.tcl]
set channel [open $source r]
set lines [split [string trimright [read $channel] \n] \n]
close $channel
source $source

set arrays {
    hvn_finger hvn_finger_2x2 hvn_dummy hvn_dummy_2x2 hvp_finger hvp_finger_2x2 hvp_dummy hvp_dummy_2x2
    ptap_ring ptap_ring_loop ntap_ring ntap_ring_loop cmim_unit cmim_unit_2x2
}
dict for {cell array} $arrays {
    set index [lsearch -regexp $lines "^\\s+$cell\\s"]
    set old [lindex $lines $index]
    foreach axis {x y} position {0 1} {
        set value [lindex [dict get $pitch $cell] $position]
        set tight [format %.3f [expr {$value - 0.005}]]
        set tight [string trimright [string trimright $tight 0] .]
        set new [regsub "\\{.*\\}" $old "{[lreplace [dict get $pitch $cell] $position $position $tight]}"]
        set first [expr {max(0, $index - 3)}]
        set last [expr {min([llength $lines] - 1, $index + 3)}]
        set hunk {}
        for {set number $first} {$number <= $last} {incr number} {
            if {$number == $index} {
                lappend hunk "-$old" "+$new"
            } else {
                lappend hunk " [lindex $lines $number]"
            }
        }
        set count [expr {$last - $first + 1}]
        set patch [open [file join $here pitch_${cell}_$axis.patch] w]
        puts $patch "Deliberate test bug: the $axis pitch of $cell is $tight um, one 5 nm grid step"
        # the kit's deck misses M5.f between MIM plates, which the own check catches
        set check [expr {$cell eq "cmim_unit" ? "the wide-metal check (M5.f)" : "DRC"}]
        puts $patch "under the smallest pitch at which its copies are clean, so $array must fail $check."
        puts $patch "Written by tests/faults/pitch_patches.tcl."
        puts $patch ""
        puts $patch "--- a/cells/pitch.tcl"
        puts $patch "+++ b/cells/pitch.tcl"
        puts $patch "@@ -[expr {$first + 1}],$count +[expr {$first + 1}],$count @@"
        puts $patch [join $hunk \n]
        close $patch
    }
}
