package require tcltest
namespace import ::tcltest::*
package require germid

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases wiring]
if {[info commands ::germid::wiring::nets] eq ""} {
    source [file join $root lib germid wiring.tcl]
}

proc nets {name} {
    global cases
    germid::wiring::nets [file join $cases $name]
}

# Error of a case, with the folder of the cases cut off
proc refusal {name args} {
    global cases
    set path [file join $cases $name]
    if {![catch {germid::wiring::pick [germid::wiring::nets $path] $args $path} message options]} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne "GERMID" || [string first \n $message] >= 0} {
        return "not a one-line germid error: $message"
    }
    return [string map [list $cases/ {}] $message]
}

# Exit code and output of a germid run, with the folder of the cases cut off
proc germid {args} {
    global root cases
    set code [catch {exec [file join $root bin germid] {*}$args 2>@1} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
        set output [regsub {\nchild process exited abnormally$} $output ""]
    }
    return [list $status [split [string map [list $cases/ {}] $output] \n]]
}

# SUMS
# the sums are those in the comment lines of stage.spice
set stageTable [list \
    "g1      14.00 fF" \
    "IN       6.00 fF" \
    "m_1_2   10.50 fF" \
    "n_7      1.75 fF" \
    "OUT    256.50 fF" \
    "VDD      0.00 fF" \
    "VSS    251.25 fF"]

test wiring-stage "every net of the RC form holds the wiring summed in its comment, sorted by name" -body {
    split [germid::wiring::text [nets stage.spice]] \n
} -result $stageTable

test wiring-c-only "the C-only form gives the same sums" -body {
    split [germid::wiring::text [nets stage_c.spice]] \n
} -result $stageTable

test wiring-farads "the nets are returned in farads" -body {
    lmap {net farads} [nets stage.spice] {list $net [format %.6g $farads]}
} -result {{g1 1.4e-14} {IN 6e-15} {m_1_2 1.05e-14} {n_7 1.75e-15} {OUT 2.565e-13} {VDD 0} {VSS 2.5125e-13}}

test wiring-pieces "a net with no main node is named by its pieces" -body {
    set nets [nets stage.spice]
    list [format %.6g [dict get $nets n_7]] [lsearch -all -inline [dict keys $nets] *__*]
} -result {1.75e-15 {}}

test wiring-within "a capacitor between two pieces of one net adds nothing" -body {
    format %.6g [dict get [nets stage.spice] OUT]
} -result 2.565e-13

# COUPLINGS
# from the capacitors of stage.spice, in fF
proc femto {couplings} {
    lmap {net farads} $couplings {list $net [format %.6g [expr {$farads * 1e15}]]}
}

test wiring-couplings "each net's couplings name the other net, ground as 0" -body {
    set couplings [germid::wiring::couplings [file join $cases stage.spice]]
    list [femto [dict get $couplings g1]] [femto [dict get $couplings OUT]] [dict get $couplings VDD]
} -result {{{0 1} {m_1_2 10} {OUT 3}} {{0 1.5} {g1 3} {IN 2} {VSS 250}} {}}

test wiring-couplings-nets "the couplings name the nets of nets, in its order" -body {
    set path [file join $cases stage.spice]
    expr {[dict keys [germid::wiring::couplings $path]] eq [dict keys [germid::wiring::nets $path]]}
} -result 1

test wiring-couplings-pieces "a net named by its pieces is coupled under its name" -body {
    femto [dict get [germid::wiring::couplings [file join $cases stage.spice]] n_7]
} -result {{m_1_2 0.5} {VSS 1.25}}

test wiring-couplings-both-ways "a coupling is held under both its nets" -body {
    set couplings [germid::wiring::couplings [file join $cases stage.spice]]
    lmap {net other} {g1 m_1_2 OUT IN OUT VSS n_7 VSS} {
        expr {[dict get $couplings $net $other] == [dict get $couplings $other $net]}
    }
} -result {1 1 1 1}

