namespace eval ::germid::figures {}

# Figures printed as "name = value" in an ngspice log, where a measure may
# add "at= x" or "from= x to= y". A figure line whose value is not a finite
# number, or a name printed twice, is an error.
proc ::germid::figures::parse {path} {
    if {![file readable $path]} {
        ::germid::fail $path "no such output"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set value {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    set pattern "^($value)(?:\\s+(?:at|from|to)=\\s*$value)*\$"
    set figures [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S.*?)\s*$} $line -> name text]} {
            continue
        }
        if {![regexp $pattern $text -> text]} {
            ::germid::fail $path:$number "figure $name has no numeric value: $text"
        }
        if {[dict exists $figures $name]} {
            ::germid::fail $path:$number "figure $name is printed twice"
        }
        dict set figures $name [expr {double($text)}]
    }
    return $figures
}

# The named figures, each of which must be present
proc ::germid::figures::require {figures names where} {
    set result [dict create]
    foreach name $names {
        if {![dict exists $figures $name]} {
            ::germid::fail $where "no figure $name"
        }
        dict set result $name [dict get $figures $name]
    }
    return $result
}
