namespace eval ::germid::kit {}

# Root of an installed kit. Only kits under PDK_ROOT with ngspice models count.
proc ::germid::kit::root {kit} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        ::germid::fail $kit "PDK_ROOT is not set"
    }
    set root [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory [file join $root libs.tech ngspice models]]} {
        ::germid::fail $kit "no such kit under $::env(PDK_ROOT)"
    }
    return $root
}

proc ::germid::kit::spiceinit {kit} {
    set path [file join [root $kit] libs.tech ngspice .spiceinit]
    if {![file readable $path]} {
        ::germid::fail $path "the kit has no .spiceinit"
    }
    return $path
}
