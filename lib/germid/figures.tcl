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

# A finite number of a record's field, or a failure at WHERE
proc ::germid::figures::number {where field} {
    set pattern {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$}
    if {[regexp -nocase {^[-+]?(nan|inf)} $field]
            || ([regexp $pattern $field] && abs(double($field)) == Inf)} {
        ::germid::fail $where "not a finite number: $field"
    }
    if {![regexp $pattern $field]} {
        ::germid::fail $where "not a number: $field"
    }
    expr {double($field)}
}

# A wrdata file of one vector with wr_singlescale and wr_vecnames set: the
# header "SCALE NAME", then one "scale value" line a point, the scale rising.
# Lines starting with "#" are skipped.
proc ::germid::figures::read_record {path {scale time}} {
    if {![file readable $path]} {
        ::germid::fail $path "no such wave"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set times {}
    set values {}
    set places {}
    set header 0
    set line 0
    foreach text $lines {
        incr line
        set fields [regexp -all -inline {\S+} $text]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {!$header} {
            if {[llength $fields] != 2 || [lindex $fields 0] ne $scale} {
                ::germid::fail $path:$line "no header \"$scale NAME\" before the points (set wr_vecnames)"
            }
            set header 1
            continue
        }
        if {[llength $fields] != 2} {
            ::germid::fail $path:$line "not two numbers: [string trim $text]"
        }
        set point {}
        foreach field $fields {
            lappend point [number $path:$line $field]
        }
        lassign $point time value
        if {[llength $times] && $time <= [lindex $times end]} {
            set unit [dict get {time s frequency Hz} $scale]
            ::germid::fail $path:$line "$scale $time $unit is not after [lindex $times end] $unit"
        }
        lappend times $time
        lappend values $value
        lappend places $line
    }
    if {!$header} {
        ::germid::fail $path "empty wave"
    }
    if {[llength $times] < 2} {
        ::germid::fail $path "[llength $times] points, too few for a record"
    }
    dict create path $path times $times values $values places $places
}
