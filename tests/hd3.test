package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases hd3]
set runs [file join $root build tests runs hd3]

# hd3_dbc of each bench, as signoff sim prints it at one condition. A failed
# run makes signoff exit non-zero, so exec raises and the test fails.
proc simulate {benches} {
    global root cases runs
    set here [pwd]
    cd $root
    set status [catch {
        exec signoff sim [file join $cases hd3.toml] {*}$benches --schematic --corner tt \
            --at vdd=3.0 --at temp=-40 -j 2 --out $runs 2>@1
    } output options]
    cd $here
    if {$status} {
        return -options $options $output
    }
    set figures [dict create]
    foreach name $benches {
        if {![regexp -line "^$name \[^:\]*: hd3_dbc=(\\S+)\$" $output -> value]
                || ![string is double -strict $value]} {
            error "no hd3_dbc for $name in:\n$output"
        }
        dict set figures $name $value
    }
    return $figures
}

# SETTLING AND STEP
# The bench's 10 settling periods at 50 steps must give the HD3 of 100
# periods at 100 steps within 0.5 dB, at tt, 3.0 V, -40 C.
test hd3-reference "hd3 bench within 0.5 dB of the 100-period reference" -body {
    set figures [simulate {hd3 hd3_reference}]
    set difference [expr {[dict get $figures hd3] - [dict get $figures hd3_reference]}]
    expr {abs($difference) <= 0.5 ? "within" : "$difference dB apart: $figures"}
} -result within

cleanupTests
