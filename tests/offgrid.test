package require tcltest
namespace import ::tcltest::*
package require germid

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases offgrid]
set runs [file join $root build tests runs offgrid]

proc offgridPercent {direct table} {
    germid::offgrid::percent [germid::offgrid::errors $direct $table]
}

proc offgridMisses {direct table} {
    germid::offgrid::misses [germid::offgrid::errors $direct $table]
}

# LIMITS
# 5 % for id and gm and 10 % for gds, either way, and a value at its limit passes
set even {id 100 gm 100 gds 100}

test offgrid-limit-id-over "id 5.01 % high is a miss" -body {
    offgridMisses $even {id 105.01 gm 100 gds 100}
} -result id

test offgrid-limit-id-under "id 4.99 % high is no miss" -body {
    offgridMisses $even {id 104.99 gm 100 gds 100}
} -result {}

test offgrid-limit-gm-over "gm 5.01 % low is a miss" -body {
    offgridMisses $even {id 100 gm 94.99 gds 100}
} -result gm

test offgrid-limit-gm-under "gm 4.99 % low is no miss" -body {
    offgridMisses $even {id 100 gm 95.01 gds 100}
} -result {}

test offgrid-limit-gds-over "gds 10.01 % high is a miss" -body {
    offgridMisses $even {id 100 gm 100 gds 110.01}
} -result gds

test offgrid-limit-gds-under "gds 9.99 % high is no miss" -body {
    offgridMisses $even {id 100 gm 100 gds 109.99}
} -result {}

test offgrid-limit-at "errors of exactly 5, 5 and 10 % are no misses" -body {
    list [offgridMisses $even {id 105 gm 95 gds 110}] [offgridMisses $even {id 95 gm 105 gds 90}]
} -result {{} {}}

test offgrid-limit-all "three misses at once are named in the order id, gm, gds" -body {
    offgridMisses $even {id 80 gm 120 gds 50}
} -result {id gm gds}

# ERRORS
test offgrid-errors-signs "a table value high gives a positive error, one low a negative error" -body {
    offgridPercent {id 2e-6 gm 1e-4 gds 1e-6} {id 2.2e-6 gm 0.9e-4 gds 1e-6}
} -result {id +10.00 gm -10.00 gds +0.00}

test offgrid-errors-zero "a direct value of 0 fails" -body {
    germid::offgrid::errors {id 1e-6 gm 0 gds 1e-7} {id 1e-6 gm 1e-5 gds 1e-7}
} -returnCodes error -result "ngspice: gm is 0, so it has no relative error"

test offgrid-errors-absent "a table without gds fails" -body {
    germid::offgrid::errors {id 1e-6 gm 1e-5 gds 1e-7} {id 1e-6 gm 1e-5}
} -returnCodes error -result "table: no value gds"

# values.txt: id 12.5 uA, gm 200 uS, gds 4 uS; against the table's 12.0 uA,
# 208 uS and 4.6 uS that is -0.5/12.5, +8/200 and +0.6/4
test offgrid-hand "errors of a values file against those computed in the comment above: id -4 %, gm +4 %, gds +15 %" -body {
    set direct [germid::offgrid::values [file join $cases values.txt]]
    set errors [germid::offgrid::errors $direct {id 1.2e-5 gm 2.08e-4 gds 4.6e-6}]
    list $direct [germid::offgrid::percent $errors] [germid::offgrid::misses $errors]
} -result {{id 1.250000000000000e-05 gm 2.000000000000000e-04 gds 4.000000000000000e-06} {id -4.00 gm +4.00 gds +15.00} gds}

# DIRECT OUTPUTS
test offgrid-values-missing "a run without values.txt fails" -body {
    germid::offgrid::values [file join $cases none.txt]
} -returnCodes error -match glob -result "*/none.txt: no such output"

test offgrid-values-garbled "a garbled value fails with its line" -body {
    germid::offgrid::values [file join $cases garbled.txt]
} -returnCodes error -match glob -result "*/garbled.txt:2: gm has no numeric value: 2.0x0000000000000e-04"

test offgrid-values-short "a values file without gds fails" -body {
    germid::offgrid::values [file join $cases short.txt]
} -returnCodes error -match glob -result "*/short.txt: no value gds"

test offgrid-stepping-failed "a log with failed gmin stepping fails, though the transient op converged" -body {
    germid::offgrid::stepping [file join $cases stepping.out]
} -returnCodes error -match glob -result "*/stepping.out:2: Warning: Dynamic gmin stepping failed"

test offgrid-stepping-clean "a log whose gmin stepping completed passes" -body {
    germid::offgrid::stepping [file join $cases clean.out]
} -result {}