test wiring-total "the totals of the couplings are the sums of nets" -body {
    set path [file join $cases stage.spice]
    set couplings [germid::wiring::couplings $path]
    lmap {net farads} [germid::wiring::nets $path] {
        expr {[format %.6g [germid::wiring::total $couplings $net]] eq [format %.6g $farads]}
    }
} -result {1 1 1 1 1 1 1}

test wiring-total-apart "a total apart from other nets leaves out their couplings only" -body {
    set couplings [germid::wiring::couplings [file join $cases stage.spice]]
    lmap apart {{} IN {in G1} 0 {VSS 0}} {
        format %.6g [expr {[germid::wiring::total $couplings OUT $apart] * 1e15}]
    }
} -result {256.5 254.5 251.5 255 5}

test wiring-total-unknown "a total of an unknown net, or apart from one, fails" -body {
    set couplings [germid::wiring::couplings [file join $cases stage.spice]]
    list [catch {germid::wiring::total $couplings OUTX {} stage.spice} first] $first \
        [catch {germid::wiring::total $couplings OUT INX stage.spice} second] $second
} -result {1 {stage.spice: no net OUTX} 1 {stage.spice: no net INX}}

# NAMES
# the columns fit the nets that are printed
test wiring-case "names are compared without case and printed as the netlist spells them" -body {
    set path [file join $cases stage.spice]
    split [germid::wiring::text [germid::wiring::pick [germid::wiring::nets $path] {G1 out Out} $path]] \n
} -result [list "g1    14.00 fF" "OUT  256.50 fF"]

test wiring-unknown-net "an unknown net fails" -body {
    refusal stage.spice OUT OUTX
} -result "stage.spice: no net OUTX"

# REFUSED NETLISTS
test wiring-absent "a netlist that does not exist fails" -body {
    refusal absent.spice
} -result "absent.spice: no such netlist"

test wiring-garbled "a garbled capacitor value fails with its line" -body {
    refusal garbled.spice
} -result "garbled.spice:3: capacitor Cw1: value {1.4e-1x7} is not a number"

test wiring-no-value "a capacitor without a value fails" -body {
    refusal no_value.spice
} -result "no_value.spice:4: capacitor Cw2: no value"

test wiring-resistor-value "a resistor whose value is no number fails" -body {
    refusal resistor_value.spice
} -result "resistor_value.spice:3: resistor Rw1: value {ohms} is not a number"

test wiring-unknown-letter "an element of an unknown letter fails" -body {
    refusal unknown_letter.spice
} -result "unknown_letter.spice:4: unknown element Lw1 (wiring reads R, C and X lines)"

test wiring-empty "a netlist with no element fails" -body {
    refusal empty.spice
} -result "empty.spice:3: empty netlist, no element"

test wiring-no-capacitor "a netlist with no capacitor fails" -body {
    refusal no_capacitor.spice
} -result "no_capacitor.spice:5: no capacitor"

test wiring-joined "a resistor between two main nodes fails" -body {
    refusal joined.spice
} -result "joined.spice:4: resistor Rw1 joins nets A and B"

test wiring-cut "pieces that no resistor joins to their main node fail" -body {
    refusal cut.spice
} -result "cut.spice:3: net A is in two parts that no resistor joins (nodes A and A__label1xt1)"

# COMMAND
test wiring-command "germid wiring prints the nets asked for" -body {
    germid wiring [file join $cases stage.spice] VSS g1
} -result [list 0 [list "g1    14.00 fF" "VSS  251.25 fF"]]

test wiring-command-unknown "germid wiring fails on an unknown net" -body {
    germid wiring [file join $cases stage.spice] OUTX
} -result {1 {{germid: stage.spice: no net OUTX}}}

test wiring-command-usage "germid wiring needs a netlist" -body {
    lassign [germid wiring] status output
    list $status [lindex $output 0]
} -result {2 {usage: germid characterise [-j JOBS] [DEVICE | DEVICE/CORNER_TEMP ...]}}

cleanupTests
