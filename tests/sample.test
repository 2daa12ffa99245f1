package require tcltest
namespace import ::tcltest::*
package require germid

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases sample]
set runs [file join $root build tests runs sample]

proc table {name names} {
    global cases
    germid::sample::read_table [file join $cases $name] $names
}

# A run folder made of a clock case and a record case under the names that
# the deck writes
proc postOf {mode name clock record} {
    global cases runs
    set folder [file join $runs $name]
    file delete -force $folder
    file mkdir $folder
    set target [dict get {stress stress.txt supply supply.txt} $mode]
    foreach {case file} [list $clock clock.txt $record $target] {
        if {$case ne ""} {
            file copy [file join $cases $case] [file join $folder $file]
        }
    }
    if {[catch {germid::sample::post $folder $mode} message]} {
        return [string map [list $folder/ {}] $message]
    }
    return $message
}

set stressNames {clk vdd fp fn gp gn tp tn bp bn xp xn dp dn outp outn}

# DEVICES
# The devices with a terminal on TP/TN or GP/GN, as drain, gate and source
test sample-devices "both sides of every device that touches a boosted node" -body {
    germid::sample::boosted_devices
} -result {{MCP tp gp vdd} {MPP gp xp tp} {MWP fp gp outp} {MIP bp gp fp} {MXP xp gp bp} {MGCP gp vdd dp} {MCN tn gn vdd} {MPN gn xn tn} {MWN fn gn outn} {MIN bn gn fn} {MXN xn gn bn} {MGCN gn vdd dn}}

# GREATEST VOLTAGE
# greatest_first.txt: M1's Vgs at 1 ns is 3.5 - 0.25 = 3.25 V, M2's Vds at
# 2 ns is 0.3 - 3.5 = -3.2 V. greatest_second.txt swaps the sizes: 3.2 V on
# M1, then -3.25 V on M2, so the larger one comes second and is negative.
set pair {{M1 d1 g1 s1} {M2 d2 g2 s2}}

test sample-greatest-first "the larger of two unequal voltages, found first" -body {
    set worst [germid::sample::greatest [table greatest_first.txt {d1 g1 s1 d2 g2 s2}] $pair]
    list [format %.4f [dict get $worst volts]] [dict get $worst device] [dict get $worst pair] [dict get $worst time]
} -result {3.2500 M1 gs 1e-9}

test sample-greatest-second "the larger of two unequal voltages, found second and negative" -body {
    set worst [germid::sample::greatest [table greatest_second.txt {d1 g1 s1 d2 g2 s2}] $pair]
    list [format %.4f [dict get $worst volts]] [dict get $worst device] [dict get $worst pair] [dict get $worst time]
} -result {3.2500 M2 ds 2e-9}

test sample-greatest-none "no device to measure fails" -body {
    germid::sample::greatest [table greatest_first.txt {d1}] {}
} -returnCodes error -match glob -result "*greatest_first.txt: no device to measure"

# HELD SAMPLES
# held_49.txt is two periods of 25 ns after 10 ns of hold. CLK falls through
# 1.65 V at 22.6 and 47.6 ns. At the second edge FP - FN is 1.9 - 1.7 = 0.2 V
# and 2 ns later OUTP - OUTN is 1.9245 - 1.6755 = 0.249 V, 49 mV apart; the
# first edge holds exactly its input. Every hold point has XP - GP =
# 3.3 - 0.7 = 2.6 V, the greatest, found first on MCP as GP - VDD at t = 0.
test sample-edges "falling CLK edges at half of VDD" -body {
    lmap edge [germid::sample::falling_edges [table held_49.txt $stressNames]] {format %.4g $edge}
} -result {2.26e-08 4.76e-08}

test sample-held-49 "a sample 49 mV from its input passes" -body {
    postOf stress held_49 clock_stress.txt held_49.txt
} -result "gate_stress_v = 2.6\nsample_error_mv = 49"

