package require tcltest
namespace import ::tcltest::*
package require germid

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases bench]
set runs [file join $root build tests runs]

# A run folder made of a dc case and a figures case
proc folder {name dc figures} {
    global cases runs
    set folder [file join $runs post_$name]
    file delete -force $folder
    file mkdir $folder
    if {$dc ne ""} {
        file copy [file join $cases $dc] [file join $folder dc.txt]
    }
    if {$figures ne ""} {
        file copy [file join $cases $figures] [file join $folder figures.txt]
    }
    return $folder
}

proc post {name dc figures} {
    global runs
    if {[catch {germid::bench::post [folder $name $dc $figures]} message]} {
        return [string map [list [file join $runs post_$name]/ {}] $message]
    }
    return $message
}

# DC CHECK
# 80 mV is half the least predicted drop of a feedback diode
test bench-dc-81 "one diode at 81 mV passes and the figures are printed" -body {
    post dc81 dc_81.txt figures_gain.txt
} -result "gain_10mhz_db = 24.05"

test bench-dc-79 "one diode at 79 mV prints no figure" -body {
    post dc79 dc_79.txt figures_gain.txt
} -result "dc.txt: wrong DC point: vsg_mf5 is 0.0790 V, under 0.08 V, so no figure is printed"

test bench-dc-first "the least drop is found when it comes first" -body {
    germid::bench::dc_check [file join $cases dc_first.txt]
} -returnCodes error -match glob -result "*: wrong DC point: vsg_mf3 is 0.0790 V*"

test bench-dc-last "the least drop is found when it comes last" -body {
    germid::bench::dc_check [file join $cases dc_last.txt]
} -returnCodes error -match glob -result "*: wrong DC point: vsg_mf6 is 0.0790 V*"

test bench-dc-order "of passing drops the least is returned, early or late in the file" -body {
    list [germid::bench::dc_check [file join $cases dc_81.txt]] \
        [germid::bench::dc_check [file join $cases dc_pass_late.txt]]
} -result {{vsg_mf5 0.081} {vsg_mf6 0.09}}

# BAD OUTPUTS
test bench-dc-missing "a run without dc.txt fails" -body {
    post missing "" figures_gain.txt
} -result "dc.txt: no such output"

test bench-dc-empty "an empty dc.txt fails" -body {
    post empty dc_empty.txt figures_gain.txt
} -result "dc.txt: no figure vsg_mf3"

test bench-dc-three "a dc.txt without one diode fails" -body {
    post three dc_three.txt figures_gain.txt
} -result "dc.txt: no figure vsg_mf6"

test bench-dc-garbled "a garbled drop fails with its line" -body {
    post garbled dc_garbled.txt figures_gain.txt
} -result "dc.txt:2: figure vsg_mf4 has no numeric value: 1.7x0000e-01"

test bench-figures-missing "a run without figures.txt fails" -body {
    post nofigures dc_81.txt ""
} -result "figures.txt: no such output"

test bench-figures-empty "a figures.txt that holds no figure fails" -body {
    post emptyfigures dc_81.txt dc_empty.txt
} -result "figures.txt: no figure"

# START-UP DECK
# The start-up ramp runs under uic, which would start from the nodesets, so
# germid netlist writes an .ic file that zeroes every nodeset node
test bench-startup-ic "the start-up deck takes its .ic lines from germid's file and has none of its own" -body {
    set channel [open [file join $root benches cmut_amp_startup.sp] r]
    set deck [read $channel]
    close $channel
    list [regexp -all -line {^\.include \$ROOT/netlists/cmut_amp\.ic$} $deck] \
        [regexp -all -line -nocase {^\.ic\M} $deck]
} -result {1 0}

test bench-startup-ic-file "the committed .ic file zeroes every node of the committed nodeset" -body {
    set nodes {}
    foreach {file pattern} {nodeset {^\.nodeset v\(([^)]+)\)=} ic {^\.ic v\(([^)]+)\)=0$}} {
        set found {}
        set channel [open [file join $root netlists cmut_amp.$file] r]
        foreach line [split [read $channel] \n] {
            if {[regexp $pattern $line -> node]} {lappend found $node}
        }
        close $channel
        lappend nodes $found
    }
    list [llength [lindex $nodes 0]] [expr {[lindex $nodes 0] eq [lindex $nodes 1]}]
} -result {10 1}

# SHORTED OUTPUTS ON THE SCHEMATIC
# signoff will not extract a layout whose ports OUTP and OUTN are shorted, so
# the outputs_shorted_gain fault finds no gain to fail. Here the gain deck
# runs under signoff sim on the committed netlist with OUTN joined to OUTP
# inside the block, and on the netlist as it is. A run without a gain fails
# the row as a low gain does.
proc gainOf {name shorted} {
    global root runs
    set folder [file join $runs gain_$name]
    file delete -force $folder
    file mkdir [file join $folder netlists]
    foreach part {benches cells signoff} {
        file link -symbolic [file join $folder $part] [file join $root $part]
    }
    foreach kind {nodeset ic} {
        file copy [file join $root netlists cmut_amp.$kind] [file join $folder netlists]
    }
    set channel [open [file join $root netlists cmut_amp.spice] r]
    set lines [split [read $channel] \n]
    close $channel
    set inside 0
    set text {}
    foreach line $lines {
        if {[string match {.subckt cmut_amp *} $line]} {
            set inside 1
        } elseif {[string match {.ends cmut_amp*} $line]} {
            set inside 0
        } elseif {$inside && $shorted} {
            set line [regsub -all {\mOUTN\M} $line OUTP]
        }
        lappend text $line
    }
    set channel [open [file join $folder netlists cmut_amp.spice] w]
    puts $channel [join $text \n]
    close $channel
    catch {exec sh -c {cd "$1" && signoff sim signoff/cmut_amp.toml gain --schematic --corner tt --at vdd=3.3 --at temp=27} sh $folder} output
    set values [file join $folder build signoff cmut_amp.sim.gain spec values.csv]
    if {![file exists $values]} {
        error "no values: [lindex [split [string trim $output] \n] end]"
    }
    set channel [open $values r]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $rows] == 1} {
        return none
    }
    if {[llength $rows] != 2} {
        error "not one gain in $values"
    }
    return [lindex [split [lindex $rows 1] ,] 2]
}

# ngspice finds no DC point for the shorted block (node ibias), so the run
# prints no gain rather than a floored one
test bench-gain-shorted "shorted outputs give the gain row no passing value" -body {
    set gain [gainOf shorted 1]
    expr {$gain eq "none" || $gain < 20}
} -result 1

test bench-gain-intact "the same run on the netlist as it is reads over the row" -body {
    expr {[gainOf intact 0] > 20}
} -result 1

cleanupTests
