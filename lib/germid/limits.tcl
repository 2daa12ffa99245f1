namespace eval ::germid::limits {}

# A limits file as a dict, read through Python's tomllib so that every number
# is read once, from the locked file itself
proc ::germid::limits::read {path} {
    if {![file readable $path]} {
        ::germid::fail $path "no such limits file"
    }
    set script {
import json, re, sys, tomllib
try:
    with open(sys.argv[1], "rb") as handle:
        print(json.dumps(tomllib.load(handle)))
except tomllib.TOMLDecodeError as problem:
    line = re.search(r"at line (\d+)", str(problem))
    print(f"{line.group(1) if line else 1}: {problem}", file=sys.stderr)
    sys.exit(1)
}
    if {[catch {exec python3 -c $script $path} text]} {
        set last [lindex [split [string trim $text] \n] end]
        if {[regexp {^(\d+): (.*)$} $last -> line problem]} {
            ::germid::fail $path:$line $problem
        }
        ::germid::fail $path $last
    }
    package require json
    return [::json::json2dict $text]
}

# One [[spec]] row by name
proc ::germid::limits::spec {limits name where} {
    foreach row [expr {[dict exists $limits spec] ? [dict get $limits spec] : {}}] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    ::germid::fail $where "no spec row $name"
}

# The bench and the figure of a row's figure name, split at the first dot,
# so that "small.gain.10mhz" is the figure gain.10mhz of the bench small
proc ::germid::limits::figure {name where} {
    set dot [string first . $name]
    if {$dot < 1 || $dot == [string length $name] - 1} {
        ::germid::fail $where "figure {$name} is not BENCH.FIGURE"
    }
    return [list [string range $name 0 $dot-1] [string range $name $dot+1 end]]
}

# A condition as "process vdd temp", the numbers as doubles so that 3 and
# 3.0 are one supply
proc ::germid::limits::key {process vdd temp where} {
    foreach value [list $vdd $temp] {
        if {![string is double -strict $value]} {
            ::germid::fail $where "not a number: {$value}"
        }
    }
    return [list $process [expr {double($vdd)}] [expr {double($temp)}]]
}

# The conditions that a row is judged at, as a dict of keys: the processes
# of its corners (of every corner where it names none) over its at table, or
# those corners as they stand where it has no at table
proc ::germid::limits::conditions {limits row where} {
    set name [dict get $row name]
    set corners [expr {[dict exists $limits corner] ? [dict get $limits corner] : {}}]
    foreach corner $corners {
        if {![dict exists $corner process]} {
            ::germid::fail $where "a corner has no process"
        }
    }
    if {[dict exists $row corners]} {
        set named {}
        foreach wanted [dict get $row corners] {
            set found 0
            foreach corner $corners {
                if {[dict exists $corner name] && [dict get $corner name] eq $wanted} {
                    lappend named $corner
                    set found 1
                }
            }
            if {!$found} {
                ::germid::fail $where "row $name names no corner $wanted"
            }
        }
        set corners $named
    }

    set keys [dict create]
    if {[dict exists $row at]} {
        set at [dict get $row at]
        foreach key {vdd temp} {
            if {![dict exists $at $key] || ![llength [dict get $at $key]]} {
                ::germid::fail $where "row $name has no $key in its at table"
            }
        }
        foreach corner $corners {
            foreach vdd [dict get $at vdd] {
                foreach temp [dict get $at temp] {
                    dict set keys [key [dict get $corner process] $vdd $temp "$where: row $name"] 1
                }
            }
        }
        return $keys
    }
    foreach corner $corners {
        foreach key {vdd temp} {
            if {![dict exists $corner $key]} {
                ::germid::fail $where "corner [dict get $corner process] has no $key"
            }
        }
        dict set keys [key [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] "$where: corner"] 1
    }
    return $keys
}
