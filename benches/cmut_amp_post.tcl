# After each cmut_amp deck, in the project's root: the DC check, then the
# deck's figures. Arguments: nothing, hd3 F0 for the hd3 bench, or settle BAND
# for the start-up bench.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require germid

if {[catch {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        ::germid::fail cmut_amp_post "SIGNOFF_DIR is not set"
    }
    puts [germid::bench::post $::env(SIGNOFF_DIR) {*}$argv]
} message]} {
    puts stderr "cmut_amp_post: $message"
    exit 1
}
