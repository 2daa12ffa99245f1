package require tcltest
namespace import ::tcltest::*
package require germid

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases model]
set runs [file join $root build tests runs model]

# germid's point and figures for the committed sizing at tt, 3.3 V, 27 C
set design [germid::size::design $root cmut_amp]
set limitsPath [file join $root signoff cmut_amp_full.limits.toml]
set limits [germid::limits::read $limitsPath]
lassign [germid::size::split_rows cmut_amp [germid::size::rows $limits $limitsPath]] rows
foreach condition [germid::size::open_tables $root [germid::size::conditions $limits $rows $limitsPath]] {
    if {[dict get $condition name] eq "tt_3.3_27"} {
        set typical $condition
    }
}
# The sizing of candidate 555, written with its nodeset by germid's own writers
set candidate {input_fingers 48 tail_fingers 32 load_fingers 10 load_nser 1 diode_fingers 4
    resistor_nser 16 resistor_chain 1}
set caps {64 2}
file mkdir $runs
set sizingPath [file join $runs sizing.tcl]
germid::size::write_sizing $sizingPath $design $candidate $caps "the model test" \
    [germid::size::nodeset $design $candidate [list $typical]]
set sizing [germid::netlist::read_sizing $sizingPath cmut_amp]
set netlistPath [file join $runs cmut_amp.spice]
germid::netlist::write $sizing $netlistPath [file join $root cells]
set nodesetPath [germid::netlist::write_file [file join $runs cmut_amp.nodeset] [germid::netlist::nodeset_text $sizing]]
set point [germid::cmut_amp::point $design $candidate $typical]
set figures [germid::cmut_amp::figures $design $point {*}$caps]

# A second simulation: a deck of tests/cases/model on a netlist and its nodeset
proc simulate {deck netlist names} {
    global cases runs nodesetPath
    germid::bench::run [file join $cases $deck] [list $netlist $nodesetPath] \
        [file join $runs [file rootname $deck]] $names
}

proc within {value expected tolerance} {
    expr {abs($value / $expected - 1) <= $tolerance ? "within" : "$value against $expected"}
}

# TAIL CURRENT
# M5 carries its current at the solved tail voltage
test model-idd "supply current within 1 % of ngspice's op" -body {
    set simulated [simulate op.sp $netlistPath idd_ua]
    within [dict get $figures idd_ua] [dict get $simulated idd_ua] 0.01
} -result within

# OUTPUT POLE
# A test current into the outputs: conductance and capacitance of one side,
# the capacitance from 20 and 40 MHz to set aside the diode loops. The
# schematic holds no wiring, no well-to-substrate junction and no load.
test model-output "output conductance and capacitance within 5 % of a test current in ngspice" -body {
    set simulated [simulate output.sp $netlistPath {g_out_us c_out_ff}]
    set conductance [expr {(1.0 / [dict get $point rout]) * 1e6 + [dict get $figures feedback_us]}]
    set fingers [expr {[dict get $candidate input_fingers] + [dict get $candidate load_fingers]}]
    set wiring [expr {[dict get $design output_wiring] + $fingers * [dict get $design drain_wiring]}]
    set capacitance [expr {([dict get $point cout] - [dict get $design load] - $wiring - 2 * [dict get $design well_cap]) * 1e15}]
    list [within $conductance [dict get $simulated g_out_us] 0.05] [within $capacitance [dict get $simulated c_out_ff] 0.05]
} -result {within within}

# NOISE REFERRAL
# A drain current beside M1 against the differential input at 10 MHz, with
# the estimated gate wiring on G1 and G2 to VSS as germid takes it: the
# input that gives the same output is the current over gm1 times CIN over CIN
# and the gate's own load, not the signal divider with its Miller term
test model-referral "referral of the pair's noise to the input within 2 % of ngspice" -body {
    set channel [open $netlistPath r]
    set lines {}
    foreach line [split [read $channel] \n] {
        lappend lines $line
        if {[string match ".subckt cmut_amp *" $line]} {
            lappend lines "IT OUTN TAIL dc 0 ac {it_ac}"
            foreach gate {G1 G2} {
                lappend lines "CW$gate $gate VSS [dict get $design input_gate_wiring]"
            }
        }
    }
    close $channel
    set netlist [file join $runs cmut_amp_noise.spice]
    set channel [open $netlist w]
    puts $channel [join $lines \n]
    close $channel
    set simulated [simulate pair_noise.sp $netlist referral_ms]
    within [expr {[dict get $point gm1] * [dict get $figures noise_divider] * 1e3}] [dict get $simulated referral_ms] 0.02
} -result within

# HD3
# The hd3 bench's deck at three conditions, its DFT against germid's sum of
# the pair's and the loads' third harmonics
foreach name {tt_3.3_27 ss_3.0_-40 ff_3.6_125} {
    test model-hd3-$name "hd3 within 3 dB of the hd3 bench at $name" -body {
        foreach condition [germid::size::open_tables $root [germid::size::conditions $limits $rows $limitsPath]] {
            if {[dict get $condition name] eq $name} {
                set chosen $condition
            }
        }
        lassign [split $name _] corner vdd temp
        set channel [open [file join $cases hd3.sp] r]
        set template [read $channel]
        close $channel
        set folder [file join $runs hd3_$name]
        file mkdir $folder
        set deck [file join $folder hd3_$name.sp]
        set channel [open $deck w]
        puts -nonewline $channel [string map [list @CORNER@ $corner @VDD@ $vdd @TEMP@ $temp] $template]
        close $channel
        germid::bench::run $deck [list $netlistPath $nodesetPath] $folder {}
        regexp -line {^hd3_dbc = (\S+)$} [germid::bench::post $folder hd3 10e6] -> simulated
        set predicted [dict get [germid::cmut_amp::figures $design \
            [germid::cmut_amp::point $design $candidate $chosen] {*}$caps] hd3_dbc]
        expr {abs($predicted - $simulated) <= 3 ? "within" : "$predicted dBc against $simulated dBc"}
    } -result within
}

cleanupTests