test sample-held-51 "a sample 51 mV from its input prints no figure" -body {
    postOf stress held_51 clock_stress.txt held_51.txt
} -result "stress.txt: the sample held at 0.0476 us is 0.251 V against 0.2 V at the switches' input, 51.0 mV apart, over 50 mV, so no figure is printed"

# The gates stay at VL, so the outputs keep their rest level of 0.6 V while
# the input moves; the stress is lower, and only the sample check fails it.
test sample-held-stuck "a switch that never turns on prints no figure" -body {
    postOf stress held_stuck clock_stress.txt held_stuck.txt
} -result "stress.txt: the sample held at 0.0226 us is 0 V against 0.4 V at the switches' input, 400.0 mV apart, over 50 mV, so no figure is printed"

test sample-one-edge "a record with fewer falling edges than the run's periods fails" -body {
    postOf stress one_edge clock_stress.txt one_edge.txt
} -result "stress.txt: 1 falling CLK edges where the run has 2"

test sample-check-none "no sample to check fails" -body {
    germid::sample::check here {} 0.05
} -returnCodes error -result "here: no falling CLK edge, so no sample to check"

# SUPPLY
# supply_hand.txt repeats from 35 ns: 200 to 600 uA over 1 ns, back to
# 200 uA over 11.5 ns, then 200 to 400 uA over 1 ns and back over 11.5 ns.
# By the trapezoid rule each period carries 1e-9 * 400u + 11.5e-9 * 400u +
# 1e-9 * 300u + 11.5e-9 * 300u = 8.75 pC, so the two periods from 35 to
# 85 ns average 17.5 pC / 50 ns = 350 uA.
test sample-supply "average over whole periods against the hand calculation" -body {
    postOf supply hand clock_supply.txt supply_hand.txt
} -result "idd_ua = 350"

# supply_ramp.txt rises linearly from 100 uA at 0 to 300 uA at 100 ns, with
# no point inside the window, so the average from 35 to 85 ns is the value
# at 60 ns, 100 + 200 * 0.6 = 220 uA.
test sample-supply-between "a window between the record's points is cut by interpolation" -body {
    postOf supply ramp clock_supply.txt supply_ramp.txt
} -result "idd_ua = 220"

test sample-supply-short "a supply record that stops before the run's end fails" -body {
    postOf supply short clock_supply.txt supply_short.txt
} -result "supply.txt: the record ends at 7.25e-8 s, before the run's end at 8.5e-8 s"

test sample-supply-part "an average over part of a period fails" -body {
    postOf supply part clock_supply_part.txt supply_hand.txt
} -result "clock.txt: the run spans 1.8 clock periods, not a whole number"

# BAD RECORDS
test sample-short "a stress record that stops before the run's end fails" -body {
    postOf stress short clock_stress.txt held_short.txt
} -result "stress.txt: the record ends at 4.77e-8 s, before the run's end at 6e-8 s"

test sample-missing "a missing record fails" -body {
    postOf stress missing clock_stress.txt ""
} -result "stress.txt: no such record"

test sample-empty "an empty record fails" -body {
    postOf stress empty clock_stress.txt empty.txt
} -result "stress.txt: empty record"

test sample-header-only "a record with a header and no point fails" -body {
    postOf stress header_only clock_stress.txt header_only.txt
} -result "stress.txt: 0 points, too few for a record"

test sample-garbled "a value that is not a number fails with its line" -body {
    postOf stress garbled clock_stress.txt garbled.txt
} -result "stress.txt:6: not a number: 0.7O"

test sample-nan "a value that is not finite fails with its line" -body {
    postOf stress nan clock_stress.txt nan.txt
} -result "stress.txt:6: not a finite number: nan"

test sample-short-line "a line with a field missing fails" -body {
    postOf stress short_line clock_stress.txt short_line.txt
} -result "stress.txt:7: 16 fields where the header names 17"

test sample-no-header "a record without its header fails" -body {
    postOf stress no_header clock_stress.txt no_header.txt
} -result "stress.txt:1: no header \"time NAME ...\" before the points (set wr_vecnames)"