# DECK AND POINTS
test offgrid-deck-pmos "a PMOS chain of two is biased with negative gate and drain and a positive bulk" -body {
    set lines [split [germid::offgrid::deck {device sg13_hv_pmos nser 2 corner ss temp -40
        vgs 1.5 vds 0.25 vsb 0.6}] \n]
    list [lrange $lines 1 3] [lsearch -all -inline $lines V?gate*] [lsearch -all -inline $lines Xgate*] \
        [llength [lsearch -all $lines Xdrain*]] [lsearch -inline $lines "set num_threads=*"] \
        [lsearch -inline $lines "let id =*"]
} -result {{{.lib cornerMOShv.lib mos_ss} {.temp -40} {.options reltol=1e-5 abstol=1e-15}} {{VGgate ggate 0 dc -1.5 ac 1} {VDgate dgate 0 dc -0.25 ac 0} {VBgate bgate 0 dc 0.6}} {{Xgate1 ngate1 ggate 0 bgate sg13_hv_pmos w=2.0u l=0.5u} {Xgate2 dgate ggate ngate1 bgate sg13_hv_pmos w=2.0u l=0.5u}} 2 {set num_threads=1} {let id = 1 * vdgate#branch}}

test offgrid-points-seed "a seed gives the same points, each inside the ranges" -body {
    set points [germid::offgrid::points 12 40]
    set outside {}
    foreach point $points {
        dict for {axis range} {vgs {0.5 3.6} vds {0.05 3.6} vsb {0 2.4}} {
            lassign $range low high
            if {[dict get $point $axis] < $low || [dict get $point $axis] >= $high} {
                lappend outside [germid::offgrid::describe $point]
            }
        }
        if {[dict get $point device] ni {sg13_hv_nmos sg13_hv_pmos} || [dict get $point nser] ni {1 2 4 8 16}
            || [dict get $point corner] ni {tt ss ff sf fs} || [dict get $point temp] ni {-40 27 125}} {
            lappend outside [germid::offgrid::describe $point]
        }
    }
    list [expr {$points eq [germid::offgrid::points 12 40]}] [expr {$points ne [germid::offgrid::points 13 40]}] \
        [llength $points] $outside
} -result {1 1 40 {}}

# OFF-GRID POINTS
# The first 30 of 40 candidates drawn with seed 12 that carry over 1 nA in
# ngspice. A candidate whose run fails is kept and its test fails, since its
# current is unknown.
set wanted 30
set candidates [germid::offgrid::points 12 40]
file delete -force $runs
set kept {}
set index 0
foreach point $candidates {
    if {[llength $kept] == $wanted} {
        break
    }
    incr index
    set folder [file join $runs [format candidate-%02d $index]]
    if {[catch {germid::offgrid::direct $folder $point} direct]} {
        lappend kept [list $point error $direct]
    } elseif {[dict get $direct id] > 1e-9} {
        lappend kept [list $point values $direct]
    }
}

# The misses with their errors, as {gds +14.20 %}
proc pointMisses {point outcome direct} {
    global root
    if {$outcome eq "error"} {
        error $direct
    }
    set errors [germid::offgrid::errors $direct [germid::offgrid::lookup $root $point]]
    set percent [germid::offgrid::percent $errors]
    set misses {}
    foreach name [germid::offgrid::misses $errors] {
        lappend misses "$name [dict get $percent $name] %"
    }
    return $misses
}

for {set number 1} {$number <= $wanted} {incr number} {
    set name [format offgrid-%02d $number]
    if {$number > [llength $kept]} {
        test $name "no candidate left for this point" -body {
            error "only [llength $kept] of [llength $candidates] candidates carry over 1 nA"
        } -result {}
        continue
    }
    lassign [lindex $kept $number-1] point outcome direct
    test $name "table within 5 % (id, gm) and 10 % (gds) of ngspice: [germid::offgrid::describe $point]" -body {
        pointMisses $point $outcome $direct
    } -result {}
}

# REVIEW POINTS
# Candidate 78 of a review draw of 90 points with seed 20261225 (83 of them
# over 1 nA) and the one miss found there, gds 11.55 % under ngspice. It is
# held at the drawn values, not their rounding, so that it stays the same point.
set reviewPoint {device sg13_hv_nmos nser 8 corner ff temp 27
    vgs 1.450114643410833 vds 0.5960264228498687 vsb 0.21369386213537953}
test offgrid-review-nmos-nser8 "table within 5 % (id, gm) and 10 % (gds) of ngspice: [germid::offgrid::describe $reviewPoint]" -body {
    set direct [germid::offgrid::direct [file join $runs review-nmos-nser8] $reviewPoint]
    pointMisses $reviewPoint values $direct
} -result {}

cleanupTests
