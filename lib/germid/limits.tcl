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