test sample-no-column "a record without a needed column fails" -body {
    postOf stress no_outp clock_stress.txt no_outp.txt
} -result "stress.txt: no column outp"

test sample-backwards "a time that does not rise fails with its line" -body {
    postOf stress backwards clock_stress.txt backwards.txt
} -result "stress.txt:8: time 3.5e-8 s is not after 3.5e-8 s"

test sample-no-clock "a run without clock.txt fails" -body {
    postOf stress no_clock "" held_49.txt
} -result "clock.txt: no such output"

test sample-fraction "a run that is not a whole number of periods fails" -body {
    postOf stress fraction clock_fraction.txt held_49.txt
} -result "clock.txt: the run spans 2.4 clock periods, not a whole number"

test sample-mode "an unknown bench fails" -body {
    germid::sample::post $cases gain
} -returnCodes error -result "post: unknown bench gain, not stress, supply or sfdr"

# SECOND WAYS
# One signoff run at tt, 3.3 V, 27 C of the input bench, a ramp deck for
# the input capacitance, and the stress deck with ngspice's own measures
# added before its end. A failed run makes signoff exit non-zero, so exec
# raises and the tests fail.
proc secondWays {} {
    global root cases runs
    set deck [file join $root benches bootstrap_sh_stress.sp]
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    set measures [file join $cases stress_measures.inc]
    set channel [open $measures r]
    set lines [read $channel]
    close $channel
    if {[string first "\n.endc" $text] < 0} {
        error "$deck has no .endc"
    }
    file mkdir [file join $runs decks]
    set channel [open [file join $runs decks bootstrap_sh_stress_measured.sp] w]
    puts -nonewline $channel [string map [list "\n.endc" "\n$lines.endc"] $text]
    close $channel

    set here [pwd]
    cd $root
    set status [catch {
        exec signoff sim [file join $cases sample.toml] input cin_ramp stress_measured \
            --schematic --corner tt -j 1 --out [file join $runs sim] 2>@1
    } output options]
    cd $here
    if {$status} {
        return -options $options $output
    }
    set spec [file join $runs sim spec]
    set result [dict create]
    foreach {bench file} {input run.log cin_ramp run.log stress_measured post.log stress_measured measures.txt} {
        set path [file join $spec $bench tt $file]
        if {$file eq "run.log"} {
            # only the figure lines of an ngspice log
            set channel [open $path r]
            set figures [regexp -all -inline -line {^cin\S* = \S+$} [read $channel]]
            close $channel
            set path [file join $runs $bench.txt]
            set channel [open $path w]
            puts $channel [join $figures \n]
            close $channel
        }
        set result [dict merge $result [germid::figures::parse $path]]
    }
    return $result
}

proc second {} {
    global secondFigures
    if {![info exists secondFigures]} {
        set secondFigures [secondWays]
    }
    return $secondFigures
}

# The stress figure against the largest of ngspice's own measures of every
# pair of terminals, on the same run
test sample-stress-measured "gate_stress_v equals ngspice's largest measure within 0.2 mV" -body {
    set second [second]
    set measured [tcl::mathfunc::max {*}[lmap name [dict keys $second] {
        expr {[string match m_* $name] ? [dict get $second $name] : -1}
    }]]
    set figure [dict get $second gate_stress_v]
    expr {abs($figure - $measured) <= 2e-4 ? "within" : "$figure V against $measured V"}
} -result within

# The ramp deck drives INP up 50 mV in 10 ns about the input bench's level
# with CLK low, and takes the input capacitance as the mean current over the
# middle of the ramp divided by its slope.
test sample-cin-ramp "cin_ff within 3 % of a ramped transient, both sides alike" -body {
    set second [second]
    set ac [dict get $second cin_ff]
    set ramp [dict get $second cin_ramp_ff]
    list [expr {abs($ac / $ramp - 1) <= 0.03 ? "within" : "$ac fF against $ramp fF"}] \
        [expr {abs([dict get $second cin_inp_ff] - [dict get $second cin_inn_ff]) <= 1e-3 * $ac}]
} -result {within 1}

cleanupTests
