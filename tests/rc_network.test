package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases rc_network]

# Exit status, standard output and standard error of doc/rc_network.py, with the folder of the cases cut off;
# a missing PYTHON_EXE fails the test
proc study {args} {
    global root cases
    set python $::env(PYTHON_EXE)
    set errors [file join [temporaryDirectory] rc_network.err]
    set paths [lmap word $args {expr {[string match *.spice $word] ? [file join $cases $word] : $word}}]
    set code [catch {exec $python [file join $root doc rc_network.py] {*}$paths 2> $errors} output options]
    set channel [open $errors r]
    set message [string trim [read $channel]]
    close $channel
    file delete $errors
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
        set output [regsub {\n?child process exited abnormally$} $output ""]
    }
    return [string map [list $cases/ {}] [list $status $output $message]]
}

# Output lines of a run that must succeed
proc table {args} {
    lassign [study {*}$args] status output message
    if {$status != 0 || $message ne ""} {
        return "exit $status: $message"
    }
    return [split $output \n]
}

# Message of a run that must fail, and nothing printed on standard output
proc refusal {args} {
    lassign [study {*}$args] status output message
    if {$status == 0 || $output ne "" || [llength [split $message \n]] != 1} {
        return "not a one-line failure: exit $status, output {$output}, message {$message}"
    }
    return $message
}

# STAR AND DELTA
# star: s to a terminal 10 + 10 = 20, to the inner node 10; delta of 3 x 30: 30 || (30 + 30) = 20
test rc_network-star-ports "a star and its delta give 20 ohm from a terminal to the main node" -body {
    list [table ports star_full.spice] [table ports star_reduced.spice]
} -result {{{label1x 4 20 label1x.t1}} {{s 3 20 s__label1xt1}}}

# common nodes s, s__label1xt1, s__label1xt2 at 0, 20, 20 in both; no difference, the first node by name
test rc_network-star-compare "the star's terminals are 20 ohm from the main node in both netlists" -body {
    table compare star_reduced.spice star_full.spice
} -result {{s 3 20 20 0 s}}

# delta 30, 60, 30: s__label1xt1 30 || 90 = 22.5, s__label1xt2 60 || 60 = 30; against 20: 2.5 and 10
test rc_network-compare-difference "compare names the node of the largest difference" -body {
    table compare delta_skewed.spice star_full.spice
} -result {{s 3 30 20 10 s__label1xt2}}

# WORST NODE
# a__p 5, a__m 3, a__q 3 + 9 = 12: the worst is on the last line
test rc_network-worst-last "the worst node is found on the last line" -body {
    table ports rising.spice
} -result {{a 4 12 a__q}}

# a__p 3 + 9 = 12, a__m 3, a__q 5: the worst is on the first line
test rc_network-worst-first "the worst node is found on the first line" -body {
    table ports falling.spice
} -result {{a 4 12 a__p}}

# BANDS
# <1 {0.99999 1m} 1-100 {1 99.999 47} 100-1k {100 100} 1k {1e3} 10k {10K} 100k {999.9k} 1M {1meg 1MEG 999.999Meg} >1G {1G 2.3T}
test rc_network-bands "values at and just below a band edge, suffixes in any case, comments and continuations" -body {
    table bands bands.spice
} -result {{net total <1 1-100 100-1k 1k-10k 10k-100k 100k-1M 1M-1G >1G} {b 15 2 3 2 1 1 1 3 2} {all 15 2 3 2 1 1 1 3 2}}

# a 10 20, a|b 5, b 200; a|b and b tie at 1 and go by name
test rc_network-cross "a resistor between two nets is counted under both names" -body {
    table bands cross.spice
} -result {{net total <1 1-100 100-1k 1k-10k 10k-100k 100k-1M 1M-1G >1G} {a 2 0 2 0 0 0 0 0 0} {a|b 1 0 1 0 0 0 0 0 0} {b 1 0 0 1 0 0 0 0 0} {all 4 0 3 1 0 0 0 0 0}}

# FAILURES
test rc_network-garbled "a value that is no number fails with its line" -body {
    refusal bands garbled.spice
} -result "garbled.spice:3: resistor R2: value {1x0} is not a number"

test rc_network-zero "a zero value fails with its line" -body {
    refusal ports zero.spice
} -result "zero.spice:3: resistor R2: value {0} is not positive"

test rc_network-negative "a negative value fails with its line" -body {
    refusal bands negative.spice
} -result "negative.spice:2: resistor R1: value {-1k} is not positive"

test rc_network-absent "a netlist that does not exist fails, either one of compare" -body {
    list [refusal bands absent.spice] [refusal compare star_reduced.spice absent.spice]
} -result {{absent.spice: no such netlist} {absent.spice: no such netlist}}

test rc_network-no-resistor "a netlist without resistors fails" -body {
    refusal bands no_resistor.spice
} -result "no_resistor.spice:3: no resistor up to the last line"

# c__q and c__r hang together but not on c
test rc_network-cut "a node without a resistor path to the main node fails in ports" -body {
    refusal ports cut.spice
} -result "cut.spice: net c: node c__q has no resistor path to c"

test rc_network-usage "an unknown subcommand prints the usage" -body {
    refusal frobnicate
} -result "usage: rc_network.py bands NETLIST | ports NETLIST | compare REDUCED FULL"

cleanupTests
