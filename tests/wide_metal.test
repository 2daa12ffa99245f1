package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# The cases are written afresh by their generator, as GDS is not committed
set cases [file join $root build tests wide_metal_cases]
file delete -force $cases
file mkdir $cases
exec $::env(PYTHON_EXE) [file join $root tests cases wide_metal cases.py] $cases

# Exit status, standard output and standard error of checks/wide_metal.py on
# the generated cases, with the folder cut off; a missing
# PYTHON_EXE fails the test
proc study {args} {
    global root cases
    set python $::env(PYTHON_EXE)
    set errors [file join [temporaryDirectory] wide_metal.err]
    set paths [lmap name $args {file join $cases $name}]
    set code [catch {exec $python [file join $root checks wide_metal.py] {*}$paths 2> $errors} output options]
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

# Exit status and the violation lines of one case, each without its file name
proc verdict {name} {
    lassign [study $name] status output message
    if {$message ne ""} {
        return "exit $status: $message"
    }
    set found {}
    foreach line [split $output \n] {
        if {[string match "$name *" $line]} {
            lappend found [string range $line [string length "$name "] end]
        }
    }
    return [list $status $found]
}

# Message of a run that must fail, and nothing printed on standard output
proc refusal {args} {
    lassign [study {*}$args] status output message
    if {$status != 2 || $output ne "" || [llength [split $message \n]] != 1} {
        return "not a one-line failure: exit $status, output {$output}, message {$message}"
    }
    return $message
}

# LIMITS OF EACH RULE
# Plates 11.2 um square at 0.595 um unless the case says otherwise
foreach {metal layer} {1 Metal1 2 Metal2 3 Metal3 4 Metal4 5 Metal5} {
    set rule M$metal.f
    set name m$metal

    test wide_metal-$rule-space "$rule: 0.600 um passes, 0.595 um fails" -body "
        list \[verdict ${name}_space_0.600.gds\] \[verdict ${name}_space_0.595.gds\]
    " -result [list {0 {}} [list 1 [list "$rule $layer space 0.595 um under 0.600 um, width 11.200 um, run 11.200 um, at (11.498, 5.600) um"]]]

    test wide_metal-$rule-space-y "$rule: plates one above the other, 0.595 um apart" -body "
        verdict ${name}_space_0.595_y.gds
    " -result [list 1 [list "$rule $layer space 0.595 um under 0.600 um, width 11.200 um, run 11.200 um, at (5.600, 11.498) um"]]

    # a line of the width given beside a 1 um line, over 20 um
    test wide_metal-$rule-width "$rule: a 10.0 um line passes, a 10.1 um line fails on either side" -body "
        list \[verdict ${name}_width_10.0.gds\] \[verdict ${name}_width_10.1.gds\] \[verdict ${name}_width_10.1_right.gds\]
    " -result [list {0 {}} \
        [list 1 [list "$rule $layer space 0.595 um under 0.600 um, width 10.100 um, run 20.000 um, at (10.398, 10.000) um"]] \
        [list 1 [list "$rule $layer space 0.595 um under 0.600 um, width 10.100 um, run 20.000 um, at (1.298, 10.000) um"]]]

    # the right plate moved up by 1.2 and 1.1 um
    test wide_metal-$rule-run "$rule: a 10.0 um run passes, a 10.1 um run fails" -body "
        list \[verdict ${name}_run_10.0.gds\] \[verdict ${name}_run_10.1.gds\]
    " -result [list {0 {}} [list 1 [list "$rule $layer space 0.595 um under 0.600 um, width 11.200 um, run 10.100 um, at (11.498, 6.150) um"]]]
}

# WIDTH OF TWO WIDE LINES
test wide_metal-widths-greater "of two wide lines, the wider one's width is given, in both orders" -body {
    list [verdict m5_widths_10.5_11.2.gds] [verdict m5_widths_11.2_10.5.gds]
} -result [list \
    {1 {{M5.f Metal5 space 0.595 um under 0.600 um, width 11.200 um, run 20.000 um, at (10.797, 10.000) um}}} \
    {1 {{M5.f Metal5 space 0.595 um under 0.600 um, width 11.200 um, run 20.000 um, at (11.498, 10.000) um}}}]

# SEVERAL FILES
test wide_metal-planted "every planted pair is found, and the summary counts both files" -body {
    lassign [study planted.gds m5_space_0.600.gds] status output message
    list $status [lrange [split $output \n] 0 end] $message
} -result [list 1 [list \
    "planted.gds M1.f Metal1 space 0.595 um under 0.600 um, width 11.200 um, run 11.200 um, at (11.498, 5.600) um" \
    "planted.gds M2.f Metal2 space 0.595 um under 0.600 um, width 11.200 um, run 11.200 um, at (11.498, 45.600) um" \
    "planted.gds M3.f Metal3 space 0.595 um under 0.600 um, width 11.200 um, run 11.200 um, at (11.498, 85.600) um" \
    "planted.gds M4.f Metal4 space 0.595 um under 0.600 um, width 11.200 um, run 11.200 um, at (11.498, 125.600) um" \
    "planted.gds M5.f Metal5 space 0.595 um under 0.600 um, width 11.200 um, run 11.200 um, at (11.498, 165.600) um" \
    "planted.gds: 5 violations" \
    "m5_space_0.600.gds: 0 violations" \
    "wide-metal space, M1.f to M5.f: 5 violations in 2 GDS files"] {}]

# BAD INPUTS
test wide_metal-missing "a missing GDS fails, after a clean one too" -body {
    refusal m5_space_0.600.gds nothing.gds
} -result {wide_metal: nothing.gds: no such file}

test wide_metal-garbled "a cut-off GDS fails" -body {
    refusal garbled.gds
} -match glob -result {wide_metal: garbled.gds: cannot be read: *}

test wide_metal-unknown-layer "Metal5 fill is not a layer that the check knows" -body {
    refusal unknown_layer.gds
} -match glob -result {wide_metal: unknown_layer.gds: layer 67/22 is not known to the check, which knows Activ 1/0, *Metal5 67/0, *}

test wide_metal-no-file "no GDS named fails" -body {
    lrange [study] 0 1
} -result {2 {}}


cleanupTests
