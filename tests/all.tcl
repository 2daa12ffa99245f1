# Runs every tests/*.test and ends with "N passed, N failed".
# A failing test listed as germid:test:NAME in signoff/pending is a known miss
# and does not fail the run; a listed test that passes does.
package require tcltest

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
file mkdir [file join $root build tests]
set report [file join $root build tests tcltest.out]
file delete $report

file mkdir [file join $root build tests tmp]
tcltest::configure -testdir $here -tmpdir [file join $root build tests tmp] -singleproc 1 -outfile $report -verbose {pass error} {*}$argv
tcltest::runAllTests

# OUTCOMES
set channel [open $report r]
set text [read $channel]
close $channel
puts -nonewline $text

set passed [regexp -all -line {^\+\+\+\+ \S+ PASSED} $text]
set failedNames [regexp -all -inline -line {^==== (\S+) FAILED} $text]
set failed {}
foreach {line name} $failedNames {
    lappend failed $name
}
set brokenFiles [regexp -line {^(Test files exiting with errors|Test file error)} $text]

# KNOWN MISSES
set listed {}
set pending [file join $root signoff pending]
if {[file readable $pending]} {
    set channel [open $pending r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^germid:test:(\S+)} $line -> name] && [string first * $name] < 0} {
            lappend listed $name
        }
    }
    close $channel
}

set status 0
foreach name $failed {
    if {$name ni $listed} {
        puts "unlisted failure: $name"
        set status 1
    } else {
        puts "listed miss: $name"
    }
}
# a filtered run (-file, -match) judges only the listed tests that it ran
set ran [regexp -all -inline -line {^\+\+\+\+ (\S+) PASSED} $text]
foreach name $listed {
    if {$name in $failed} continue
    if {[lsearch -exact $ran $name] >= 0 || ![llength $argv]} {
        puts "listed in signoff/pending but not failing: germid:test:$name"
        set status 1
    }
}
if {$brokenFiles} {
    puts "a test file ended with an error"
    set status 1
}
puts "$passed passed, [llength $failed] failed"
exit $status
