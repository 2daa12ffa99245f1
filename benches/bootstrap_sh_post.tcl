# After each bootstrap_sh transient deck, in the project's root. Argument:
# stress or supply.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require germid

if {[catch {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        ::germid::fail bootstrap_sh_post "SIGNOFF_DIR is not set"
    }
    if {[llength $argv] != 1} {
        ::germid::fail bootstrap_sh_post "usage: bootstrap_sh_post.tcl stress|supply|sfdr"
    }
    puts [germid::sample::post $::env(SIGNOFF_DIR) [lindex $argv 0]]
} message]} {
    puts stderr "bootstrap_sh_post: $message"
    exit 1
}
